* ---------------------------------------------------------------------------
* eye.sp    10 Gb/s PRBS7 eye at 100 uA peak to peak
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice
.include prbs7_iph.spice

.save v(outp) v(outn)

.control
tran 1p 36.5n 0 2p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
