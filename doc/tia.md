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
crossings run finds each least on rf100k. On rf47k the least Pt-black margin lies at mos_sf, 0 C
and 3.0 V, 0.02 deg under the same vertex at 60 C. Each point reads the gm/ID tables built at its
own temperature, and takes Rf, Rz and Rbias with rppd's temperature terms and Rf's noise at its
temperature. The sizing also holds rows of our own: the second stage's standing current against
the peak output current for 40 mV at 1 MHz into the gold load, the tail against the slew rate,
bandwidth at cap_wcs and phase margin at cap_bcs at the three corners, and the second pole above
twice the Pt-black loop crossover. The offset rows are held at both ends, as the systematic offset
plus and minus three sigma of the Pelgrom estimate.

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

A row out of reach is judged at every point where the sizing holds it, the points of the
operating range included, and its best figure is its worst over those points. For example,
`mictra size tests/cases/rf68k.toml` (our own 68 kOhm case, which differs from the first chip
only in its name and Rf) gives both noise rows out of reach, with 0.718 pA/rtHz (gold) and
0.655 (Pt-black) at ss_rbcs, 60 C and 3.0 V as the best found, and a supply of 56.7 uA at the
worst allowed case. Our own case `tests/cases/rf82k.toml` (82 kOhm into 5 pF) meets the Pt-black
noise row at every 27 C corner (0.589 pA/rtHz at ss_rbcs) and misses it only at 60 C (0.623 at
ss_rbcs, 60 C and 3.0 V). Its size step used to keep the row out of reach only where it missed
at 27 C and then stopped on the 60 C miss, so that chip got no netlist. It now sizes with both
noise rows out of reach (0.623 and 0.713 pA/rtHz).

A spec file sizes to the same bytes on every run. The optimiser and the size step hold OpenBLAS
to one thread, because SLSQP's steps sum a Jacobian of several hundred constraints, which
OpenBLAS split among its threads in an order that depends on their count. The last bits of a
step then differed, and on rf47k (before the matched devices were drawn as units) the end point
moved enough to draw the second stage at 14.21 um with one thread and 14.215 um with eight.
`make` also sets `OPENBLAS_CORETYPE=Haswell`, because OpenBLAS picks its kernels by CPU and
other kernels (Sandybridge, Prescott) gave other end points on this machine. A pytest test sizes
rf47k in two processes, one of them under `OPENBLAS_NUM_THREADS=1`, and compares the bytes of
`optimum.json` and `tia.json`.

The model carries wiring allowances of 0.2 pF on vin, 50 fF on first_b and on the node between
Rz and Cc, and 0.3 pF on out until the block is laid out. Its Pt-black phase margin reads 7.2 to
8.4 deg above the loop bench on rf100k and 8.8 to 9.6 deg on rf47k, with the allowances hung on
the schematic (`make sizing` against `make points`). The phase margin targets carry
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
gm/ID 3.3 and the second stage at gm/ID 14.3 (from 16.5), which lifts first_b and lowers the
mirror's vdsat, and the mirror's margin is 105.0 mV or more in prediction and 105.2 mV in the
crossings run. The input pair grew from 285 to 462 um a side at gm/ID 23, which lowers its
thermal and flicker noise enough for the gold noise to stay at 0.586 pA/rtHz at the worst
vertex. The supply current stays at 56.7 uA at the worst allowed case.

The wider pair has a cost. Its n-well sits at vdd, and vdd reaches vin through the pair's
gate-to-well capacitance, which grew with the pair's area. The Pt-black PSRR falls from 51.4 dB
to 47.6 dB, under its stretch row of 50 dB. SLSQP finds no point that holds it with every other
row, and with the supply pinned at its target the best it finds is 48.1 dB in prediction. The
gold PSRR (54.0 dB) and every row that gates are met. Tying the pair's well to its tail removes
that path, and we studied it (see Supply rejection below), but we keep the well at vdd in this
release.

The sizing chose (from `make sizing` and `make sizing CHIP=rf47k`):

| part | rf100k | rf47k |
|---|---|---|
| input pair, a side | 462 um, L 1 um, two units of 10 fingers | 285 um, L 1 um, two units of 6 fingers |
| mirror, a side | 10.7 um, L 20 um, two units | 13.0 um, L 20 um, two units |
| tail, load | 62.2 um and 58.6 um, L 2 um | 75.9 um and 44.3 um, L 2 um |
| second stage | 16.4 um, L 0.565 um | 14.1 um, L 0.615 um |
| Cc, Rz, Cf | 1.19 pF, 29.7 kOhm, 0.25 pF | 2.52 pF, 16.7 kOhm, 0.26 pF |
| bias | 1.83 uA, Rbias of 3 segments | 1.95 uA, Rbias of 6 segments |
| supply at res_bcs, 60 C, 3.6 V | 56.7 uA | 56.7 uA |
| area in prediction | 8948.5 um2 | 8950.5 um2 |

The mirror runs at L = 20 um because its input-referred flicker noise falls only as 1/L.

## Layout

