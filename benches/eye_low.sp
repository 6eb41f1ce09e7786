* ---------------------------------------------------------------------------
* eye_low.sp    10 Gb/s PRBS7 eye in the low-gain mode at 0 dBm
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice
.include prbs7_iph_low.spice

.save v(outp) v(outn)

.control
* steps as in the high-gain eye deck
alterparam gain=0
reset
option klu
tran 1p 36.5n 0 5p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
