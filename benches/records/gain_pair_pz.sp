* ---------------------------------------------------------------------------
* gain_pair_pz.sp    collector pole and gain pair zero against rsil
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../../cells/deserfront.spice
.include ../fixture.spice
.include ../static_code.spice

IPH    PDK PDJ dc 0 ac 1

* The CB collector pole is read from the first stage alone, the zero and
* its companion pole from the gain pair's own response, whose asymptotes
* are the DC gain, the gain at the zero and D times it
.control
ac dec 100 10meg 100g
let first = db(v(xdut.xcore.cp) - v(xdut.xcore.cn))
let pair = db(v(xdut.ap) - v(xdut.an)) - first
meas ac first_lf find first at=100e6
let first_3db = first_lf - 3
meas ac cb_pole when first=first_3db fall=1
meas ac pair_lf find pair at=100e6
let pair_3db = pair_lf + 3
meas ac pair_zero when pair=pair_3db rise=1
meas ac pair_max max pair
let cb_pole_ghz = cb_pole / 1e9
let pair_zero_ghz = pair_zero / 1e9
let pair_boost_db = pair_max - pair_lf
let zero_over_pole = pair_zero / cb_pole
print cb_pole_ghz pair_zero_ghz pair_boost_db zero_over_pole
.endc
.end