The block is drawn as five row cells, each from `build/<chip>/tia.json` by its own generator in
`layout/` with the kit's SG13_dev PCells, and each signed off on its own for DRC, LVS and
extraction. Its schematic in `templates/` is what LVS holds it to, and the whole TIA's schematic
instantiates the five, so the simulated netlist and the drawn cells are the same circuit. The top
cell that joins them, with the block's wiring extracted, is not built yet.

| cell | contents | ring | pins on the bottom edge | pins on the top edge |
|---|---|---|---|---|
| `tia_pair` | input pair A B B A, a dummy at each end | n-tap at vdd | none | gate_a, gate_b, drain_a, drain_b, tail |
| `tia_prow` | bias_diode and bias_mirror as D M M D, tail, load, the two start-up pull-ups turned a quarter, a dummy at each end | n-tap at vdd | tail | pbias, nbias, out, kick, vss |
| `tia_nrow` | mirror A B B A turned a quarter with a dummy at each end, second, K K K K U K K K K, start_sense and start_kick under the bias group | p-tap at vss | first_a, first_b, out, pbias, nbias, kick, vss | first_b, out, source_k |
| `tia_rnet` | Rf and Rbias segments interleaved with a dummy at each end, then Rz's segments | p-tap at vss | vin, bias, first_b | vin, fb, comp |
| `tia_caps` | Cf, a TopMetal1 shield on fb, Cc; top plates on vin and comp | none | comp, out, vin, fb | none |

The rows stack in this order from the bottom, so the pair sits at one end and no wire of another
row passes over its gates. Each port leaves its row as a Metal3 stub 0.4 um wide that ends on the
row's top or bottom edge, with its pin box and label there, and stubs of different nets keep 2 um
apart. Metal1 stays inside each ring, and a row has no other Metal3, so the router can read every
pin and every free lane from the drawn cell alone (`layout/rows.py`). The matched nets leave at
mirrored places: the pair's drains 5 um and its gates 2 um either side of the row's centre, and
first_a and first_b 1 um either side of the mirror's centre.

The sizing draws the mirror and the bias mirror as two equal units a side and the K device as K
units equal to the bias unit, and Rz as a chain of segments no longer than the array's, each
chain with the resistance of one device of the sized length at 27 C. These are drawing choices,
and the optimiser's end point does not change with them (rf100k's `optimum.json` is byte-equal;
rf47k's bias pmos moved from 5.725 to 5.72 um to split on the grid, and it was sized again).

Sizes from `signoff run signoff/tia.toml -D chip=<chip>` (figure `<cell>.area_um2`):

| cell | rf100k (um) | rf100k (um2) | rf47k (um) | rf47k (um2) |
|---|---|---|---|---|
| `tia_pair` | 70.24 x 34.40 | 2416.3 | 48.16 x 35.08 | 1689.5 |
| `tia_prow` | 46.74 x 29.99 | 1401.7 | 46.74 x 31.40 | 1467.6 |
| `tia_nrow` | 92.57 x 26.18 | 2423.4 | 99.58 x 26.18 | 2606.9 |
| `tia_rnet` | 36.46 x 60.34 | 2200.0 | 42.46 x 34.56 | 1467.2 |
| `tia_caps` | 46.75 x 32.87 | 1536.7 | 59.62 x 45.68 | 2723.4 |
| sum | | 9978.1 | | 9954.6 |

Each cell's DRC takes 6.1 to 6.6 s and its LVS 0.9 to 1.2 s on rf100k, each run alone
(`signoff run` on a configuration that lists the one cell, `--only drc` and `--only lvs`).

### Channel router

`layout/router.py` is our own channel router. Each channel between two rows has horizontal
trunks on Metal2 and vertical drops on Metal3 to the rows' pins. The widths, spaces, via sizes and
enclosures come from the kit's rule table (`sg13g2_tech_default.json` in its DRC folder) when the
router is imported, which gives a track pitch of 0.5 um, a drop pitch of 0.41 um and a channel of
1.15 um plus 0.5 um a track. The tracks are assigned left edge first in an order kept by the
vertical-constraint graph: where a top pin and a bottom pin of two nets meet in a column, the top
pin's net takes the higher track. Where the graph has a cycle the router splits a net at one of
its own pin columns (a dogleg), and where no such split frees it, it stops and names the nets of
the cycle. A net that spans rows becomes one subnet a channel, and where it crosses a row in which
it has no pin it takes a free lane of that row, a Metal3 feedthrough from edge to edge that the
channels on both sides see as a pin. Lanes keep the kit's Metal3 spacing, the wide-metal spacing
beside the 0.4 um stubs, and 0.21 um from any gate or resistor poly, so no feedthrough crosses a
gate or Rf. Supply straps and rings enter a channel as blockages, and `via_stack` reaches the
cmim plates on Metal5 and TopMetal1 from Metal3; `tia_caps` uses it.

`tests/test_stack.py` draws the five rows of rf100k from the committed sizing output and routes
them as the block's stack, centred on the widest row. Printed by
`pytest -s tests/test_stack.py -k test_stack_routes`:

| channel | tracks | height (um) |
|---|---|---|
| `tia_pair` to `tia_prow` | 3 | 2.15 |
| `tia_prow` to `tia_nrow` | 4 | 2.65 |
| `tia_nrow` to `tia_rnet` | 3 | 2.15 |
| `tia_rnet` to `tia_caps` | 2 | 1.65 |

