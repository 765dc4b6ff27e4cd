TIA drive with 40 mV peak at 1 MHz into the gold load, fundamental of the transient against the AC result
.include $ROOT/benches/loads/electrode_au.spice

* references
vdd vdd 0 {vdd}
vref vref 0 1.65

* gold copy driven from the stimulus
vstim stim 0 dc 1.65 ac 40m sin(1.65 40m 1meg)
xau vin stim electrode_au
xtia vin out out vref vdd 0 tia
cload out 0 2p

.control
set num_threads=1
ac lin 1 1meg 1meg
let ac_peak_mv = 1000 * mag(v(out))

* 20 periods, the fundamental taken over the last 10 by projection on sine and cosine
tran 2n 20u 10u 2n
let sine = v(out) * sin(2 * pi * 1meg * time)
let cosine = v(out) * cos(2 * pi * 1meg * time)
meas tran sine_area integ sine from=10u to=20u
meas tran cosine_area integ cosine from=10u to=20u
let fundamental_mv = 1000 * 2 / 10u * sqrt(sine_area^2 + cosine_area^2)
let fundamental_error_au_pct = 100 * abs(fundamental_mv / ac1.ac_peak_mv - 1)
print ac1.ac_peak_mv fundamental_mv fundamental_error_au_pct
.endc
.end
