* ---------------------------------------------------------------------------
* supply.sp    differential ripple from VCC and from the cathode bias
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

IPH    PDK PDJ dc 0

.control
* ripple on VCC, cathode bias quiet
alter @VCC[acmag] = 1
ac dec 40 1meg 50g
let psr_vcc = vdb(outp, outn)
wrdata psr_vcc.txt psr_vcc
meas ac psr_vcc_db max psr_vcc from=1e6 to=10e9
meas ac psr_vcc_10g find psr_vcc at=10e9
print psr_vcc_db psr_vcc_10g

* ripple on the cathode bias, VCC quiet
alter @VCC[acmag] = 0
alter @VPDS[acmag] = 1
ac dec 40 1meg 50g
let psr_vpd = vdb(outp, outn)
wrdata psr_vpd.txt psr_vpd
meas ac psr_vpd_db max psr_vpd from=1e6 to=100e6
meas ac psr_vpd_1g find psr_vpd at=1e9
meas ac psr_vpd_max_db max psr_vpd from=100e6 to=10e9
print psr_vpd_db psr_vpd_1g psr_vpd_max_db
.endc
.end