No channel needs a dogleg. Five feedthroughs join the nets that skip a row: first_a and first_b
across `tia_prow`, vin across `tia_prow` and `tia_nrow`, and out across `tia_rnet`. The stack is
92.6 um wide and 192.4 um tall, about 17,800 um2, while its cells sum to 9978 um2: one column of
rows leaves most of the box empty beside the narrow rows, and the block's stretch row asks for
10,000 um2. The top cell's floorplan has to place rows side by side to come near it.

## Results

Schematic benches at the four corners, from `signoff run signoff/tia.toml` (its schematic
items, `build/signoff/tia-<chip>/spec/values.csv`; add `-D chip=rf47k` for the second chip).
ff_rbcs is a corner of our own (mos_ff with res_bcs at 27 C and 3.3 V), where the mirror's
margin is least.

| figure | limit | rf100k tt | rf100k ss_rbcs | rf100k ff_rwcs | rf100k ff_rbcs | rf47k ss_rbcs |
|---|---|---|---|---|---|---|
| Zt error, Pt-black / gold (%) | 2 | 0.015 / 0.057 | 0.011 / 0.045 | 0.019 / 0.069 | 0.008 / 0.042 | 0.0001 / 0.034 |
| bandwidth, Pt-black / gold (MHz) | 1 | 5.42 / 1.49 | 6.17 / 1.78 | 4.80 / 1.27 | 6.19 / 1.81 | 7.77 / 1.91 |
| phase margin, Pt-black / gold (deg) | 55 | 81.4 / 96.9 | 78.9 / 96.9 | 83.7 / 96.8 | 79.2 / 97.3 | 72.7 / 89.9 |
| input noise, Pt-black / gold (pA/rtHz) | 0.6 | 0.469 / 0.533 | 0.493 / 0.553 | 0.449 / 0.517 | 0.488 / 0.544 | 0.768 / 0.815 |
| supply (uA) | 60 | 44.4 | 50.2 | 39.8 | 49.9 | 50.3 |
| PSRR, Pt-black / gold (dB) | 50, stretch | 47.7 / 54.1 | 47.7 / 54.1 | 47.7 / 54.1 | 47.6 / 54.0 | 51.4 / 57.5 |
| drive, fundamental error (%) | 2, ours | 0.047 | 0.003 | 0.162 | 0.013 | 0.11 |

The 47 kOhm chip meets every row at the other three corners too, but noise, which reads 0.683
to 0.815 pA/rtHz against its floor of 0.567 to 0.626 and is out of reach.

The offset rows hold both ends of the mean plus and minus three sigma within 5 mV. Over 40
mismatch samples at tt, the same run gives -1.64 to 0.38 mV (Pt-black) and -1.89 to 0.55 mV
(gold) for the 100 kOhm chip, and -1.82 to 0.54 mV and -2.18 to 0.83 mV for the 47 kOhm chip.
The lower end is the one that binds. The systematic offset is negative because the mirror's
diode sits above first_b, which is held at the second stage's VGS, so side b's pair device gets
more drain voltage and its mirror device less, and the current left over on first_b must be
taken back through vin.

`make mc400` runs the offset bench over 400 samples at tt and writes `doc/offset.md` with a
histogram. On rf100k the sigma is 0.39 mV with either load, around a mean of -0.68 mV (Pt-black)
and -0.70 mV (gold), so both ends stay within -1.88 to 0.48 mV. The run took 74 s on 3 workers.

### Supply rejection

The Pt-black PSRR of rf100k is 47.6 to 47.7 dB at the four corners, under the stretch row's 50
dB, and rf47k reads 51.3 dB. The study below ran on the sizing before the row cells drew the
matched devices as units, where rf100k read 47.2 dB at its worst point of the range (ff_rbcs, 60
C, 3.0 V).
The pair's n-well sits at vdd, and vdd reaches vin through side A's gate-to-well capacitance,
0.469 pF at tt on rf100k (PSP's cgb at the operating point). That path alone gives 1 / (abs(Z)
2 pi f cgb) = 50.0 dB with the Pt-black load's 107 kOhm at 10 kHz, and the gold load (47.5 kOhm)
reads 6.4 dB better, as a current injected into vin should. With only the pair's bulk moved to
an ideal source at vdd, in a copy of that sizing's schematic, rf100k read 87.0 / 91.0 dB
(Pt-black / gold) and rf47k 83.3 / 88.8 dB, so the well is the path.

We tried the pair's n-well, its ring and its two dummies on the tail, the pair's common source.
Each attempt was a change to the templates, `layout/tia_pair.py` and, in B, the sizing's model,
built in a copy of the project. Its PSRR comes from `signoff sim signoff/tia.toml psrr
--schematic --corner tt,ss_rbcs,ff_rwcs,ff_rbcs -D chip=<chip>` (the range with `--at
temp=0,60 --at vdd=3.0,3.6`), and its rows from `mictra crossings` at the 80 vertices.

