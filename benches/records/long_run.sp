* ---------------------------------------------------------------------------
* long_run.sp    output drift over long runs of identical bits
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../../cells/deserfront.spice
.include ../fixture.spice
.include ../static_code.spice

* the 50 uA mean of a balanced pattern, then 2000 ones and 2000 zeros,
* with the eye bench's 25 ps edges
IPH    PDK PDJ pwl(0 50u 20n 50u 20.025n 100u 220n 100u 220.025n 0 420n 0)

.save v(outp) v(outn)

.control
tran 20p 420n 0 50p
let vdiff = v(outp) - v(outn)
meas tran mean_level find vdiff at=19.9n
meas tran ones_1ns   find vdiff at=21n
meas tran ones_200ns find vdiff at=219.9n
meas tran zeros_1ns  find vdiff at=221n
meas tran zeros_200ns find vdiff at=419.9n
let ones_drift_mv = (ones_200ns - ones_1ns) * 1000
let zeros_drift_mv = (zeros_200ns - zeros_1ns) * 1000
let swing_mv = (ones_1ns - zeros_1ns) * 1000

* thermal time constant of the drift after the step to ones, taken as one
* exponential from the 1 ns value: 63 % of the rest is reached tau + 1 ns
* after the step
let level_63 = ones_1ns + 0.632 * (ones_200ns - ones_1ns)
meas tran t_63 when vdiff=level_63 cross=1 from=21n to=219n
let thermal_tau_ns = (t_63 - 21.025n) * 1e9
print ones_drift_mv zeros_drift_mv swing_mv thermal_tau_ns
.endc
.end
