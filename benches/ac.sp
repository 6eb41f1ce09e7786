* ---------------------------------------------------------------------------
* ac.sp    transimpedance, bandwidth, peaking and thermal shelf
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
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
.endc
.end