| attempt | PSRR rf100k, Pt-black / gold (dB) | PSRR rf47k (dB) | worst over the range, Pt-black, rf100k / rf47k (dB) | rows at the 80 vertices |
|---|---|---|---|---|
| well at vdd, the design | 47.6 / 54.0 | 51.3 / 57.4 | 47.2 / 50.9 | all met, rf47k's noise out of reach |
| A, well on the tail, sizes unchanged | 87.0 / 91.4 | 84.5 / 89.9 | 81.9 / 78.3 | all met, rf100k's gold noise 0.594 pA/rtHz |
| B, well on the tail, sizing run again | 86.7 / 91.3 | 85.1 / 90.5 | 82.0 / 80.1 | all met, gold noise 0.586 (rf100k) and 0.829 (rf47k, out of reach) |

Without the body effect the pair's VSG is about 0.3 V lower, its gm/ID about 5 % lower at the
same current density, and the tail source gains the headroom the pair gives up (the pair's least
margin over the vertices is 729 mV in A). B models the pair at VSB = 0, the gate capacitance from
vin to the tail, the well's junction to the substrate on the tail (the kit has no plain n-well
junction, so its isolation well's outer junction stands in, about 0.15 pF on rf100k), and the
bias current's own supply sensitivity. It widens the pair to 566 um a side on rf100k and 519 um
on rf47k, and rf47k's best noise falls to 0.744 / 0.784 pA/rtHz at ss_rbcs.

A review of the change by one reviewer who saw only the requirements and the plan (design review
table, findings 36 to 38) found it sound and raised three faults. The lost body effect costs 1 to
2.3 % of input noise at the same sizes, which B's sizing takes back. The well and its ring join a
signal node, so substrate charge, light and leakage enter the pair's bias (52 dB of rejection
from the substrate at 1 MHz with Pt-black in the reviewer's model), and the reviewer asks for a
p-tap ring on vss round the n-tap ring and a metal cover on vss. Magic's extraction of this kit
gives no well junction, so the extracted netlist would not carry the 0.15 pF on the tail (0.9 deg
of Pt-black margin in the reviewer's model), and the reviewer asks for the junction in the
benches. Our own cases add two more. With the well on the tail rf100k's loop also starts without
its start-up device (473 us at ss_rbcs, 0 C, 3.0 V), so the start-up fault is caught by the start
time alone on both chips. And our own 82 kOhm case (`tests/cases/rf82k.toml`) no longer sizes.
Under B its drawn second stage misses the second-pole guard by 0.65 % at ss_rbcs, and with the
guard held 3 % higher in the optimiser the search takes the bandwidth rows out of reach in place
of the noise rows and draws a pair of 7236 um a side.

We keep the well at vdd in this release, and the PSRR stretch row stays in `signoff/pending` with
the figure of each attempt. The p-tap ring, the n-well spacing to the PMOS row's well (1.8 um
between wells on different nets) and the junction's capacitance belong with the row cells of the
whole layout, and the search for blocking rows must give the 82 kOhm case its noise rows under B
before the change can be taken.

### Planted faults

The sign-off run plants six faults in a copy of the project and must see the named row fail
with each. The circuit faults change the drawn sizes after the optimiser has run, in
`mictra/sizes.py`, so the netlist follows and the layout will. Their build redraws the sizes
from the stored end point `build/<chip>/optimum.json` and needs no optimisation, which takes
about 20 s.

| fault | patch | row | rf100k | rf47k |
|---|---|---|---|---|
| start-up device tied off | `startup-tied-off.patch` | startup | missed, the loop starts at all 16 points | missed, the loop starts at all 16 points |
| the same | the same | start_time | caught, 276.7 us at ss_rbcs, 0 C, 3.0 V | caught, 248.9 us at ss_rbcs, 0 C, 3.0 V |
| Cc at a quarter | `miller-quarter.patch` | pm_pt | caught, 33.7 deg at ss_rbcs | caught, 31.8 deg at ss_rbcs |
| pair width at a quarter | `pair-quarter.patch` | noise_au | caught, 0.704 pA/rtHz at ss_rbcs | missed, the clean chip already misses (0.815) |
| the same | the same | offset_au | missed, -2.79 to 1.28 mV | missed, -3.44 to 2.01 mV |
| start_sense's gate tied to vss | `kick-stuck-on.patch` | kick_off | caught, 47.3 % at ff_rwcs, 0 C, 3.6 V | caught, 47.3 % at ff_rwcs, 0 C, 3.6 V |

The figures come from `signoff run signoff/tia.toml -D chip=<chip>` (each fault's run is under
`build/signoff/tia-<chip>/faults/`). The offsets are the ends of mean plus and minus three sigma
over the row's 40 samples at tt with the gold load. The report gives no figure for a row that
its fault leaves met, so we read them from the fault run's sample logs
(`faults/pair-quarter-offset/run/spec/offset/`).

