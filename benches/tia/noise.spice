TIA input current noise at 10 kHz, one copy for each electrode load
.include $ROOT/benches/loads/electrode_pt.spice
.include $ROOT/benches/loads/electrode_au.spice

* references
vdd vdd 0 {vdd}
vref vref 0 1.65
vstim stim 0 1.65

* Pt-black copy, electrode noiseless
iin_pt 0 vin_pt dc 0 ac 1
xpt vin_pt stim electrode_pt noisy=0
xtia_pt vin_pt out_pt out_pt vref vdd 0 tia
cload_pt out_pt 0 2p

* gold copy, electrode noiseless
iin_au 0 vin_au dc 0 ac 1
xau vin_au stim electrode_au noisy=0
xtia_au vin_au out_au out_au vref vdd 0 tia
cload_au out_au 0 2p

.control
set num_threads=1

* transimpedance at 10 kHz
ac lin 1 10k 10k
let zt_pt = vm(out_pt)
let zt_au = vm(out_au)

* output noise, referred to the input by Zt
noise v(out_pt) iin_pt lin 1 10k 10k
let in_pt_pa = onoise_spectrum / ac1.zt_pt * 1e12
print in_pt_pa
noise v(out_au) iin_au lin 1 10k 10k
let in_au_pa = onoise_spectrum / ac1.zt_au * 1e12
print in_au_pa
.endc
.end
