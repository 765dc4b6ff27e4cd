# gm/ID tables

Every sizing step reads the hv MOS devices through tables of their operating point. `make tables`
runs one batch ngspice job per MOS corner of the kit (tt, ss, ff, sf, fs), each in its own run
folder and on one thread, and writes `build/gmid/<corner>.npz`. The tables are rebuilt from the
kit's models and never committed.

## Grid

| axis | values |
|---|---|
| L | 0.45 (nmos) or 0.4 and 0.45 (pmos), then 0.5, 0.55, 0.6, 0.65, 0.7, 0.85, 1, 1.25, 1.5, 2, 3, 5, 10, 20 um |
| VSB | 0 to 1.5 V in 0.1 V steps |
| VDS | 0 to 3.3 V in 0.1 V steps |
| VGS | 0 to 3.3 V in 20 mV steps |

Every table is taken at W = 10 um, one finger and 27 C. The pmos is stored in magnitudes, so both
devices read alike. A run holds one instance per length and device, sweeps VGS inside VDS with a
nested `dc`, and steps VSB in the control block.

The first grid had VSB in 0.5 V steps and nine lengths. In weak and moderate inversion log ID
moves by about a factor of 2 for each 0.1 V of VSB and its slope bends, so at VSB = 0.25 V the
lookup was 10 to 30 % off a direct operating point. Below 1 um the threshold of the nmos rises
and falls with L and log ID bends against log L near 0.65 um, which put lookups between 0.5 and
1 um up to 3.4 % off. Both axes were made denser, and lookups use a cubic along them. The
lengths reach 20 um for the mirror, whose input-referred flicker noise falls only as 1/L.

## Contents

Each `.npz` holds, for `nch` (sg13_hv_nmos) and `pch` (sg13_hv_pmos), float32 arrays indexed
[L, VSB, VDS, VGS] under the gm/ID starter kit's names, with the device as a prefix
(`nch.ID`). The axes, W, temperature and model name are stored beside them.

| key | quantity | PSP103 operating-point variables |
|---|---|---|
| ID | drain current | `ide` |
| GM, GDS, GMB | small-signal conductances | `gm`, `gds`, `gmb` |
| CGG | gate capacitance | `cgg + cgsol + cgdol + lp_cgbov` |
| CGS, CGD, CGB | gate to source, drain, bulk | `cgs + cgsol`, `cgd + cgdol`, `cgb + lp_cgbov` |
| CDD | drain capacitance | `cdd + cgdol + cjd` |
| VT, VDSAT | threshold and saturation voltage | `vth`, `vdss` |
| STH | thermal drain-current noise, A^2/Hz | `sid` |
| SFL | flicker drain-current noise at 10 kHz, A^2/Hz | `sfl / 1e4^lp_ef` |

The model's own capacitances are intrinsic, so the overlap, gate-bulk overlap and drain
junction terms are added. `sfl` is the density at 1 Hz, and its exponent `lp_ef` is 1 for the
nmos and 1.152 for the pmos. ID is the drain terminal current, of which gm, gds and gmb are the
derivatives, so gm/ID falls to zero on the leakage floor.

## Lookups

`mictra.lookup` interpolates with a four-point cubic along log L and VSB and linearly along VDS
and VGS. The cubic in L takes its nodes from one side of 1 um only, because nodes below it pull
the short-channel bend into the long-channel cells. ID, the conductances, CGG and the noise
densities are interpolated in log, the other capacitances and the voltages as they are. A point off the grid is an error. A lookup by gm/ID
searches only the side of the gm/ID peak above the leakage floor, where the pmos reaches the same
gm/ID a second time. The charts of `make charts` (`build/gmid/nch_tt.png`, `pch_tt.png`) show
gm/ID against ID/W, fT and intrinsic gain for five lengths.

## Checks

`make gmid-check` holds the tt, ss and ff tables to a direct operating point of the kit's model
at thirteen bias points of both devices in all three regions, every one off the grid in every
axis (`tests/cases/gmid_op_points.toml`). At tt it first holds each point's gm/ID to the band of
its region label (weak 24 /V or more, moderate 10 to 16, strong 4 or less). All thirteen lie
inside, the nearest to an edge being the pch strong point at L 1.125 um (3.75 /V) and the pch
moderate point at L 1.125 um (15.40 /V). The limits are 1 % for ID and gm and 2 % for
Cgg. The worst errors at 27 C of the run `make gmid-check` on the tables that `make -j8`
built:

| corner | worst error | where |
|---|---|---|
| tt | -0.49 % | pch GM, L 0.475 um, VGS 1.07 V, VDS 2.05 V, VSB 1.45 V |
| ss | -0.61 % | pch GM, L 1.125 um, VGS 0.81 V, VDS 1.25 V, VSB 0.25 V |
| ff | -0.61 % | nch GM, L 0.475 um, VGS 0.55 V, VDS 0.55 V, VSB 0.05 V |

The tables at 0 and 60 C do no worse than -0.86 % (pch GM at ss and 0 C). The points sit at
the middle of a VGS step, where the interpolation is furthest from the grid.

Two tests compare the noise densities and capacitances with other analyses at one point
(tt, L = 1 um, VGS 1.0 V, VDS 1.6 V, VSB 0.5 V). STH + SFL agrees with an ngspice `.noise` run
at 10 kHz within 0.1 % for both devices, and CGG, CGS, CGD and CGB agree with an AC analysis to
four digits. gm is also held to a deck of its own, a central difference of ID over VGS plus and
minus 5 mV at 0.905 V (`tests/test_gmid_gm.py`), within 2 %. The table reads +0.63 % for the nch
at L 1 um and -0.13 % for the pch at L 2 um, and most of the nch figure is the difference's own
curvature error, which falls to +0.11 % with a 1 mV step.

## Cost

We moved VGS from 10 to 20 mV steps to halve each table run and what each fault of the sign-off
run copies. `make -j5 tables` took 2 min 36 s on 8 cores on the 10 mV grid. On the 20 mV grid a table takes
145.6 MB. Built alone, the tt table at 27 C takes 1 min 45 s, and `make -j8` built the nine
tables that the sizing reads in about 5 minutes on 8 cores shared with other work. The check
takes about 5 s a table.

## Known weaknesses

- In float32, SFL is zero in deep weak inversion (ID below about 3 pA) and the pmos STH is
  subnormal there, so log lookups of the noise on the leakage floor fail. No design point sits
  there.
- The pmos GM and GMB are slightly negative on the leakage floor at high VSB (GIDL), so log
  lookups below the gm/ID peak fail there too.
- CDD reads 1 to 2 % below the AC drain admittance for the nmos.
- Lookups take one point at a time, about 0.1 ms each.
