TIA output offset with the loop closed through Rf, one copy for each electrode load
.include $ROOT/benches/loads/electrode_pt.spice
.include $ROOT/benches/loads/electrode_au.spice

* references
vdd vdd 0 {vdd}
vref vref 0 1.65
vstim stim 0 1.65

* Pt-black copy
xpt vin_pt stim electrode_pt
xtia_pt vin_pt out_pt out_pt vref vdd 0 tia
cload_pt out_pt 0 2p

* gold copy
xau vin_au stim electrode_au
xtia_au vin_au out_au out_au vref vdd 0 tia
cload_au out_au 0 2p

.control
set num_threads=1
op
let vos_pt_mv = (v(out_pt) - v(vref)) * 1e3
let vos_au_mv = (v(out_au) - v(vref)) * 1e3
print vos_pt_mv vos_au_mv
.endc
.end
