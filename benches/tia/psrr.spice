TIA supply rejection at 10 kHz, one copy for each electrode load
.include $ROOT/benches/loads/electrode_pt.spice
.include $ROOT/benches/loads/electrode_au.spice

* references
vdd vdd 0 dc {vdd} ac 0
vref vref 0 1.65
vstim stim 0 dc 1.65 ac 1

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

* signal from the stimulus
ac lin 1 10k 10k

* ripple on vdd
alter @vstim[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 10k 10k

* PSRR = 20 log10(|v(out) per volt on stim| / |v(out) per volt on vdd|), the ripple referred to the stimulus
let psrr_pt_db = db(ac1.v(out_pt)) - db(ac2.v(out_pt))
let psrr_au_db = db(ac1.v(out_au)) - db(ac2.v(out_au))
print psrr_pt_db psrr_au_db
.endc
.end