The quarter-width pair stays within the offset rows on rf100k, because its gold sigma over the
40 samples rises only from 0.41 to 0.68 mV (the mirror's share does not change) and the mean
moves only from -0.67 to -0.76 mV. We don't make the design worse so that the offset rows could
catch it, and the noise row catches the same patch on rf100k. The bias loop of either chip reaches
its operating point without the start-up device, only late (276.7 us on rf100k and 248.9 us on
rf47k at worst), so the start-up row can't tell a tied-off start-up device. The row
`start_time` can, and the fault `startup-tied-off-time` plants the same patch against it.
rf100k's loop rested at zero without the device (577 us to start in an earlier run) until the
row cells' schematics drew the bias mirror, the mirror and the K device as units; we have not
traced which of them lets the loop creep up sooner. The misses stand in `signoff/pending`.

With start_sense's gate tied to vss the kick is never pulled low, and the kick device carries
44 to 47 % of the unit branch's current at every one of the 16 points, against 6e-13 % in the
clean design. Its patch changes the template, as the start-up fault's does, because both
faults change a connection and not a size.

The five faults of one chip took about 100 s on 8 cores before the sixth was added, and the six
took 66 s in each chip's run (the faults check's time in `build/signoff/tia-<chip>/report.json`).
Limited to two cores (`taskset -c 0,1 signoff run signoff/tia.toml --only faults -j 2`), the
five of rf100k took 420 s.

### The amplifier's share of rf47k's noise

Rf alone gives rf47k 0.626 pA/rtHz at ss_rbcs, so its noise rows are out of reach whatever the
amplifier does, and the sizing minimises their excess. At 10 kHz the op-amp's voltage noise
(14.9 nV/rtHz) reaches the input through the admittance of Rf and the electrode, 29.7 uS with
the Pt-black load and 35.0 uS with gold at ss_rbcs. The input capacitance adds only 47 nS there.
The pair gives 9.7 nV/rtHz of thermal and 10.1 nV/rtHz of flicker noise, and the mirror 3.8 and
3.4 nV/rtHz. What holds the pair's area is the Pt-black PSRR row, because the pair's n-well at
vdd reaches vin through the gate-to-well capacitance. With the PSRR rows left out of the sizing
(for this study only) the pair grows from 285 to 554 um a side.

We made three attempts to lower the amplifier's share, each a change to `mictra/tia.py` sized
with `mictra optimise` and `mictra size` and simulated with `signoff sim signoff/tia.toml noise
ac loop supply psrr offset --corner tt,ss_rbcs,ff_rwcs --schematic`, on the sizing before the row
cells drew the matched devices as units. The noise figures are at ss_rbcs.

| attempt | what we tried | predicted, Pt-black / gold (pA/rtHz) | simulated, Pt-black / gold (pA/rtHz) | what else moved |
|---|---|---|---|---|
| the sizing | SLSQP from the fixed start, pair L from 1 um | 0.766 / 0.814 | 0.767 / 0.814 | |
| 1, shorter pair | pair L from 0.5 um | 0.750 / 0.792 | 0.751 / 0.794 | PSRR 47.3 dB against 52.2 predicted, offset -5.49 mV at ff_rwcs |
| 1b, the same, milder | pair L from 0.7 um | 0.753 / 0.797 | 0.754 / 0.798 | PSRR 49.94 dB at ss_rbcs |
| 2, global search | differential evolution over the whole box (seed 20240611, 40 generations), then SLSQP | 0.766 / 0.814 | 0.767 / 0.814 | the same point, in 972 s |
| 3, less bias current | bias branch at 1 uA, Rbias of 12 segments | 0.764 / 0.810 | 0.765 / 0.812 | rf100k then gives up its noise rows and stops |

We keep the sizing. The global search finds the same point, so SLSQP is not caught in a local
minimum. The shorter pair gains 0.02 pA/rtHz but breaks the PSRR stretch row and the offset
row on the schematic, which the model does not foresee. With the pair's well on a quiet supply
the PSRR of that sizing reads above 80 dB, so the well is the path. We read the model's miss as
the tail's common-mode swing turned differential by the two halves' different drain voltages,
which the model holds at one point. Half the bias current holds every row of rf47k but gains
only 0.002 pA/rtHz, and on rf100k it makes the sizing give up the noise rows in place of the
Pt-black PSRR row, so `mictra size specs/rf100k.toml` stops. The best figures stayed those of
that sizing, 0.767 and 0.814 pA/rtHz. The pair's well tied to its tail, reviewed and not taken yet
(Supply rejection), and a PSRR model with each half of the pair at its own drain voltage are the next steps.

### Variants of one size

A random draw at review scaled one sized quantity of rf100k at a time and left four variants
that no binding row told from the clean design. `make draws` builds those four again from the
current sizing and runs every bench at the four corners on each. The figures below are from its
run on today's sizing, with the matched devices drawn as units. The target takes no core count,
so we ran its `mictra draws` command with `--cores 3` (309 s).

| variant | what moves | verdict |
|---|---|---|
| start_sense L at a quarter (0.25 um) | start at 248.5 us at ss_rbcs, 0 C, 3.0 V, against 84.4 us, and past 100 us at 6 of the 16 points, all at 0 C | start-up row blind, caught by `start_time` |
| start_sense L at twice | every row within 0.1 % but the kick's current in operation, which stays near 6e-13 % of the unit branch | benign |
| pair W at twice | Pt-black phase margin 78.9 to 62.7 deg at ss_rbcs, PSRR 47.6 to 41.9 dB (Pt-black) and 54.0 to 48.5 dB (gold) at ff_rbcs | no gating row, but the gold PSRR stretch row is missed as well as the Pt-black one |
| pair W at four times | Pt-black phase margin 44.2 deg at ss_rbcs, PSRR 36.0 / 42.8 dB | caught by `pm_pt` |

