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

`mictra size specs/<chip>.toml` minimises the supply current under every row of the spec file
with a margin. It holds the rows at tt, ss_rbcs and ff_rwcs, at 27 C and 3.3 V. At 24 points
at the ends of the operating range (mos tt, ss and ff with res_bcs and res_wcs, at 0 and 60 C
and 3.0 and 3.6 V) it holds the supply row, the noise rows and the saturation headroom of every
device as well. It holds the gold bandwidth with the cmim at cap_wcs at res_wcs, 60 C and 3.0
V, and the Pt-black phase margin with the cmim at cap_bcs at res_bcs, 60 C and 3.0 V, where the
crossings run finds each least. Each point reads the gm/ID tables built at its own temperature,
and takes Rf, Rz and Rbias with rppd's temperature terms and Rf's noise at its temperature. The
sizing also holds rows of our own: the second stage's standing current against the peak output
current for 40 mV at 1 MHz into the gold load, the tail against the slew rate, bandwidth at
cap_wcs and phase margin at cap_bcs at the three corners, and the second pole above twice the
Pt-black loop crossover. The offset rows are held at both ends, as the systematic offset plus
and minus three sigma of the Pelgrom estimate.

A row whose floor is past its limit (the noise of the 47 kOhm chip, whose Rf alone gives 0.626
pA/rtHz at res_bcs) becomes an objective and is reported out of reach before the optimiser
starts. The stretch rows (area and PSRR) gate nothing, so they give way first. Where SLSQP from
the fixed start meets no point, it runs again with the stretch rows that miss at its end point
as objectives, and those that the drawn sizes still miss are reported out of reach with their
best figure. A row can
also block every point without a floor past its limit, when the amplifier's share does not fit
under the supply row. Then the tool tries each kind of row that misses at the end point of the
search, takes both loads of that kind out of the constraints, and runs SLSQP again from that
point with their excess as the objective. It tries the end point of SLSQP first and the best
point of a differential evolution after that. The first kind that frees a point is reported out
of reach with its best figure, and the supply rows are tried last, because the supply is what
the sizing spends. `mictra size` prints each such row on stderr and writes it into
`out_of_reach` of `tia.json` with its reason. A constraint of the sizing's own (headroom,
drive, slew, second pole) that blocks still stops the tool with the row and corner named.

For example, `mictra size tests/cases/rf68k.toml` (our own 68 kOhm case, which differs from the
first chip only in its name and Rf) gives both noise rows out of reach, with 0.726 pA/rtHz
(gold) and 0.652 (Pt-black) at ss_rbcs as the best found. The supply at the worst allowed
case is then 56.7 uA.

The model carries wiring allowances of 0.2 pF on vin, 50 fF on first_b and on the node between
Rz and Cc, and 0.3 pF on out until the block is laid out. Its phase margin reads 6.5 to 8 deg
above the loop bench, with the allowances or without them, so the phase margin targets carry
8.5 deg more than their cushion. Cf stays at 0.25 pF or more to cancel the input pole with the
Pt-black load.

### What the operating range changed

The first sizing held its rows at 27 C and 3.3 V only. `make crossings` on it (the sizing of
commit 63aeaa3) found it outside them inside the operating range. At mos_ff, res_bcs, 60 C and
3.6 V the mirror's output device had -4.9 mV of vds - vdsat. The mirror ran at gm/ID 2.8 with a
vdsat near 0.55 V, while its drain sits at the second stage's VGS. That VGS falls with
temperature (by 38 mV from 27 to 60 C at mos_ff and the same gm/ID, in the gm/ID tables), and
the PTAT bias raises every current by about a tenth at 60 C. At res_bcs and 60 C the gold noise
read up to 0.621 pA/rtHz at 20 vertices, because Rf alone gives 0.451 there and the amplifier's
share had grown to 0.41 to 0.43.

