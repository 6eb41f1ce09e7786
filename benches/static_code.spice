* ---------------------------------------------------------------------------
* static_code.spice    trim code 32 and idle comparator controls
* ---------------------------------------------------------------------------

* bits through 1 kohm, as from an idle controller output
RD5    D5 VDDL 1k noisy=0
RD4    D4 0 1k noisy=0
RD3    D3 0 1k noisy=0
RD2    D2 0 1k noisy=0
RD1    D1 0 1k noisy=0
RD0    D0 0 1k noisy=0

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