The short sense device has a lower threshold, so it pulls the kick's gate low while nbias is
still far below its operating value. The loop can't hold itself at that point, and at 0 C it then
creeps up on sub-threshold currents. It
still reaches its operating point in all 16 runs, so the start-up row alone passes, and its
quarter-length device lies under the kit's least length of 0.45 um, which only the layout's DRC
would see. The start-up bench prints the time until the supply current first reaches 95 % of its
operating value, and the row `start_time` of our own holds it to the 100 us ramp. A working kick
has the loop running at 2.37 to 2.66 V of supply in the clean run (its start times on the
100 us ramp to 3.0 and 3.6 V), before the ramp ends. The
operating-point bench also prints the kick's current in operation, held by `kick_off` to 1 % of
the unit branch, because a kick left conducting moves every mirror.

The wider pair raises the gate capacitance on vin, which takes phase margin, and its n-well at
vdd couples the supply into vin through the gate-to-well capacitance (Supply rejection), which
takes PSRR. Each doubling of the width costs 5.5 to 5.9 dB of PSRR and 16 to 19 deg of Pt-black
margin. Noise and offset improve with the width, and the pair cell drawn from the sizes of the
twice and four times variants covers 4040 and 7283 um2 (`layout/tia_pair.py` on each variant's
sizes), which the area stretch row can judge only once the block is laid out.

### Start-up over one-step moves

On rf47k, on the sizing before the row cells drew the matched devices as units, the start-up
bench stopped at ff_rbcs, 0 C and 3.0 V with `Timestep too small ... trouble with node
"vin_ref"` when the second stage was drawn at 14.21 um, and ran to 82.1 us at 14.215 um. The
node belongs to the bench's reference copy, the TIA that gives the operating current and output
before the transient. The transient starts from `uic` with every node at 0 V, and that copy's supply stood at its full value from t = 0, so the copy took a supply step
from 0 V that the ramped copy never sees (the log warns that its Rf segment passes rppd's vmax
just before). The circuit under test was never at fault. The reference copy now has sources of
its own, which the control block sets to 0 before the transient, so it rests at 0 V
throughout. The same netlist then starts at 82.3 us, and a pytest test keeps it
(`tests/cases/startup/rf47k-second-14.21.spice`) and must read both figures at that point.

`make steps` moves every sized quantity by one 5 nm grid step per finger, up and, separately,
down, and runs the start-up bench at the 16 points of its rows on each variant and on the clean
design. Each unit of a matched device moves by one step on each of its fingers, and Rz by one
step on each of its segments. It writes `doc/steps.md` and `doc/steps-rf47k.md`. The runs below
are on the current sizing, made by `PDK=ihp-sg13g2 make steps STEPS_WORKERS=3` in 9.2 minutes
and by the same with `CHIP=rf47k` in 10.1 minutes of wall time, on 3 workers each.

| chip | runs | without a value | not started or past 100 us | latest start |
|---|---|---|---|---|
| rf100k | 576 | 0 | 0 | 84.38 us, pair length one step shorter, ss_rbcs, 0 C, 3.0 V |
| rf47k | 576 | 0 | 0 | 85.64 us, start_pull one step wider, ss_rbcs, 0 C, 3.0 V |

On both chips start_pull one step narrower is not drawn, since its finger of 0.295 um would lie
under the least 0.3 um that the sizing draws, so each run covers 35 variants and the clean
design. Every design starts latest at ss_rbcs, 0 C, 3.0 V, within 0.05 us of the clean design.
In the operating point before the transient, ngspice warns of a singular matrix at a node of the
reference copy in 9 runs of rf100k and 10 of rf47k, and that an Rf or Rz segment of that copy
passes rppd's vmax in 1 and 4 runs. Every one of those runs reached its operating point by gmin
stepping, as all runs do, and gave its figures.

On the sizing before, the first run on rf47k still had the bench before the mend and gave two
runs without a value, the same stop at ff_rbcs, 0 C, 3.0 V, on the mirror one step narrower and
on the second stage one step narrower. 24 of its 36 designs had the old bench and 12 the mended
one, and the target refuses to write a document from runs of two benches, so that run left none.
The later runs on that sizing gave a value in all 576 runs of each chip, with the latest start
at 84.5 us on rf100k and 85.8 us on rf47k.

### Over the operating range

`make crossings` runs the ac, loop, noise, supply, startup and operating-point benches at the 80
vertices of the operating range (mos tt, ss, ff, sf and fs, res and cap at bcs and wcs, 0 and 60
C, 3.0 and 3.6 V) on the schematic and writes `doc/crossings.md` (`doc/crossings-rf47k.md` for
the second chip). Every figure of rf100k lies within its row at every vertex. The worst vertex
of each row:

