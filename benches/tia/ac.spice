TIA transimpedance and bandwidth, one copy for each electrode load
.include $ROOT/benches/loads/electrode_pt.spice
.include $ROOT/benches/loads/electrode_au.spice

* references
vdd vdd 0 {vdd}
vref vref 0 1.65
vstim stim 0 1.65

* Pt-black copy
iin_pt 0 vin_pt dc 0 ac 1
xpt vin_pt stim electrode_pt
xtia_pt vin_pt out_pt out_pt vref vdd 0 tia
cload_pt out_pt 0 2p

* gold copy
iin_au 0 vin_au dc 0 ac 1
xau vin_au stim electrode_au
xtia_au vin_au out_au out_au vref vdd 0 tia
cload_au out_au 0 2p

* copy for Rf, out left open
vin_rf vin_rf 0 1.65
irf vin_rf fb_rf dc 1u
xtia_rf vin_rf out_rf fb_rf vref vdd 0 tia

.control
set num_threads=1
op
let rf = (v(fb_rf) - v(vin_rf)) / 1u
print rf

ac dec 100 100 1g
meas ac zt_pt find vm(out_pt) at=10k
meas ac zt_au find vm(out_au) at=10k
let zt_error_pt_pct = 100 * abs(zt_pt / op1.rf - 1)
let zt_error_au_pct = 100 * abs(zt_au / op1.rf - 1)
print zt_error_pt_pct zt_error_au_pct

* -3 dB against the 10 kHz value
let edge_pt = zt_pt / sqrt(2)
let edge_au = zt_au / sqrt(2)
meas ac bw_pt when vm(out_pt)=$&edge_pt fall=1 from=10k
meas ac bw_au when vm(out_au)=$&edge_au fall=1 from=10k
let bw_pt_mhz = bw_pt / 1e6
let bw_au_mhz = bw_au / 1e6
print bw_pt_mhz bw_au_mhz
.endc
.end