With the ends of the range in the sizing, the optimiser moved three things. The mirror runs at
gm/ID 3.3 and the second stage at gm/ID 14.5 (from 16.5), which lifts first_b and lowers the
mirror's vdsat, and the mirror's margin is 105 mV or more in prediction and 108.5 mV in the
crossings run. The input pair grew from 285 to 460 um a side at gm/ID 23, which lowers its
thermal and flicker noise enough for the gold noise to stay at 0.585 pA/rtHz at the worst
vertex. The supply current stays at 56.7 uA at the worst allowed case.

The wider pair has a cost. Its n-well sits at vdd, and vdd reaches vin through the pair's
gate-to-well capacitance, which grew with the pair's area. The Pt-black PSRR falls from 51.4 dB
to 47.6 dB, under its stretch row of 50 dB. SLSQP finds no point that holds it with every other
row, and with the supply pinned at its target the best it finds is 48.1 dB in prediction. The
gold PSRR (54.1 dB) and every row that gates are met. Tying the pair's well to its tail would
remove that path, but it changes the plan's layout of `tia_pair`, so it waits for review.

The sizing chose (from `make sizing` and `make sizing CHIP=rf47k`):

| part | rf100k | rf47k |
|---|---|---|
| input pair, a side | 460 um, L 1 um, two units of 10 fingers | 285 um, L 1 um, two units of 6 fingers |
| mirror | 10.8 um, L 20 um | 16.7 um, L 20 um |
| tail, load | 62.3 um and 58.5 um, L 2 um | 77.1 um and 43.1 um, L 2 um |
| second stage | 17.4 um, L 0.575 um | 25.8 um, L 0.585 um |
| Cc, Rz, Cf | 1.19 pF, 29.8 kOhm, 0.25 pF | 1.77 pF, 16.3 kOhm, 0.38 pF |
| bias | 1.83 uA, Rbias of 3 segments | 1.94 uA, Rbias of 6 segments |
| supply at res_bcs, 60 C, 3.6 V | 56.7 uA | 56.7 uA |
| area in prediction | 8948 um2 | 8525 um2 |

The mirror runs at L = 20 um because its input-referred flicker noise falls only as 1/L.

## Results

Schematic benches at the four corners, from `signoff run signoff/tia.toml` (its schematic
items, `build/signoff/tia-<chip>/spec/values.csv`; add `-D chip=rf47k` for the second chip).
ff_rbcs is a corner of our own (mos_ff with res_bcs at 27 C and 3.3 V), where the mirror's
margin is least.

| figure | limit | rf100k tt | rf100k ss_rbcs | rf100k ff_rwcs | rf100k ff_rbcs | rf47k ss_rbcs |
|---|---|---|---|---|---|---|
| Zt error, Pt-black / gold (%) | 2 | 0.015 / 0.056 | 0.011 / 0.045 | 0.019 / 0.068 | 0.008 / 0.042 | 0.003 / 0.020 |
| bandwidth, Pt-black / gold (MHz) | 1 | 5.44 / 1.50 | 6.20 / 1.79 | 4.82 / 1.28 | 6.23 / 1.82 | 7.95 / 2.60 |
| phase margin, Pt-black / gold (deg) | 55 | 82.1 / 97.8 | 79.5 / 97.7 | 84.4 / 97.6 | 79.9 / 98.1 | 74.0 / 90.0 |
| input noise, Pt-black / gold (pA/rtHz) | 0.6 | 0.469 / 0.532 | 0.493 / 0.552 | 0.448 / 0.516 | 0.488 / 0.543 | 0.767 / 0.814 |
| supply (uA) | 60 | 45.1 | 51.0 | 40.5 | 50.8 | 51.0 |
| PSRR, Pt-black / gold (dB) | 50, stretch | 47.8 / 54.2 | 47.8 / 54.2 | 47.7 / 54.2 | 47.7 / 54.1 | 51.4 / 57.6 |
| drive, fundamental error (%) | 2, ours | 0.046 | 0.005 | 0.147 | 0.013 | 0.12 |

The 47 kOhm chip meets every row at the other three corners too, but noise, which reads 0.683
to 0.814 pA/rtHz against its floor of 0.567 to 0.626 and is out of reach.

