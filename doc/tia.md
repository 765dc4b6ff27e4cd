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
second pole above twice the Pt-black loop crossover. The offset rows are held at both ends, as
the systematic offset plus and minus three sigma of the Pelgrom estimate.

A row whose floor is past its limit (the noise of the 47 kOhm chip, whose Rf alone gives 0.626
pA/rtHz at res_bcs) becomes an objective and is reported out of reach before the optimiser
starts. A row can also block every point without a floor past its limit, when the amplifier's
share does not fit under the supply row. Then the tool tries each kind of row that misses at
the best point of the differential evolution, takes both loads of that kind out of the
constraints, and runs SLSQP again from that point with their excess as the objective. The first
kind that frees a point is reported out of reach with its best figure, and the supply rows are
tried last, because the supply is what the sizing spends. `mictra size` prints each such row
on stderr and writes it into `out_of_reach` of `tia.json` with its reason. A constraint of the
sizing's own (headroom, drive, slew, second pole) that blocks still stops the tool with the row
and corner named.

For example, `mictra size tests/cases/rf68k.toml` (our own 68 kOhm case, which differs from the
first chip only in its name and Rf) gives both noise rows out of reach, with 0.6825 pA/rtHz
(gold) and 0.623 (Pt-black) at ss_rbcs as the best found, against floors of 0.47 to 0.52. The
supply at the worst allowed case is then 56.7 uA.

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

The offset rows hold both ends of the mean plus and minus three sigma within 5 mV. Over 40
mismatch samples at tt (`signoff sim signoff/tia.toml offset --schematic --corner tt --samples
40`) the 100 kOhm chip has a sigma of 0.40 mV (Pt-black) and 0.47 mV (gold) around a systematic
offset of -0.83 and -0.88 mV, so the ends lie at -2.03 to 0.36 mV and -2.30 to 0.54 mV. The
lower end is the one that binds. The systematic offset is negative because the mirror's diode
sits at about 1.33 V and first_b at the second stage's VGS of about 0.68 V, so side b's pair
device gets more drain voltage and its mirror device less, and the current left over on first_b
must be taken back through vin.

`make points` runs the benches at points that the three corners don't cover, listed in
`benches/tia/points.toml`, and prints the table below. With the wiring allowances hung on the
schematic as capacitors, the Pt-black phase margin of rf100k is 76.0 deg or more at the three
corners, and 70.5 deg or more with the cmim at cap_bcs. For rf47k the figures are 71.4 and 66.9
deg. Without the allowances, rf47k keeps 77.0 deg or more at cap_bcs. The gold bandwidth at
mos_ss, res_wcs, cap_wcs, 60 C and 3.0 V is 1.045 MHz on rf100k and 1.054 MHz on rf47k, so that
crossing passes by 4.5 %.

| run | rf100k Pt-black / gold | rf47k Pt-black / gold |
|---|---|---|
| phase margin with allowances, tt (deg) | 78.4 / 97.7 | 73.5 / 95.4 |
| the same, ss_rbcs | 76.0 / 97.8 | 71.4 / 95.2 |
| the same, ff_rwcs | 80.5 / 97.4 | 75.4 / 95.4 |
| with allowances and cap_bcs, tt | 73.0 / 95.8 | 69.0 / 93.6 |
| the same, ss_rbcs | 70.5 / 95.5 | 66.9 / 93.1 |
| the same, ff_rwcs | 75.1 / 95.7 | 70.9 / 93.8 |
| cap_bcs without allowances, tt | 84.7 / 97.1 | 79.1 / 95.1 |
| the same, ss_rbcs | 82.2 / 97.1 | 77.0 / 94.8 |
| the same, ff_rwcs | 86.7 / 96.9 | 81.0 / 95.1 |
| bandwidth at mos_ss, res_wcs, cap_wcs, 60 C, 3.0 V (MHz) | 3.98 / 1.045 | 5.23 / 1.054 |

`make points` also runs the loop bench at tt without allowances, and a test holds that run to
the phase margins of `signoff sim` at tt within 0.01 deg.

`make compare` runs the benches at tt and the supply bench at ss_rbcs, 60 C and 3.6 V, reads the
drawn cells' boxes, and prints every predicted figure beside the simulated or drawn one with the
rule it is judged by. Positive figures are held as a ratio within a factor of 2. PSRR is held as
a difference under 6 dB, and phase margin as a difference under 11 deg, the margin that the
sizing adds to the row. The Zt error is close to 100 / T for a loop gain T at 10 kHz, so its
ratio is the ratio of the loop gains it implies. The systematic offset must have the simulated
mean's sign and lie within a factor of 2 of it. On rf100k all 22 pairs pass, the widest being
the Pt-black crossover (0.84) and the gold PSRR (1.97 dB):

| figure | predicted | simulated or drawn |
|---|---|---|
| systematic offset, Pt-black / gold (mV) | -0.97 / -0.99 | -0.83 / -0.88 |
| supply at ss_rbcs, 60 C, 3.6 V (uA) | 56.4 | 55.3 |
| `tia_pair` area (um2) | 1610 | 1577 |
| `tia_rnet` area (um2) | 1886 | 1790 |

## Known weaknesses

- The pair's n-well sits at vdd, so vdd reaches vin through the gate-to-well capacitance, and
  Pt-black PSRR has about 1.1 dB of margin.
- The supply current at 60 C is scaled from 27 C tables with the bias law and rppd's
  temperature terms. `make compare` holds it to one run at ss_rbcs, 60 C and 3.6 V, and the
  other hot corners are not simulated yet.
- The search for a row that blocks takes one kind of row at a time. Where two kinds block
  together, or where the differential evolution's best point misses the row that really blocks,
  the tool stops and names the row, and a chip team must read the trade-off themselves.
- The whole block is not laid out yet, so no row is held after extraction, and the wiring
  allowances are estimates.
- An open or dry electrode is not a load of the specification, and no bench runs it.
