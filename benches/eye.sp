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
* 5 ps steps put the crossings within 0.001 UI of a 2 ps run; at 10 ps the
* linear interpolation between points widens their spread by 0.02 UI
option klu
tran 1p 36.5n 0 5p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
