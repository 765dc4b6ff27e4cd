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

For the 100 kOhm chip the sizing chose (from `make sizing`):

| part | size |
|---|---|
| input pair | 285 um a side, L 1 um, two units of 6 fingers a side |
| mirror | 8.5 um, L 20 um |
| tail, load | 61.7 um and 51 um, L 2 um |
| second stage | 31.4 um, L 0.565 um |
| Cc, Rz, Cf | 1.31 pF, 41.7 kOhm, 0.05 pF |
| bias | 1.83 uA at K = 8, Rbias of 3 segments |

The mirror runs at L = 20 um because its input-referred flicker noise falls only as 1/L. The
phase margin with the Pt-black load comes from the left-half-plane zero of Rz and Cc near 3 MHz,
so the sizing drives Cf to its least value. This departs from the plan's Cf of about 0.3 pF and
is under review (`doc/design_review.rst`).

## Results

Schematic benches at the three corners, from `signoff sim signoff/tia.toml ac loop noise supply
psrr startup drive --schematic --corner CORNER` on the 100 kOhm chip:

| figure | limit | tt | ss_rbcs | ff_rwcs |
|---|---|---|---|---|
| Zt error, Pt-black / gold (%) | 2 | 0.017 / 0.067 | 0.013 / 0.054 | 0.021 / 0.080 |
| bandwidth, Pt-black / gold (MHz) | 1 | 17.9 / 1.35 | 19.5 / 1.61 | 16.4 / 1.15 |
| phase margin, Pt-black / gold (deg) | 55 | 64.4 / 98.2 | 62.8 / 98.6 | 65.8 / 97.6 |
| input noise, Pt-black / gold (pA/rtHz) | 0.6 | 0.484 / 0.562 | 0.511 / 0.585 | 0.462 / 0.544 |
| supply (uA) | 60 | 42.4 | 47.9 | 38.1 |
| PSRR, Pt-black / gold (dB) | 50, stretch | 51.4 / 57.4 | 51.4 / 57.3 | 51.4 / 57.4 |
| drive, fundamental error (%) | 2, ours | 0.19 | 0.07 | 0.53 |
| start-up at 0 and 60 C, 3.0 V | 1, ours | 1, 1 | 1, 1 | 1, 1 |

The offset over 40 mismatch samples at tt (`signoff sim signoff/tia.toml offset --schematic
--corner tt --samples 40`) has a sigma of 0.40 mV (Pt-black) and 0.47 mV (gold) around a
systematic offset of about -0.8 mV. The sign-off tool judges the mean plus three sigma of the
signed figure against the 5 mV row, so the lower end (-2.0 and -2.3 mV) is read here and not
judged by it.

The same benches on the 47 kOhm chip (`-D chip=rf47k`) meet every row but noise, which reads
0.719 to 0.812 pA/rtHz against its floor of 0.567 to 0.626. Its Pt-black phase margin is
57.0 deg at ss_rbcs.

`make compare` runs the benches at tt and prints every predicted figure beside the simulated
one. On the 100 kOhm chip all 16 pairs lie within a factor of 1.1. The sizing's Pt-black phase
margin reads about 6 deg above the bench (70.0 against 64.4 deg at tt).

## Known weaknesses

- The pair's n-well sits at vdd, so vdd reaches vin through the gate-to-well capacitance, and
  Pt-black PSRR has about 1.4 dB of margin.
- The supply current at 60 C is scaled from 27 C tables with the bias law and rppd's
  temperature terms, not simulated.
- The whole block is not laid out yet, so no row is held after extraction.
