* ---------------------------------------------------------------------------
* power.sp    supply power at the mean photocurrent
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

IPH    PDK PDJ dc 50u

.control
tran 10p 20n 0 50p
let supply = -(i(vcc) * v(vccs) + i(vddl) * v(vddls))
meas tran supply_w avg supply from=10n to=20n
meas tran vcc_ma avg i(vcc) from=10n to=20n
meas tran vddl_ma avg i(vddl) from=10n to=20n
let power_mw = supply_w * 1000
let vcc_current_ma = -vcc_ma * 1000
let vddl_current_ma = -vddl_ma * 1000
print power_mw vcc_current_ma vddl_current_ma

* low-gain mode at the 0 dBm mean
alterparam gain=0
reset
alter IPH dc=400u
tran 10p 20n 0 50p
let supply = -(i(vcc) * v(vccs) + i(vddl) * v(vddls))
meas tran supply_low_w avg supply from=10n to=20n
let power_low_mw = supply_low_w * 1000
print power_low_mw
.endc
.end