| row | limit | rf100k | vertex | rf47k | vertex |
|---|---|---|---|---|---|
| Zt error, gold (%) | 2 | 0.084 | ss, rwcs, cwcs, 60 C, 3.0 V | 0.071 | ss, rwcs, cwcs, 0 C, 3.0 V |
| bandwidth, gold (MHz) | 1 | 1.092 | ss, rwcs, cwcs, 60 C, 3.0 V | 1.185 | ss, rwcs, cwcs, 60 C, 3.0 V |
| phase margin, Pt-black (deg) | 55 | 71.9 | ff, rbcs, cbcs, 60 C, 3.0 V | 67.2 | sf, rbcs, cbcs, 0 C, 3.0 V |
| input noise, gold (pA/rtHz) | 0.6 | 0.586 | ss, rbcs, 60 C, 3.0 V | 0.862, out of reach | ss, rbcs, 60 C, 3.0 V |
| supply (uA) | 60 | 55.6 | sf, rbcs, 60 C, 3.6 V | 55.7 | sf, rbcs, 60 C, 3.6 V |
| start-up | 1, ours | 1 at all 80 | | 1 at all 80 | |
| start time (us) | 100, ours | 84.3 | ss, rbcs, cwcs, 0 C, 3.0 V | 85.6 | ss, rbcs, cwcs, 0 C, 3.0 V |
| kick current (% of the unit branch) | 1, ours | 6e-13 | ff, rwcs, cbcs, 60 C, 3.6 V | 5e-13 | ff, rwcs, cbcs, 60 C, 3.6 V |
| saturation margin (mV) | 50, ours | 105.2 (mirror_b) | ff, rbcs, 60 C, 3.6 V | 106.0 (mirror_b) | ff, rbcs, 60 C, 3.6 V |

The Pt-black figures are never the worst of Zt error, bandwidth and noise, and the gold phase
margin is 87.2 deg or more. The cap corner moves the noise by less than 0.01 % and the supply and operating point not at all.
The systematic offset of rf100k runs from -1.00 mV (ff, rbcs, 60 C, 3.6 V) to -0.52 mV (ss,
rwcs, 0 C, 3.0 V). The run that wrote `doc/crossings.md` took 2.8 minutes on 3 workers, with
`--workers 3` added to the command that `make crossings` runs.

The vertices that bind stay in CI. The sign-off configuration has a corner of our own, ff_rbcs,
and rows of our own: `sat_margin` (at least 50 mV from the operating-point bench
`benches/tia/op.spice`), the noise rows again as `noise_range_pt` and `noise_range_au`, and
start-up with its start time and the kick's current in operation, each at 0 and 60 C and 3.0 and
3.6 V at every corner.

### Points of our own and the comparison

`make points` runs the benches at points that the corners don't cover, listed in
`benches/tia/points.toml`. With the wiring allowances hung on the schematic as capacitors, the
Pt-black phase margin of rf100k is 69.1 deg or more at the three corners, and 63.3 deg or more
with the cmim at cap_bcs. For rf47k the figures are 62.8 and 58.1 deg. That is 7 to 9 deg less
than with the first sizing (76.0 and 70.5 deg for rf100k, 71.4 and 66.9 deg for rf47k). On rf47k
the sizing's phase-margin target at cap_bcs, res_bcs, 60 C and 3.0 V binds, and on rf100k the
gold bandwidth at cap_wcs, res_wcs, 60 C and 3.0 V does.

| run | rf100k Pt-black / gold | rf47k Pt-black / gold |
|---|---|---|
| phase margin with allowances, tt (deg) | 71.7 / 95.6 | 65.4 / 88.9 |
| the same, ss_rbcs | 69.1 / 95.3 | 62.8 / 88.1 |
| the same, ff_rwcs | 74.0 / 95.6 | 67.8 / 89.3 |
| with allowances and cap_bcs, tt | 65.9 / 93.2 | 60.6 / 86.9 |
| the same, ss_rbcs | 63.3 / 92.5 | 58.1 / 85.9 |
| the same, ff_rwcs | 68.3 / 93.5 | 63.0 / 87.6 |
| cap_bcs without allowances, tt | 75.8 / 94.7 | 70.8 / 88.6 |
| the same, ss_rbcs | 73.2 / 94.3 | 68.2 / 87.8 |
| the same, ff_rwcs | 78.1 / 94.8 | 73.1 / 89.1 |
| bandwidth at mos_ss, res_wcs, cap_wcs, 60 C, 3.0 V (MHz) | 4.18 / 1.092 | 5.35 / 1.185 |

`make points` also runs the loop bench at tt without allowances, and a test holds that run to
the phase margins of `signoff sim` at tt within 0.01 deg.

