* ---------------------------------------------------------------------------
* static_code.spice    static trim code and idle comparator controls
* ---------------------------------------------------------------------------

* bits through 1 kohm, as from an idle controller output, at the code of
* the parameters b5 to b0
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
VD5S   D5S 0 {b5*vdd_logic}
RD5    D5S D5 1k noisy=0
VD4S   D4S 0 {b4*vdd_logic}
RD4    D4S D4 1k noisy=0
VD3S   D3S 0 {b3*vdd_logic}
RD3    D3S D3 1k noisy=0
VD2S   D2S 0 {b2*vdd_logic}
RD2    D2S D2 1k noisy=0
VD1S   D1S 0 {b1*vdd_logic}
RD1    D1S D1 1k noisy=0
VD0S   D0S 0 {b0*vdd_logic}
RD0    D0S D0 1k noisy=0

* half cell on its final side
RDH    DH VDDL 1k noisy=0

* mode from the parameter gain, high unless a deck changes it
.param gain=1
VGAINS GAINS 0 {gain*vdd_logic}
RGAIN  GAINS GAIN 1k noisy=0

* idle comparator controls
RSWAP  SWAP 0 1k noisy=0
RSTRB  STROBE 0 1k noisy=0

* controller input pin on the comparator output
CCOMP  COMP 0 5f
