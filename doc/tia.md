# TIA

The TIA turns each electrode's current into a voltage for the I/Q mixers. It is a resistive
feedback amplifier around a two-stage Miller op-amp on the 3.3 V devices, with its own bias. The
schematic is written by `mictra netlist` from `templates/tia.spice.j2` and the sizing's output
`build/<chip>/tia.json`, and every device is a kit device.

## Circuit

| part | devices | role |
|---|---|---|
| input pair | `tia_pair`, sg13_hv_pmos, A B B A, n-well at vdd | gate A on vin, gate B on vref |
| mirror | `mirror_a`, `mirror_b`, sg13_hv_nmos | diode on side A, first-stage output on side B |
| tail | `tail`, sg13_hv_pmos | mirrored from pbias |
| second stage | `second` (nmos) with `load` (pmos from pbias) | drives out |
| compensation | `rz` (rppd) in series with `cc` (cmim) | from first_b to out |
| feedback | `tia_rnet` (Rf as rppd segments), `cf` (cmim) | from vin to fb |
| bias | `bias_unit`, `bias_k` (nmos at 1 and K = 8), `bias_pmos` mirror, Rbias in `tia_rnet` | beta multiplier, I = n Ut ln K / Rbias |
| start-up | two `start_pull` (long pmos), `start_sense`, `start_kick` | pulls pbias into nbias until nbias rises |

| port | direction | meaning |
|---|---|---|
| vin | input | electrode, virtual ground at vref |
| out | output | op-amp output |
| fb | input | far end of Rf, joined to out above the block |
| vref | input | 1.65 V |
| vdd | supply | 3.3 V |
| vss | supply | 0 V and substrate |

The bias resistor's segments are drawn among the segments of Rf in `tia_rnet`, so a gradient
moves both alike. The start-up branch draws about 0.8 uA from its two long pull-up devices.

## Sizing

`mictra size specs/<chip>.toml` minimises the supply current at the worst allowed case (res_bcs,
60 C, 3.6 V) under every row of the spec file with a margin, at tt, ss_rbcs and ff_rwcs, from the
gm/ID tables. It also holds rows of our own: the second stage's standing current against the
peak output current for 40 mV at 1 MHz into the gold load, the tail against the slew rate,
bandwidth at cap_wcs, phase margin at cap_bcs, saturation headroom of every device, and the
second pole above twice the Pt-black loop crossover. A row whose floor is past its limit (the
noise of the 47 kOhm chip, whose Rf alone gives 0.626 pA/rtHz at res_bcs) becomes an objective
and is reported out of reach.

The model carries wiring allowances of 0.2 pF on vin, 50 fF on first_b and on the node between
Rz and Cc, and 0.3 pF on out until the block is laid out. Its phase margin reads up to 6 deg
above the loop bench, so the phase margin targets carry 6 deg more than their cushion, and Cf
stays at 0.25 pF or more to cancel the input pole with the Pt-black load.

The sizing chose (from `make sizing` and `make sizing CHIP=rf47k`):

| part | rf100k | rf47k |
|---|---|---|
| input pair, a side | 285 um, L 1 um, two units of 6 fingers | 285 um, L 1 um, two units of 6 fingers |
| mirror | 7.7 um, L 20 um | 9.8 um, L 20 um |
| tail, load | 61.7 um and 56.6 um, L 2 um | 75.3 um and 43.2 um, L 2 um |
| second stage | 25.8 um, L 0.585 um | 24.4 um, L 0.61 um |
| Cc, Rz, Cf | 1.15 pF, 27.6 kOhm, 0.25 pF | 2.71 pF, 18.7 kOhm, 0.25 pF |
| bias | 1.83 uA, Rbias of 3 segments | 1.94 uA, Rbias of 6 segments |
| supply at res_bcs, 60 C, 3.6 V | 56.4 uA | 56.7 uA |

The mirror runs at L = 20 um because its input-referred flicker noise falls only as 1/L.

## Results

Schematic benches at the three corners, from `signoff sim signoff/tia.toml ac loop noise supply
psrr startup drive --schematic --corner CORNER` (add `-D chip=rf47k` for the second chip):

| figure | limit | rf100k tt | rf100k ss_rbcs | rf100k ff_rwcs | rf47k ss_rbcs |
|---|---|---|---|---|---|
| Zt error, Pt-black / gold (%) | 2 | 0.013 / 0.057 | 0.009 / 0.046 | 0.016 / 0.068 | 0.001 / 0.035 |
| bandwidth, Pt-black / gold (MHz) | 1 | 5.20 / 1.42 | 5.93 / 1.68 | 4.61 / 1.22 | 7.80 / 1.70 |
| phase margin, Pt-black / gold (deg) | 55 | 89.7 / 98.9 | 87.4 / 99.2 | 91.6 / 98.4 | 81.9 / 97.0 |
| input noise, Pt-black / gold (pA/rtHz) | 0.6 | 0.484 / 0.562 | 0.511 / 0.585 | 0.462 / 0.544 | 0.767 / 0.814 |
| supply (uA) | 60 | 44.3 | 50.0 | 39.8 | 50.3 |
| PSRR, Pt-black (dB) | 50, stretch | 51.4 | 51.4 | 51.4 | 51.1 |
| drive, fundamental error (%) | 2, ours | 0.12 | 0.04 | 0.33 | 0.01 |
| start-up at 0 and 60 C, 3.0 V | 1, ours | 1, 1 | 1, 1 | 1, 1 | 1, 1 |

The 47 kOhm chip meets every row at the other two corners too, but noise, which reads 0.682 to
0.814 pA/rtHz against its floor of 0.567 to 0.626 and is out of reach.

The offset over 40 mismatch samples at tt (`signoff sim signoff/tia.toml offset --schematic
--corner tt --samples 40`) on the 100 kOhm chip has a sigma of 0.40 mV (Pt-black) and 0.47 mV
(gold) around a systematic offset of about -0.8 mV. The sign-off tool judges the mean plus three
sigma of the signed figure against the 5 mV row (0.36 and 0.54 mV), so the lower end (-2.0 and
-2.3 mV) is read here and not judged by it.

With the wiring allowances added to the schematic as capacitors (0.2 pF on vin, 50 fF on first_b
and on the compensation node, 0.3 pF on out), the Pt-black phase margin stays at 76.0 deg or more
on rf100k and 71.9 deg or more on rf47k at the three corners. The gold bandwidth of rf100k at
res_wcs, cap_wcs, 60 C and 3.0 V is 1.045 MHz with mos_ss. These runs copy the sign-off tool's
decks outside the project and are not part of CI.

`make compare` runs the benches at tt and prints every predicted figure beside the simulated
one. On both chips all 16 pairs lie within a factor of 1.25.

## Known weaknesses

- The pair's n-well sits at vdd, so vdd reaches vin through the gate-to-well capacitance, and
  Pt-black PSRR has about 1.1 dB of margin.
- The supply current at 60 C is scaled from 27 C tables with the bias law and rppd's
  temperature terms, not simulated.
- The whole block is not laid out yet, so no row is held after extraction, and the wiring
  allowances are estimates.
- An open or dry electrode is not a load of the specification, and no bench runs it.