The offset rows hold both ends of the mean plus and minus three sigma within 5 mV. Over 40
mismatch samples at tt, the same run gives -1.65 to 0.41 mV (Pt-black) and -1.85 to 0.54 mV
(gold) for the 100 kOhm chip, and -1.80 to 0.60 mV and -2.16 to 0.76 mV for the 47 kOhm chip.
The lower end is the one that binds. The systematic offset is negative because the mirror's
diode sits above first_b, which is held at the second stage's VGS, so side b's pair device gets
more drain voltage and its mirror device less, and the current left over on first_b must be
taken back through vin.

### Over the operating range

`make crossings` runs the ac, loop, noise, supply, startup and operating-point benches at the 80
vertices of the operating range (mos tt, ss, ff, sf and fs, res and cap at bcs and wcs, 0 and 60
C, 3.0 and 3.6 V) on the schematic and writes `doc/crossings.md` (`doc/crossings-rf47k.md` for
the second chip). Every figure of rf100k lies within its row at every vertex. The worst vertex
of each row:

| row | limit | rf100k | vertex | rf47k | vertex |
|---|---|---|---|---|---|
| Zt error, gold (%) | 2 | 0.083 | ss, rwcs, cwcs, 60 C, 3.0 V | 0.045 | ss, rwcs, cwcs, 0 C, 3.0 V |
| bandwidth, gold (MHz) | 1 | 1.098 | ss, rwcs, cwcs, 60 C, 3.0 V | 1.627 | ss, rwcs, cwcs, 60 C, 3.0 V |
| phase margin, Pt-black (deg) | 55 | 72.7 | ff, rbcs, cbcs, 60 C, 3.0 V | 68.1 | ff, rbcs, cbcs, 60 C, 3.0 V |
| input noise, gold (pA/rtHz) | 0.6 | 0.586 | ss, rbcs, 60 C, 3.0 V | 0.861, out of reach | ss, rbcs, 60 C, 3.0 V |
| supply (uA) | 60 | 56.5 | sf, rbcs, 60 C, 3.6 V | 56.5 | sf, rbcs, 60 C, 3.6 V |
| start-up | 1, ours | 1 at all 80 | | 1 at all 80 | |
| saturation margin (mV) | 50, ours | 108.5 (mirror_b) | ff, rbcs, 60 C, 3.6 V | 108.8 (mirror_b) | ff, rbcs, 60 C, 3.6 V |

The Pt-black figures are never the worst of Zt error, bandwidth and noise, and the gold phase
margin is 86 deg or more. The cap corner moves the noise by less than 0.01 % and the supply and operating point not at all.
The systematic offset of rf100k runs from -0.98 mV (ff, rbcs, 60 C, 3.6 V) to -0.52 mV (ss,
rwcs, 0 C, 3.0 V). The run that wrote `doc/crossings.md` took 3.1 minutes on 4 workers.

The vertices that bind stay in CI. The sign-off configuration has a corner of our own, ff_rbcs,
and rows of our own: `sat_margin` (at least 50 mV from the operating-point bench
`benches/tia/op.spice`), the noise rows again as `noise_range_pt` and `noise_range_au`, and
start-up, each at 0 and 60 C and 3.0 and 3.6 V at every corner.

### Points of our own and the comparison

`make points` runs the benches at points that the corners don't cover, listed in
`benches/tia/points.toml`. With the wiring allowances hung on the schematic as capacitors, the
Pt-black phase margin of rf100k is 69.7 deg or more at the three corners, and 63.9 deg or more
with the cmim at cap_bcs. For rf47k the figures are 63.4 and 58.4 deg. That is 6 to 9 deg less
than with the first sizing (76.0 and 70.5 deg for rf100k, 71.4 and 66.9 deg for rf47k). On rf47k
the sizing's phase-margin target at cap_bcs, res_bcs, 60 C and 3.0 V binds, and on rf100k the
gold bandwidth at cap_wcs, res_wcs, 60 C and 3.0 V does.

