* ---------------------------------------------------------------------------
* ac.sp    transimpedance, bandwidth and peaking in both modes
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include ../cells/divider.spice
.include ../cells/followers.spice
.include ../cells/cml_driver.spice
.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include fixture.spice
.include static_code.spice

* unit photocurrent, dark operating point
IPH    PDK PDJ dc 0 ac 1

.control
ac dec 40 1meg 50g
let zt = vdb(outp, outn)
wrdata zt.txt zt
meas ac zt_1m find zt at=1e6
meas ac zt_dbohm find zt at=100e6
let zt_3db = zt_dbohm - 3
meas ac bw when zt=zt_3db fall=last
meas ac zt_max max zt from=100e6 to=50e9
let bw_ghz = bw / 1e9
let peaking_db = zt_max - zt_dbohm
let thermal_shelf_db = zt_1m - zt_dbohm
print bw_ghz peaking_db thermal_shelf_db

* low-gain mode
set zt_high = "$&zt_dbohm"
alterparam gain=0
reset
ac dec 40 1meg 50g
let zt_low = vdb(outp, outn)
wrdata zt_low.txt zt_low
meas ac zt_low_dbohm find zt_low at=100e6
let zt_low_3db = zt_low_dbohm - 3
meas ac bw_low when zt_low=zt_low_3db fall=last
meas ac zt_low_max max zt_low from=100e6 to=50e9
let bw_low_ghz = bw_low / 1e9
let peaking_low_db = zt_low_max - zt_low_dbohm
let gain_step_db = $zt_high - zt_low_dbohm
print bw_low_ghz peaking_low_db gain_step_db
.endc
.end
