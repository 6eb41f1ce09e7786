* ---------------------------------------------------------------------------
* settling.sp    output settling after a 16-code trial step
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../../cells/deserfront.spice
.include ../fixture.spice

IPH    PDK PDJ dc 0

* code 32, then 48 at 20 ns, as the first trial of a search, with the
* half cell on its final side; the bit drivers have 50 ps edges like the
* controller's bridges
VD5    D5 0 {vdd_logic}
VD4    D4 0 pwl(0 0 20n 0 20.05n {vdd_logic})
VD3    D3 0 0
VD2    D2 0 0
VD1    D1 0 0
VD0    D0 0 0
VDH    DH 0 {vdd_logic}
VGAIN  GAIN 0 {vdd_logic}
RSWAP  SWAP 0 1k
RSTRB  STROBE 0 1k
CCOMP  COMP 0 5f

.control
tran 10p 90n 0 20p
let vdiff = v(outp) - v(outn)
meas tran before find vdiff at=19n
meas tran at_strobe find vdiff at=35n
meas tran later find vdiff at=85n
let lsb = (later - before) / 16
let strobe_error_lsb = (at_strobe - later) / lsb
let step_mv = (later - before) * 1000
print step_mv strobe_error_lsb
.endc
.end