| run | rf100k Pt-black / gold | rf47k Pt-black / gold |
|---|---|---|
| phase margin with allowances, tt (deg) | 72.3 / 96.4 | 65.7 / 88.7 |
| the same, ss_rbcs | 69.7 / 96.1 | 63.4 / 87.7 |
| the same, ff_rwcs | 74.6 / 96.5 | 67.9 / 89.5 |
| with allowances and cap_bcs, tt | 66.5 / 94.0 | 60.7 / 86.1 |
| the same, ss_rbcs | 63.9 / 93.3 | 58.4 / 84.9 |
| the same, ff_rwcs | 68.9 / 94.4 | 62.9 / 87.0 |
| cap_bcs without allowances, tt | 76.5 / 95.5 | 71.6 / 88.3 |
| the same, ss_rbcs | 73.9 / 95.1 | 69.2 / 87.4 |
| the same, ff_rwcs | 78.9 / 95.6 | 73.7 / 89.0 |
| bandwidth at mos_ss, res_wcs, cap_wcs, 60 C, 3.0 V (MHz) | 4.19 / 1.098 | 5.52 / 1.627 |

`make points` also runs the loop bench at tt without allowances, and a test holds that run to
the phase margins of `signoff sim` at tt within 0.01 deg.

`make compare` runs the benches at tt, the supply and noise benches at ss_rbcs, 60 C and 3.6 V,
and the operating-point bench at ff_rbcs, 60 C and 3.6 V, reads the drawn cells' boxes, and
prints every predicted figure beside the simulated or drawn one with the rule it is judged by.
Positive figures are held as a ratio within a factor of 2. PSRR is held as a difference under 6
dB, phase margin as a difference under 11 deg, and the mirror's saturation margin as a
difference under 50 mV. The Zt error is close to 100 / T for a loop gain T at 10 kHz, so its
ratio is the ratio of the loop gains it implies. The systematic offset must have the simulated
mean's sign and lie within a factor of 2 of it. On rf100k all 25 pairs pass, the widest being
the Pt-black crossover (0.88) and the gold phase margin (5.1 deg):

| figure | predicted | simulated or drawn |
|---|---|---|
| systematic offset, Pt-black / gold (mV) | -0.72 / -0.73 | -0.62 / -0.66 |
| supply at ss_rbcs, 60 C, 3.6 V (uA) | 56.7 | 56.3 |
| gold noise at ss_rbcs, 60 C, 3.6 V (pA/rtHz) | 0.580 | 0.580 |
| mirror margin at ff_rbcs, 60 C, 3.6 V (mV) | 105.0 | 108.5 |
| `tia_pair` area (um2) | 2392 | 2230 |
| `tia_rnet` area (um2) | 1886 | 1790 |

## Known weaknesses

- The Pt-black PSRR of rf100k (47.7 to 47.8 dB) misses its stretch row of 50 dB. The pair's
  n-well sits at vdd, and the pair that the noise at 60 C needs is wide. Tying the well to the
  tail would change the plan's `tia_pair` and waits for review.
- The phase-margin model reads 6.5 to 8 deg above the loop bench. The sizing's margin covers it,
  and with the wiring allowances and cap_bcs the least Pt-black margin is 58.4 deg (rf47k,
  ss_rbcs), so the layout has little room beyond its allowances.
- The model reads the gold bandwidth at cap_wcs about 2 % above the ac bench (1.125 against 1.098
  MHz at mos_ss, res_wcs, 60 C, 3.0 V on rf100k), which its 12 % target covers.
- The sizing holds the bandwidth at cap_wcs and the phase margin at cap_bcs at one point of the
  range each, chosen from the crossings run, because their sweeps cost more than the rest. The
  crossings run checks every vertex, outside CI.
- The sizing reads tables of mos tt, ss and ff. The mixed corners sf and fs are simulated by the
  crossings run only (the supply peaks at mos_sf, 0.2 uA above mos_ss).
- The search for a row that blocks takes one kind of row at a time. Where two kinds block
  together, or where the search's end point misses the row that really blocks, the tool stops
  and names the row, and a chip team must read the trade-off themselves.
- The whole block is not laid out yet, so no row is held after extraction, and the wiring
  allowances are estimates.
- An open or dry electrode is not a load of the specification, and no bench runs it.
