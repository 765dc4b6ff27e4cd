TIA start-up from a supply ramp with every node at 0, against a copy biased from its operating point
.include $ROOT/benches/loads/electrode_pt.spice

* references
vref vref 0 1.65
vstim stim 0 1.65

* copy at its operating point, on sources of its own
vdd_ref vdd_ref 0 {vdd}
vref_ref vref_ref 0 1.65
vstim_ref stim_ref 0 1.65
xref vin_ref stim_ref electrode_pt
xtia_ref vin_ref out_ref out_ref vref_ref vdd_ref 0 tia
cload_ref out_ref 0 2p

* copy on a 100 us supply ramp
vdd_ramp vdd_ramp 0 pwl(0 0 100u {vdd})
xramp vin_ramp stim electrode_pt
xtia_ramp vin_ramp out_ramp out_ramp vref vdd_ramp 0 tia
cload_ramp out_ramp 0 2p

.control
set num_threads=1
op
let idd_ref_ua = -i(vdd_ref) * 1e6
let out_ref_v = v(out_ref)

* uic without .ic starts every node at 0 V, and the copy at its operating point would then see
* its supply step from 0 at t = 0 and can stop the transient (timestep too small at vin_ref on
* rf47k at ff_rbcs, 0 C, 3.0 V). Its sources go to 0 first, so that it rests at 0 throughout.
alter vdd_ref dc = 0
alter vref_ref dc = 0
alter vstim_ref dc = 0
tran 0.2u 600u uic
meas tran idd_ramp_a avg i(vdd_ramp) from=550u to=600u
meas tran out_ramp_v avg v(out_ramp) from=550u to=600u
let idd_ramp_ua = -idd_ramp_a * 1e6
let current_error_pct = 100 * abs(idd_ramp_ua / op1.idd_ref_ua - 1)
let out_error_mv = 1000 * abs(out_ramp_v - op1.out_ref_v)

* started: within 5 % of the operating current and 20 mV of the operating output
let started = (current_error_pct lt 5) and (out_error_mv lt 20)
print op1.idd_ref_ua idd_ramp_ua op1.out_ref_v out_ramp_v started

* time from the start of the ramp until the supply current first reaches 95 % of its operating
* value. It is taken from vectors, not meas, so that a loop that never starts prints the whole
* 600 us window instead of a failed measure.
let running = (-i(vdd_ramp) * 1e6) ge (0.95 * op1.idd_ref_ua)
let start_us = 1e6 * minimum(time + (1 - running) * 600u)
print start_us
.endc
.end
