Design review
=============

The plan for the TIA and the temperature monitor went through one round of design review, held before any design work. The reviewers had no part in the plan and got only the requirements and the plan. They worked concrete cases with the kit's models in ngspice and found nine faults. The numbers in the first table are theirs, from the Design review of the architecture. Parts of the plan are named by section of the Mictra architecture.

So far the project holds the gm/ID tables, the electrode loads, the sizing of both chips, the TIA's schematic with its benches and its run over the operating range, the block's five row cells (the input pair ``tia_pair``, the PMOS row ``tia_prow``, the NMOS row ``tia_nrow``, the resistor array ``tia_rnet`` with Rz, and the capacitors ``tia_caps``), each signed off on its own, and the channel router that joins them. The whole block is not laid out yet, so every figure below is a schematic figure. Where a covering test or run is not built yet, the table names the part of the plan that brings it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the Pt-black load (58.28 kOhm above 100 kHz), 0.43 to 0.63 pF on vin puts a pole in the feedback factor at 4.9 to 7 MHz, below the 8 to 9 MHz crossover. Phase margin is 24 to 35 degrees at the binding corners against the 55 degree row.
     - high
     - A cmim Cf of about 0.3 pF across Rf. Cin and Cf enter the feedback factor of both loads in the sizing, and the GBW floor rises to 22 MHz to keep the gold bandwidth.
     - Partly. Cf stays at 0.25 pF or more in the sizing, and the loop bench on the schematic gives 78.9 deg with Pt-black at ss_rbcs (72.7 deg on rf47k), and 71.9 deg at the least of the 80 vertices of the operating range. ``make compare`` holds the predicted margin to the loop bench with the wiring allowances at tt. The sign-off run's faults check draws Cc at a quarter and sees the Pt-black margin fall to 33.7 deg (rf100k) and 31.8 deg (rf47k) at ss_rbcs.
   * - 2
     - On the 47 kOhm chip Rf alone gives 0.594 pA/rtHz at tt and 0.626 at res_bcs against the 0.6 row. SLSQP finds no feasible point, and differential evolution runs about 200,000 evaluations (3 to 16 min) before it fails.
     - high
     - Each row's floor is computed per corner before optimising. A row whose floor is past its limit becomes a second objective and is reported out of reach. Any other infeasibility stops with an error that names row and corner. Differential evolution is capped by generations, and the noise fault's miss is listed for ``tia-rf47k`` alone.
     - Yes. A pytest test sizes rf47k and finds its noise rows out of reach with their floors and every other row met in prediction. ``make test`` runs ``signoff run signoff/tia.toml -D chip=rf47k``, whose noise rows are open with their best figures, and the pair fault's noise entry is a listed miss for ``tia-rf47k`` alone.
   * - 3
     - At ss_rbcs with the gold load the pair gives 14.9 nV/rtHz at 10 kHz and a 40/10 um NMOS mirror 8 nV. That is 16.9 nV in all against a 16.2 nV allowance, so the input noise is 0.612 pA/rtHz.
     - medium
     - Noise is budgeted device by device from the tables' thermal and flicker densities (pair 13 nV, mirror 4 nV or less). The mirror runs in strong inversion with long L, or with rppd source degeneration.
     - Yes on the schematic. The mirror runs at L = 20 um, and the noise bench gives 0.553 pA/rtHz with the gold load at ss_rbcs, and 0.586 at mos_ss, res_bcs, 60 C and 3.0 V, the worst vertex of the operating range. ``make compare`` holds the predicted noise to the bench at tt and at ss_rbcs, 60 C, 3.0 V.
   * - 4
     - The bias is VT ln K / Rbias. From 50 uA typical, res_bcs at 60 C gives 61 to 62 uA against the 60 uA row, inside the operating range, and no planned crossing ran that case.
     - medium
     - The current is budgeted at res_bcs, 60 C and 3.6 V with the start-up branch included, which gives about 47 uA typical. That case joins the crossings for the supply and noise rows.
     - Yes on the schematic. The sizing solves the supply on 60 C tables at res_bcs and 3.6 V (56.7 uA for rf100k), and ``make compare`` holds that to the supply bench at ss_rbcs, 60 C and 3.6 V (55.6 uA). ``make crossings`` runs the supply bench at all 80 vertices of the operating range (at most 55.6 uA, at mos_sf, res_bcs, 60 C, 3.6 V).
   * - 5
     - With a 25 mV VGS step, linear interpolation is 5 to 6.6 % off in ID and gm in weak inversion, 2.7 % at the pair's point and 14 % between L = 5 and 10 um. The planned 1 % table test fails off the grid.
     - medium
     - A 10 mV VGS step, interpolation of log(ID) and log(L), lookups on the branch above the gm/ID peak, and test points off the grid (L = 1.25 and 7.5 um).
     - Yes. ``make gmid-check`` holds the tables, now on a 20 mV VGS step, at thirteen points off the grid at tt, ss and ff (see Later changes).
   * - 6
     - The TIA's input impedance (near 4 kOhm and inductive at 1 MHz) makes Zt depend on the load. With Cf, abs(Zt)/Rf at 1 MHz is 0.82 with gold and 0.99 with Pt-black, so a closed-loop model meets 5 % on one load at most.
     - medium
     - The Verilog-A model is the open-loop op-amp with Rf and Cf as elements from vin to fb, fitted from the loop bench.
     - Not built yet. The test of the compiled model's AC gain against the transistor netlist, within 5 % with phase compared, 100 Hz to 1 MHz with each load (section Views).
   * - 7
     - A 1:4 npn patch that both schematic and layout follow gives a 1:4 layout that matches a 1:4 schematic, and the slope prediction follows too. A generator that refuses ratio 4 only crashes.
     - medium
     - Layout faults (npn 1:4, the open compensation net) touch only the drawing. The npn fault draws four Q2 units as dummies in a whole, DRC-clean array. Circuit faults change the sizing output after optimisation.
     - Partly. The circuit faults (Cc and the pair's width at a quarter) change the drawn sizes in ``mictra/sizes.py`` after the optimiser, and the TIA sign-off run's faults check plants them. The layout faults come with the whole TIA layout and the temperature monitor (section Faults).
   * - 8
     - On a fresh checkout there are no sign-off values when the views are built, and a run empties its folder first. A datasheet built from them fails before the run or lags one run behind, and a time stamp in it differs on every run.
     - medium
     - Views held by ``[[rebuilt]]`` come only from inputs that exist before the run. Signed-off figures are rendered after the run from its report, outside ``[[rebuilt]]``, and name the configuration and variant.
     - Not built yet. The ``[[rebuilt]]`` check of the TIA sign-off runs in CI from an empty HOME (sections Views and CI and run time).
   * - 9
     - The kit's ntap1 and ptap1 cells draw Metal1 over the whole tap, so a closed guard ring is a Metal1 loop. All five pair nets cross the ring, and a Metal1 drop shorts to vdd or vss. The cmim plates sit on Metal5 and TopMetal1, above the router's Metal3.
     - medium
     - Horizontal tracks on Metal2, vertical drops on Metal3, and Metal1 only inside a row under a via stack. Rails and rings are blockages, and the pin model reaches TopMetal1 through via stacks.
     - Partly. Every row cell keeps Metal1 inside its ring (``tia_caps`` has none) and brings its nets to its edges on Metal3, and each cell's tests hold that. ``tests/test_router.py`` asserts that the router's output holds no Metal1, on every case it routes, and that its via stacks from Metal3 to Metal5 and TopMetal1 enclose every via and meet each metal's least area. ``tia_caps`` reaches both plates of each cmim through via stacks. Rails and straps as blockages are tested on synthetic channels; the block's straps come with the top cell.

Cases from a second review
--------------------------

A second review read the plan and the specification and simulated nothing. It raised four cases, and we worked each one from the architecture's budgets, the gold law and the kit's corner libraries. The figures in this section's tables come from that calculation, and the last column names what now covers each case. The op-amp is taken as a single pole with GBW = gm1 / (2 pi Cc), and Cf sits across Rf. All four cases hold.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No TIA bench checks that the self-biased loop starts. Every bench starts from a DC operating point, which can find the conducting state of the beta multiplier even when the start-up branch fails. The temperature monitor has a start-up bench and the TIA has none.
     - high
     - A TIA transient bench ramps vdd from 0 V with every node at 0, slowly enough that coupling through device capacitance cannot start the loop. It runs at every corner, at 0 and 60 C and 3.0 V, and fails unless the supply current and v(out) reach their operating-point values.
     - Yes on the schematic. The start-up bench ramps vdd with every node at 0 at every corner, at 0 and 60 C and 3.0 V, and holds the row ``startup`` of our own. With the start-up device tied off the loop of either chip leaves its zero-current state at all 16 points, late (276.7 us on rf100k and 248.9 us on rf47k at ss_rbcs, 0 C, 3.0 V), so the row ``start_time`` of our own catches that patch in the sign-off run's faults check, and the start-up row's entry is a listed miss on both chips.
   * - 2
     - The crossings run only the shortest bench, which can't see bandwidth, stability or noise. A design at the GBW floor at ff_rwcs loses GBW to the larger Cc of cap_wcs, and at mos_ss with res_wcs and cap_wcs its gold bandwidth falls below the 1 MHz row.
     - medium
     - The ac, loop, noise and supply benches run at every crossing, each figure held to its limit. The sizing evaluates bandwidth with Cc and Cf at cap_wcs.
     - Yes on the schematic. The sizing holds bandwidth at cap_wcs and phase margin at cap_bcs. ``make crossings`` runs the ac, loop, noise, supply, start-up and operating-point benches at the 80 vertices of the operating range, outside CI, and holds each figure to its row. The gold bandwidth is least at mos_ss, res_wcs, cap_wcs, 60 C, 3.0 V (1.092 MHz on rf100k, 1.185 MHz on rf47k).
   * - 3
     - The Zt error figure is signed, and its row has only a maximum of 2 %. Finite loop gain makes abs(Zt) smaller than Rf, so 90 kOhm at Rf = 100 kOhm prints -10 and passes. The monitor's slope error has only a maximum too, and the plan leaves its sign open.
     - medium
     - Both figures become absolute values, ``100*abs(abs(Zt)/Rf - 1)`` for Zt and likewise for the slope. The limits stay as they are.
     - Partly. The ac bench prints the absolute value. The monitor's slope figure is not built yet (section The temperature monitor).
   * - 4
     - Nothing sizes or tests the output stage for the 40 mV drive. At 1 MHz with the gold load the output's peak current can exceed the standing current that the sizing gives the second stage, and the PMOS current-source load can source no more than that, so the output clips.
     - medium
     - A sizing constraint puts the second stage's standing current at res_wcs above the peak current for 40 mV at 1 MHz with the gold load, and the tail current above Cc times the slew rate. A transient bench compares the output's fundamental with the AC result at each corner.
     - Yes on the schematic. The sizing holds the second stage's current at 1.15 times the peak, and the drive bench's fundamental lies within 0.17 % of the AC result at every corner (row ``drive_au`` of our own).

Case 2 in numbers
~~~~~~~~~~~~~~~~~

The pair's gm is taken to follow the bias, which is 9 % lower at res_wcs (rppd at 286 instead of 260 Ohm/sq) and does not move with the MOS corner. The kit's cap_wcs corner scales the cmim capacitance by 1.1. The feedback factor uses the gold law at 1 MHz (6.08 kOhm at -6 degrees), and the bandwidth is the -3 dB point of Zt against its value at 10 kHz, with the law taken over frequency and Cin left out.

.. list-table::
   :header-rows: 1

   * - Case
     - gm (uS)
     - Cc (pF)
     - GBW (MHz)
     - Rf (kOhm)
     - Cf (pF)
     - Gold feedback factor
     - Cf pole (MHz)
     - Gold bandwidth (MHz)
   * - tt
     - 250
     - 1.6
     - 24.9
     - 100
     - 0.30
     - 0.057
     - 5.3
     - 1.21
   * - ff_rwcs
     - 225
     - 1.6
     - 22.4
     - 110
     - 0.30
     - 0.052
     - 4.8
     - 1.03
   * - mos_ss, res_wcs, cap_wcs
     - 225
     - 1.76
     - 20.3
     - 110
     - 0.33
     - 0.052
     - 4.4
     - 0.94

Adding 0.6 pF of Cin raises each bandwidth by about 0.01 MHz. A gold bandwidth of 1 MHz at the last case needs a GBW of 22.1 MHz with Cc at cap_wcs, which is 24.3 MHz with typical Cc.

Cases 3 and 4 in numbers
~~~~~~~~~~~~~~~~~~~~~~~~

With loop gain T at 10 kHz, the Zt error is close to -1/T, so the 2 % row needs T of at least 50 there, and the signed figure never tests it.

For case 4 the drive is 40 mV peak across the gold load at 1 MHz, and the output carries the capacitive current of the 2 pF load, Cc and Cf in quadrature with the current in Rf.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Electrode current, 40 mV / 6.08 kOhm
     - 6.6 uA
   * - abs(Zt) at 1 MHz, gold load
     - 78 kOhm
   * - Output swing
     - 0.51 V peak
   * - Current into 3.9 pF (load, Cc, Cf)
     - 12.6 uA
   * - Current in Rf
     - 5.1 uA
   * - Peak output current
     - 13.6 uA
   * - Tail current for the slew rate of 3.2 V/us with Cc
     - 5.2 uA

The pair's tail of 25 uA (gm 250 uS at gm/ID 20 on each side) covers its slew rate, so the second stage is what binds. A second pole at twice the Pt-black crossover (about 20 MHz) with about 2.4 pF on ``out`` needs gm2 near 0.3 mS. At gm/ID of 20 to 24 that is 15 to 12 uA, which the optimiser can pick because it minimises the supply current.

Later changes
-------------

The gm/ID grid
~~~~~~~~~~~~~~

The table check against direct operating points failed on the planned grid, because a 0.5 V
step in VSB was 10 to 30 % off at VSB = 0.25 V in weak and moderate inversion. We changed the VSB
grid to 0.1 V steps with a four-point cubic along VSB and log L. One reviewer who had no part in
the change worked cases through it against direct operating points at tt, ss and ff, and found
the VSB half sound and four faults on the L axis and in the check.

.. list-table::
   :header-rows: 1
   :widths: 3 36 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Between L = 0.5 and 1 um the nmos threshold rises and falls with L, and lookups were up to 3.4 % off in ID (L 0.6 um, gm/ID 25, VSB 0) and 2.6 % off at gm/ID 5 to 15.
     - medium
     - Lengths 0.55, 0.6, 0.65, 0.85 and 1.25 um added to both devices.
     - ``make gmid-check`` points at L 0.475, 0.625 and 0.775 um.
   * - 11
     - From 1 to 1.5 um the cubic reached across the short-channel bend and did worse than linear, 1.13 % off at ff (L 1.25 um, VSB 1.45 V, gm/ID 31).
     - low
     - The cubic in L takes nodes from one side of 1 um only.
     - A lookup test with a bend at 1 um, and check points at L 1.125 um.
   * - 12
     - The pmos between 0.4 and 0.5 um was 1.46 % off in gm at ff (L 0.45 um, VSB 1.45 V).
     - low
     - A pmos node at 0.45 um.
     - Check points at L 0.425 and 0.475 um.
   * - 13
     - The check held only tt, at two lengths, so it could not see the three cases above.
     - medium
     - Twelve points over tt, ss and ff, off the grid in every axis.
     - ``make gmid-check`` in ``make test``.
   * - 14
     - CI built the corners one after another (406 s), against about 2 minutes planned.
     - low
     - ``.ci/run`` builds the tables with ``make -j``.
     - The CI run's time in the closing note of that change.

The grid then held 14 lengths and 16 values of VSB, so a corner took 272 MB and all five took
2 min 36 s on 8 cores.

The TIA's compensation
~~~~~~~~~~~~~~~~~~~~~~

The first sizing let Cf fall to its least value and took the Pt-black phase margin from the
zero of a 41.7 kOhm Rz. One reviewer who had no part in it ran the project's benches and copies
of them with added capacitance, other corners and crossings, and found the scheme unsound.

.. list-table::
   :header-rows: 1
   :widths: 3 36 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The Pt-black margin lost 9 deg for 0.1 pF on first_b, and fell to 51.5 deg at ss_rbcs with 0.2 pF on vin, 50 fF on first_b and on the compensation node and 0.3 pF on out.
     - high
     - Cf held at 0.25 pF or more, and wiring allowances on vin, first_b, the compensation node and out in the sizing model.
     - The loop bench at three corners (72.7 deg or more). ``make points`` hangs the allowances on the schematic as capacitors and gives 69.1 deg or more on rf100k and 62.8 deg or more on rf47k at the three corners, outside CI.
   * - 16
     - The model's phase margin read 5 to 6 deg above the bench, and rf47k fell to 52.1 deg with cap_bcs at ss_rbcs while its prediction passed.
     - high
     - The phase margin targets carry 6 deg more. Since the pair grew for the noise at 60 C, the model reads 6.5 to 8 deg above the bench, and the targets carry 8.5 deg more.
     - ``make compare``, and the cap_bcs runs of ``make points``, which give rf47k 68.2 deg or more at the three corners (58.1 deg with the allowances as well). The reviewer's figure of 75.6 deg came from copies outside the project and is struck.
   * - 17
     - With the Pt-black resistance doubled or the electrode open the margin fell to 52.7 and 42.4 deg.
     - medium
     - Cf as in case 15, which gave 68.5 deg or more with an open electrode. Such a load is not in the specification.
     - Not covered by a bench. Listed in the TIA notes as a weakness.
   * - 18
     - The gold bandwidth fell to 0.98 MHz at res_wcs, cap_wcs, 60 C and 3.0 V, which the 27 C cap_wcs check could not see.
     - medium
     - The bandwidth target at cap_wcs rose from 1.06 to 1.12 times the limit.
     - The sizing holds the bandwidth at cap_wcs at res_wcs, 60 C and 3.0 V on 60 C tables. ``make crossings`` gives 1.092 MHz at mos_ss there on rf100k, the least of its 80 vertices, and ``make points`` gives 1.185 MHz on rf47k.
   * - 19
     - The second-pole guard took the pole from a two-node formula that a large Rz makes wrong, so it passed while the non-dominant poles took 60 deg.
     - low
     - None beyond case 15, which brought Rz down to 27.6 kOhm. The guard's formula stays as it is.
     - The loop bench.

Repairs after a review of what had landed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One reviewer ran the whole CI from a clean clone, read the code and tests, and probed them. The
findings below touch the design. The others (inputs that passed silently, figures with no check
of their own, the set-up of a fresh clone) were repairs of the tools and their tests.

.. list-table::
   :header-rows: 1
   :widths: 3 36 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The offset rows held only the upper end of the mean plus three sigma. The systematic offset is negative, so the lower end (-2.30 mV with the gold load at tt in the offset run of the sign-off's schematic items) is the one that matters, and nothing judged it.
     - high
     - The locked rows now give a min of -5 mV as well. The spec-file reader, the locked-row check and the sizing's offset constraint carry both bounds.
     - The sign-off run on the schematic at tt (-1.89 to 0.55 mV with the gold load), and tests just past -5 and +5 mV.
   * - 21
     - The sizing predicted the systematic offset at +0.93 mV while the offset run's mean was -0.84 mV. The leftover current on first_b was divided by gm with the wrong sign.
     - medium
     - The input offset is minus the leftover current over gm, which the sizing now holds at both ends with the Pelgrom sigma.
     - A test against a hand calculation, and ``make compare``, which holds the signed prediction (-0.74 mV with the gold load) to the mean of the 40 samples (-0.67 mV).
   * - 22
     - ``mictra compare`` held every figure as a ratio, so a PSRR 6 dB off or a phase margin of 60 deg predicted against 31 deg simulated passed.
     - medium
     - Decibels are held as a difference under 6 dB, phase margins under 11 deg (the sizing's margin), the systematic offset by sign and ratio. The supply at the worst allowed case and the areas of the drawn cells are compared as well.
     - Tests that plant a factor of 2, 6 dB, 11 deg or a swapped sign in each of the 25 figures and see it fail.
   * - 23
     - A spec file that differed from the first chip only in its name and Rf was refused with no output, because the amplifier's noise share did not fit under the supply row while Rf alone met the noise row.
     - medium
     - Where no point meets every row, the tool finds the kind of row that blocks by trial, supply last, and writes ``tia.json`` with those rows out of reach and their best figures.
     - A test that sizes our own 68 kOhm case to an output with both noise rows out of reach (best 0.6825 pA/rtHz at ss_rbcs then, 0.726 since the sizing holds the ends of the operating range), and a test that a constraint of the sizing's own still stops the tool.
   * - 24
     - The TIA notes and this table quoted five figures from decks copied outside the project.
     - low
     - The decks are the project's benches, run at points of our own by ``make points``.
     - ``make points``. Two quoted figures moved when rerun (71.9 to 71.4 deg, and 75.6 deg is struck), and the new ones stand in their place.

Findings of the layout plan's review
------------------------------------

A second turn of review read the changed sections of the plan (Layout, The temperature monitor,
Corners, CI and run time) and worked cases in closed form and in ngspice. Its findings are numbered on
from the tables above, and those whose parts are not built yet join this table with those parts.

.. list-table::
   :header-rows: 1
   :widths: 3 36 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A crossing list that misses the worst vertex. The mirror's saturation margin was -5 mV only where mos_ff, res_bcs, 60 C and 3.6 V meet, and the planned list ran mos_ff with res_bcs only at 27 C and 3.3 V. No crossing bench printed a saturation margin. The same review run found the gold noise at 0.604 to 0.621 pA/rtHz at res_bcs and 60 C.
     - high
     - Every bench at every vertex of the operating range (80), and an operating-point bench that prints each device's vds - vdsat. The sizing reads tables at 0 and 60 C and holds the supply, the noise and every margin at the ends of the range. The binding cases stay in CI as rows and a corner of our own: ``sat_margin`` (at least 50 mV), the noise rows again over the range, start-up at 3.6 V as well as 3.0 V, and the corner ff_rbcs.
     - ``make crossings`` (``doc/crossings.md``): no figure misses at the 80 vertices, the least margin 105.2 mV at mos_ff, res_bcs, 60 C, 3.6 V and the gold noise 0.586 pA/rtHz at mos_ss, res_bcs, 60 C, 3.0 V. The sign-off run's schematic items hold the rows of our own at 0 and 60 C and 3.0 and 3.6 V on every corner.
   * - 39
     - Rows that can't all be neighbours. The pair shares the tail with the PMOS row and first_a and first_b with the NMOS row, and the PMOS and NMOS rows share the bias, start-up and output nets. No stacking order makes all three pairs neighbours, so at least three nets cross a row where they have no pin, and a router that works one channel at a time leaves them open in LVS.
     - high
     - Every row cell keeps Metal3 lanes free across it and brings its nets to its top or bottom edge on Metal3. A net that spans rows is split into one subnet per channel, joined by feedthroughs on those lanes, and the pair's row sits at one end of the stack.
     - Partly. ``tests/test_router.py`` routes three rows that all share nets with a feedthrough across the middle row, whose pins appear on both edges of that row. ``tests/test_stack.py`` reads the five drawn rows of rf100k and routes them as the block's stack. Each row cell's tests hold its pins to its edges and count its free lanes. LVS of the whole block comes with the top cell ``tia``, not built yet.

Findings of the fault and offset review
---------------------------------------

A third turn of review planted the circuit faults of the plan in copies of rf100k's schematic,
ran the offset bench over 400 samples, and drew 12 random variants of rf100k (seed 20261220),
each with one sized quantity scaled by 1/4, 1/2, 2 or 4, on the schematic benches at the three
corners. Its findings are numbered on from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 3 36 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Cc at a quarter gave 36.5 to 49.2 deg with Pt-black at every corner while gold kept 78 deg or more, and no fault entry planted it.
     - medium
     - The fault ``miller-quarter`` draws Cc at a quarter of the optimiser's capacitance in ``mictra/sizes.py``, after the predicted figures are checked, and expects ``pm_pt`` to fail.
     - The sign-off run's faults check on both chips (33.7 deg on rf100k and 31.8 deg on rf47k at ss_rbcs).
   * - 27
     - The input pair at a quarter width gave 0.77 pA/rtHz at tt, but its offset's lower end was -3.55 mV, inside the 5 mV row, so an offset fault entry catches nothing.
     - medium
     - The faults ``pair-quarter-noise`` and ``pair-quarter-offset`` plant the same patch. The offset entry's miss is listed with its figures, and the design is not made worse to catch it.
     - The faults check. The noise row catches it on rf100k (0.704 pA/rtHz at ss_rbcs). The offset rows read -2.79 to 1.28 mV (rf100k) and -3.44 to 2.01 mV (rf47k), and both misses, and the noise entry on rf47k, stand in ``signoff/pending``.
   * - 28
     - Each fault copied the whole build folder (1.4 GB, most of it gm/ID tables) and a circuit fault that changes the sizing's source reran the optimiser, so five faults on two chips would not fit CI on two cores.
     - medium
     - The tables take a 20 mV VGS step, which halves each run and each table (145.6 MB). The sizing writes the optimiser's end point to ``build/<chip>/optimum.json``, and the drawn sizes come from it in a step of their own, so a circuit fault redraws in about 20 s.
     - ``make gmid-check`` holds the nine tables at the middle of a VGS step (worst -0.86 %, pch gm at ss and 0 C, against 1 %). A pytest test sizes rf100k afresh and finds the same output that ``make`` drew from the stored end point.
   * - 29
     - Four of the 12 random variants passed every binding row: start_sense L at a quarter and at twice, and the pair's W at twice and four times, where only the PSRR stretch row moved (45.9 and 40.1 dB).
     - medium
     - ``make draws`` builds the four variants and runs every bench on each. The start-up bench was blind to a kick that lets go early, because the loop still creeps up on sub-threshold currents. It now prints the start time, held by the row ``start_time`` of our own (at most 100 us), and the operating-point bench prints the kick's current, held by ``kick_off`` (at most 1 % of the unit branch).
     - ``make draws``, outside CI, and the ``draw:`` rows of ``signoff/pending``, which give each variant's figures and what we make of it.
   * - 30
     - The start-up fault's build ran ``make netlists``, which builds the default chip, so the 47 kOhm chip's fault run judged an unchanged netlist.
     - low
     - Each fault's build names the chip (``make netlists CHIP=$chip``).
     - The rf47k sign-off run in ``make test``. It showed that rf47k's loop starts without the start-up device, which is a listed miss.

Repairs after a second review of what had landed
------------------------------------------------

A review ran ``.ci/run`` on a clean clone with an empty HOME, which failed on the 47 kOhm chip,
sized spec files the project had never seen, and probed the project's own checks. The findings
that touch the design are below. The comparison's repairs (a failed run, a garbled sample log)
are tools and their tests, and only the one that hid a wrong prediction is listed.

.. list-table::
   :header-rows: 1
   :widths: 3 36 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Two builds of rf47k from one commit drew the second stage at 14.21 and 14.215 um. SLSQP's steps sum a Jacobian of several hundred constraints, which OpenBLAS splits among its threads, so the end point depended on the thread count (and on the CPU's kernels: Sandybridge and Prescott kernels gave two more end points).
     - high
     - The optimiser and the size step hold OpenBLAS to one thread, and ``make`` sets ``OPENBLAS_CORETYPE=Haswell``.
     - A pytest test sizes rf47k in two processes, one under ``OPENBLAS_NUM_THREADS=1``, and compares the bytes of ``optimum.json`` and ``tia.json``.
   * - 32
     - With the 14.21 um second stage the start-up bench stopped at ff_rbcs, 0 C, 3.0 V (timestep too small at vin_ref), both start-up rows had no value, and the rf47k sign-off run failed. The node belongs to the bench's reference copy, whose supply stood at its full value at t = 0 of a ``uic`` transient with every node at 0 V. The bench, not the circuit.
     - high
     - The reference copy has sources of its own, set to 0 before the transient.
     - A pytest test runs the bench on the 14.21 um netlist (kept as a case) at that point. ``make steps`` moves every sized quantity by one grid step each way on both chips: 0 runs without a value of 1152, against 2 of 576 on rf47k under the old bench.
   * - 33
     - A spec file with 82 kOhm and 5 pF got no netlist. The size step kept a row out of reach only where it missed at a 27 C corner, and the Pt-black noise met there (0.589 pA/rtHz) and missed at ss_rbcs, 60 C, 3.0 V (0.623), so the step stopped on a row it had just taken back.
     - medium
     - A row out of reach is judged at every point where the sizing holds it, the range and the cmim extremes included, and its best figure is its worst over them.
     - A pytest test sizes the case (``tests/cases/rf82k.toml``) with both noise rows out of reach (0.623 and 0.713 pA/rtHz at ss_rbcs, 60 C, 3.0 V).
   * - 34
     - ``make compare`` held the predicted phase margin, which carries the wiring allowances, to the loop bench on the bare schematic, so a prediction 20 deg too high passed (92.5 against 81.6 deg with Pt-black at tt on rf100k). It compared rf100k alone and held the noise at 3.6 V, while the worst vertex is at 3.0 V.
     - medium
     - The ac and loop benches run at tt with the allowances on the nets that ``make points`` uses. ``make test`` compares both chips, a failing pair passes only where ``signoff/pending`` lists it, and the noise is held at ss_rbcs, 60 C, 3.0 V.
     - ``make compare`` on both chips. rf100k's Pt-black margin is 71.7 deg on the bench against 79.8 predicted. rf47k's gold margin (88.9 against 103.7 deg) is a listed miss. A test plants a prediction 11 deg above the bench with the allowances and sees it fail.
   * - 35
     - ``mictra netlist`` wrote a width off the kit's 5 nm grid as given (``w=5.3475u`` from a random draw) and kept six significant digits. No planted case showed that the row ``kick_off`` can fail.
     - low
     - The netlist refuses a length or finger width off the grid and names the device, and writes every size exactly. The fault ``kick-stuck-on`` ties start_sense's gate to vss.
     - Netlist tests, and the sign-off run's faults check (47.3 % of the unit branch at ff_rwcs, 0 C, 3.6 V on both chips, against 1 %).

Review of the pair's well on its tail
-------------------------------------

The Pt-black PSRR of rf100k misses its stretch row, because the pair's n-well at vdd couples the
supply into vin (TIA notes, Supply rejection). The change that puts the pair's n-well, its ring
and its dummies on the tail was reviewed by one reviewer who had no part in it and saw only the
requirements and the plan. The reviewer built a model of the plan's circuit with the kit's
devices, choosing the sizes the plan does not give (the bias branch and the start-up devices),
ran both wells side by side, and found PSRR 87 dB against 46 dB at tt, 4 deg more Pt-black phase margin, headroom, start-up,
junctions, latch-up and drive all passing. The figures in this table are the reviewer's, from
that model.

.. list-table::
   :header-rows: 1
   :widths: 3 36 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Without the body effect the pair's gm falls by 5.7 % at the same sizes, and the input noise rises by 1.0 to 2.3 %, most with the gold load at the worst vertex (0.5835 against 0.5744 pA/rtHz at mos_ss, res_bcs, cap_wcs, 60 C, 3.0 V).
     - medium
     - Size the pair again with the well on the tail.
     - The study's attempt B resized both chips and held the gold noise of rf100k at 0.586 pA/rtHz at the worst of the 80 vertices. Not adopted in this release.
   * - 37
     - The well and its ring join the tail, a signal node, so substrate charge, light and leakage enter the pair's bias: 52 dB of rejection from the substrate to the output at 1 MHz with Pt-black, and a current of 1 uA drawn from the well costs 4 % of the pair's gm.
     - medium
     - A p-tap ring on vss round the n-tap ring, and a metal cover on vss over the well.
     - Not built. It belongs with the row cells and their rings, before the change is taken.
   * - 38
     - Magic's extraction of this kit gives no well junction, so the extracted netlist would not carry about 0.15 pF on the tail (0.9 deg of Pt-black margin at ff, rbcs, cbcs, 60 C, 3.0 V) nor the substrate path of finding 37.
     - low
     - The kit's junction on the tail in the benches, and a capacitance allowance for it in the sizing.
     - The study's attempt B carries the junction in the sizing's model. The benches do not yet. Not adopted in this release.

Our own runs of the change found two more cases. rf100k's bias loop starts without its start-up
device once the well sits on the tail (473 us at ss_rbcs, 0 C, 3.0 V), so the start-up fault is
caught by the start time alone. Our own 82 kOhm case no longer sizes: the drawn second stage
misses the second-pole guard by 0.65 %, and with the guard held 3 % higher in the optimiser the
search takes the bandwidth rows out of reach and draws a pair of 7236 um a side. We keep the well
at vdd in this release, and the PSRR stretch row stays listed with each attempt's figure.