`make compare` runs the ac and loop benches at tt with the wiring allowances hung as in `make
points`, because the predicted figures carry the allowances. It runs the noise, supply, PSRR and
offset benches at tt through `signoff sim`, the supply bench at ss_rbcs, 60 C and 3.6 V (the
worst allowed case of the supply), the noise bench at ss_rbcs, 60 C and 3.0 V (the worst vertex
of the noise), and the operating-point bench at ff_rbcs, 60 C and 3.6 V. It reads the drawn
cells' boxes and prints every predicted figure beside the simulated or drawn one with the rule
it is judged by. Positive figures are held as a ratio within a factor of 2. PSRR is held as a
difference under 6 dB, phase margin as a difference under 11 deg, and the mirror's saturation
margin as a difference under 50 mV. The Zt error is close to 100 / T for a loop gain T at 10
kHz, so its ratio is the ratio of the loop gains it implies. The systematic offset must have the
simulated mean's sign and lie within a factor of 2 of it. `make test` compares both chips. A
pair that fails passes the run only where `signoff/pending` lists it as
`sizing:prediction:<chip>.<figure>`, and a listed pair that passes fails the run, so the list
can't go stale.

On rf100k all 25 pairs pass, the widest being the Pt-black phase margin (8.19 deg) and the
Pt-black systematic offset (a ratio of 1.14). On rf47k the gold phase margin fails. The model
gives 103.7 deg against 88.9 deg on the bench with the allowances (14.8 deg), and the pair stands
in `signoff/pending`. The figures below are from `make compare-chips` after the row cells were
drawn. Against the bare bench the Pt-black margin of rf100k reads 81.4 deg, so a
prediction 20 deg too high would have passed the old comparison.

| figure | rf100k predicted | rf100k simulated or drawn | rf47k predicted | rf47k simulated or drawn |
|---|---|---|---|---|
| phase margin at tt with allowances, Pt-black / gold (deg) | 79.8 / 102.7 | 71.7 / 95.6 | 74.9 / 103.7 | 65.4 / 88.9 |
| systematic offset, Pt-black / gold (mV) | -0.72 / -0.74 | -0.63 / -0.67 | -0.74 / -0.75 | -0.64 / -0.68 |
| supply at ss_rbcs, 60 C, 3.6 V (uA) | 56.7 | 55.6 | 56.7 | 55.7 |
| gold noise at ss_rbcs, 60 C, 3.0 V (pA/rtHz) | 0.585 | 0.586 | 0.860 | 0.862 |
| mirror margin at ff_rbcs, 60 C, 3.6 V (mV) | 105.0 | 105.2 | 105.2 | 106.0 |
| `tia_pair` area (um2) | 2403 | 2416 | 1609 | 1690 |
| `tia_rnet` area (um2), Rz not in the prediction | 1886 | 2200 | 1133 | 1467 |

## Known weaknesses

- The Pt-black PSRR of rf100k (47.6 to 47.7 dB) misses its stretch row of 50 dB. The pair's
  n-well sits at vdd, and the pair that the noise at 60 C needs is wide. The well on the tail
  gives 86.7 dB (Supply rejection) and waits for the layout's rings and a repair of the search
  for blocking rows.
- The phase-margin model reads above the loop bench, on rf47k by more than the targets carry. The
  sizing's whole margin covers it, and with the wiring allowances and cap_bcs the least Pt-black
  margin is 58.1 deg (rf47k, ss_rbcs), so the layout has little room beyond its allowances. The
  gold margin of rf47k reads 14.8 deg above its bench at tt, past the comparison's 11 deg, a
  listed miss of `make compare`.
- The model reads the gold bandwidth at cap_wcs about 3 % above the ac bench (1.126 against 1.092
  MHz at mos_ss, res_wcs, 60 C, 3.0 V on rf100k), which its 12 % target covers.
- The sizing holds the bandwidth at cap_wcs and the phase margin at cap_bcs at one point of the
  range each, chosen from the crossings run, because their sweeps cost more than the rest. The
  crossings run checks every vertex, outside CI.
- The sizing reads tables of mos tt, ss and ff. The mixed corners sf and fs are simulated by the
  crossings run only (the supply peaks at mos_sf, 0.01 uA above mos_ss on rf100k and 0.03 uA on
  rf47k, and the least Pt-black phase margin of rf47k lies at mos_sf too, at 0 C).
- The search for a row that blocks takes one kind of row at a time. Where two kinds block
  together, or where the search's end point misses the row that really blocks, the tool stops
  and names the row, and a chip team must read the trade-off themselves.
- The PSRR and offset models hold both halves of the pair at one operating point. For a pair
  shorter than 1 um they read 5 dB and 1.4 mV better than the schematic, so the pair's length
  stays at 1 um or more.
- The whole block is not laid out yet, so no row is held after extraction, and the wiring
  allowances are estimates.
- The routed stack of rows does not give the matched drains first_a and first_b equal wires,
  and the lane rule keeps feedthroughs off gates without knowing which net a gate carries: in
  the rf100k stack vin crosses `tia_nrow` 0.53 um beside the gate of `second`, which is first_b.
- The schematic-only faults (`startup-tied-off`, `kick-stuck-on`) patch the NMOS row's template
  and not its drawing. Once the rows are judged on the extracted block, those patches must reach
  the drawing too, or the extracted netlist will not carry them.
- An open or dry electrode is not a load of the specification, and no bench runs it.
- The start-up bench solves its reference copy's operating point together with the unpowered
  ramped copy. On the project's netlists it starts at every point of `make steps`, but in study
  copies with a well junction hung on the tail it ended on a wrong reference at 6 (rf100k) and 8
  (rf47k) of the 80 vertices, and solving the reference in a deck of its own mended that.
