* ---------------------------------------------------------------------------
* noise.sp    output noise and transimpedance for the input noise
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

* .noise runs on the sparse solver only, not on the sign-off's KLU
.option sparse

IPH    PDK PDJ dc 0 ac 1

.control
ac lin 1 100meg 100meg
let zt = mag(v(outp) - v(outn))
wrdata zt.txt zt
noise v(outp, outn) IPH dec 40 1meg 10g
setplot previous
wrdata onoise.txt onoise_spectrum

* low-gain mode
alterparam gain=0
reset
ac lin 1 100meg 100meg
let zt = mag(v(outp) - v(outn))
wrdata zt_low.txt zt
noise v(outp, outn) IPH dec 40 1meg 10g
setplot previous
wrdata onoise_low.txt onoise_spectrum
.endc
.end
