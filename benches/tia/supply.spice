TIA supply current, one copy for each electrode load
.include $ROOT/benches/loads/electrode_pt.spice
.include $ROOT/benches/loads/electrode_au.spice

* references
vref vref 0 1.65
vstim stim 0 1.65

* Pt-black copy
vdd_pt vdd_pt 0 {vdd}
xpt vin_pt stim electrode_pt
xtia_pt vin_pt out_pt out_pt vref vdd_pt 0 tia
cload_pt out_pt 0 2p

* gold copy
vdd_au vdd_au 0 {vdd}
xau vin_au stim electrode_au
xtia_au vin_au out_au out_au vref vdd_au 0 tia
cload_au out_au 0 2p

.control
set num_threads=1
op
let idd_pt_ua = -i(vdd_pt) * 1e6
let idd_au_ua = -i(vdd_au) * 1e6
print idd_pt_ua idd_au_ua
.endc
.end
