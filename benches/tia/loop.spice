TIA loop gain by Tian's method, probe between out and fb, one copy for each electrode load
.include $ROOT/benches/loads/electrode_pt.spice
.include $ROOT/benches/loads/electrode_au.spice

* references
vdd vdd 0 {vdd}
vref vref 0 1.65
vstim stim 0 1.65

* Pt-black copy
xpt vin_pt stim electrode_pt
xtia_pt vin_pt out_pt fb_pt vref vdd 0 tia
cload_pt out_pt 0 2p
vinj_pt fb_pt out_pt dc 0 ac 1
iinj_pt 0 fb_pt dc 0 ac 0

* gold copy
xau vin_au stim electrode_au
xtia_au vin_au out_au fb_au vref vdd 0 tia
cload_au out_au 0 2p
vinj_au fb_au out_au dc 0 ac 1
iinj_au 0 fb_au dc 0 ac 0

.control
set num_threads=1

* voltage injection
ac dec 100 1k 1g

* current injection
alter @vinj_pt[acmag] = 0
alter @vinj_au[acmag] = 0
alter @iinj_pt[acmag] = 1
alter @iinj_au[acmag] = 1
ac dec 100 1k 1g

* T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2)), v = v(fb), i = i(vinj), run 1 voltage and run 2 current injection
let t_pt = -1 / (1 - 1 / (2 * (ac1.i(vinj_pt) * ac2.v(fb_pt) - ac1.v(fb_pt) * ac2.i(vinj_pt)) + ac1.v(fb_pt) + ac2.i(vinj_pt)))
let t_au = -1 / (1 - 1 / (2 * (ac1.i(vinj_au) * ac2.v(fb_au) - ac1.v(fb_au) * ac2.i(vinj_au)) + ac1.v(fb_au) + ac2.i(vinj_au)))
let gain_pt = mag(t_pt)
let gain_au = mag(t_au)
let phase_pt = 180 / pi * cph(t_pt)
let phase_au = 180 / pi * cph(t_au)

* unity gain and phase margin
meas ac ugf_pt when gain_pt=1 fall=1
meas ac ugf_au when gain_au=1 fall=1
meas ac phase_ugf_pt find phase_pt at=$&ugf_pt
meas ac phase_ugf_au find phase_au at=$&ugf_au
let pm_pt_deg = 180 + phase_ugf_pt
let pm_au_deg = 180 + phase_ugf_au
let ugf_pt_mhz = ugf_pt / 1e6
let ugf_au_mhz = ugf_au / 1e6
print pm_pt_deg pm_au_deg ugf_pt_mhz ugf_au_mhz
.endc
.end
