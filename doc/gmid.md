# gm/ID tables

Every sizing step reads the hv MOS devices through tables of their operating point. `make tables`
runs one batch ngspice job per MOS corner of the kit (tt, ss, ff, sf, fs), each in its own run
folder and on one thread, and writes `build/gmid/<corner>.npz`. The tables are rebuilt from the
kit's models and never committed.

## Grid

| axis | values |
|---|---|
| L | 0.45 (nmos) or 0.4 (pmos), 0.5, 0.7, 1, 1.5, 2, 3, 5, 10 um |
| VSB | 0 to 1.5 V in 0.1 V steps |
| VDS | 0 to 3.3 V in 0.1 V steps |
| VGS | 0 to 3.3 V in 10 mV steps |

Every table is taken at W = 10 um, one finger and 27 C. The pmos is stored in magnitudes, so both
devices read alike. A run holds one instance per length and device, sweeps VGS inside VDS with a
nested `dc`, and steps VSB in the control block.

We began with VSB in 0.5 V steps. In weak and moderate inversion log ID moves by about a factor
of 2 for each 0.1 V of VSB and its slope bends, so at VSB = 0.25 V the lookup was 10 to 30 %
off a direct operating point. With 0.1 V steps and a four-point cubic along VSB the worst error
of the check below is 0.6 %.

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
and VGS. ID, the conductances, CGG and the noise densities are interpolated in log, the other
capacitances and the voltages as they are. A point off the grid is an error. A lookup by gm/ID
searches only the side of the gm/ID peak above the leakage floor, where the pmos reaches the same
gm/ID a second time. The charts of `make charts` (`build/gmid/nch_tt.png`, `pch_tt.png`) show
gm/ID against ID/W, fT and intrinsic gain for five lengths.

## Checks

`make gmid-check` holds the tt table to a direct operating point of the kit's model at three bias
points of each device, all off the grid in every axis (`tests/cases/gmid_op_points.toml`). This
run was made with `make gmid-check` on the tables of `make -j5 tables`.

| device | region | L (um) | VGS, VDS, VSB (V) | ID error | gm error | Cgg error |
|---|---|---|---|---|---|---|
| nch | weak | 1.25 | 0.545, 1.25, 0.25 | -0.61 % | -0.62 % | 0.05 % |
| nch | moderate | 7.5 | 0.845, 1.65, 0.75 | -0.10 % | -0.08 % | -0.01 % |
| nch | strong | 7.5 | 1.505, 2.45, 1.25 | 0.03 % | 0.02 % | 0.02 % |
| pch | weak | 7.5 | 0.785, 1.65, 0.75 | 0.23 % | 0.24 % | 0.00 % |
| pch | moderate | 1.25 | 0.815, 1.25, 0.25 | -0.14 % | -0.09 % | -0.05 % |
| pch | strong | 1.25 | 1.655, 2.05, 1.25 | -0.04 % | -0.02 % | -0.00 % |

The limits are 1 % for ID and gm and 2 % for Cgg. The largest error comes from the cubic in L
between 0.7 and 2 um, where the threshold still moves with length.

Two tests compare the noise densities and capacitances with other analyses at one point
(tt, L = 1 um, VGS 1.0 V, VDS 1.6 V, VSB 0.5 V). STH + SFL agrees with an ngspice `.noise` run
at 10 kHz within 0.1 % for both devices, and CGG, CGS, CGD and CGB agree with an AC analysis to
four digits.

## Cost

`make -j5 tables` takes 83 s on 8 cores and writes 169 MB per corner.

## Known weaknesses

- In float32, SFL is zero in deep weak inversion (ID below about 3 pA) and the pmos STH is
  subnormal there, so log lookups of the noise on the leakage floor fail. No design point sits
  there.
- The pmos GM and GMB are slightly negative on the leakage floor at high VSB (GIDL), so log
  lookups below the gm/ID peak fail there too.
- CDD reads 1 to 2 % below the AC drain admittance for the nmos.
- Lookups take one point at a time, about 0.1 ms each.
