* ---------------------------------------------------------------------------
* comparator_noise.sp    noise the comparator decides on, from .noise
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../../cells/deserfront.spice
.include ../fixture.spice
.include ../static_code.spice

* .noise runs on the sparse solver only, not on the sign-off's KLU
.option sparse

* dark, latch held in reset, so the preamplifier runs as a linear stage
IPH    PDK PDJ dc 0 ac 1

.control

* preamplifier gain from the receiver output
ac lin 1 100meg 100meg
let preamp_gain = mag(v(xdut.xcmp.prep) - v(xdut.xcmp.pren)) / mag(v(outp) - v(outn))
print preamp_gain

* output noise of the preamplifier over its band
noise v(xdut.xcmp.prep, xdut.xcmp.pren) IPH dec 20 1meg 20g
setplot noise2
let preamp_noise_mv = onoise_total * 1000
let output_noise_mv = onoise_total * 1000 / ac1.preamp_gain
print preamp_noise_mv output_noise_mv
.endc
.end
