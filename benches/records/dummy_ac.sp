* ---------------------------------------------------------------------------
* dummy_ac.sp    supply ripple seen through the two input networks
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../../cells/deserfront.spice
.include ../fixture.spice
.include ../static_code.spice

* The photodiode hangs from VCC on one side and the on-chip dummy on the
* other, so a ripple on VCC reaches both emitters alike and leaves the
* output as common mode. The differential part over the common part is
* the mismatch of the two input networks.
IPH    PDK PDJ dc 0

.control
alter @VCC[acmag] = 1
ac dec 40 1meg 50g
let differential = vdb(outp, outn)
let common = db((v(outp) + v(outn)) / 2)
let rejection = common - differential
meas ac diff_1g find differential at=1e9
meas ac diff_10g find differential at=10e9
meas ac rejection_1g find rejection at=1e9
meas ac rejection_10g find rejection at=10e9
print diff_1g diff_10g rejection_1g rejection_10g
.endc
.end
