* ---------------------------------------------------------------------------
* fixture.spice    photodiode, reference, supplies and load around the macro
* ---------------------------------------------------------------------------

* supplies through their package and grid resistance
VCC    VCCS 0 {vdd}
RVCC   VCCS VCC 0.1 noisy=0
VDDL   VDDLS 0 {vdd_logic}
RVDDL  VDDLS VDDL 0.5 noisy=0

* the macro's ground against the board's, where the supply bench puts its
* ground ripple
VSSS   VSSB 0 0
RVSS   VSSB VSS 0.1 noisy=0

* photodiode: 0.4 A/W, 150 fF junction, 50 ohm series; each bench adds
* its photocurrent IPH from the cathode PDK into PDJ. The model is
* noiseless, and so are the tester's reference and the receiver's load,
* so that .noise sees the macro alone
CPD    PDJ PDK 150f
RPD    PDJ IN 50 noisy=0

* junction, which clamps a lit anode near the cathode plus 0.5 V once the
* input stage is off; its 1 pA of reverse current adds no noise that counts
DPD    PDJ PDK photodiode
.model photodiode d(is=1e-12 n=1 cjo=0)

* cathode bias, a board supply of its own at the analog supply's value,
* through 1 ohm of board impedance; the board ties VPD to the cathode, and
* the supply bench puts its ripple here
VPDS   VPDB 0 {vdd}
RVPD   VPDB PDK 1 noisy=0

* tester reference, 100 uA with 1 Mohm and 2 pF of source impedance
IREFS  0 IREF 100u
RREFS  IREF 0 1meg noisy=0
CREFS  IREF 0 2p

* 100 ohm differential receiver with its pad capacitance
RLOAD  OUTP OUTN 100 noisy=0
CLP    OUTP 0 50f
CLN    OUTN 0 50f

* the macro
XDUT   IN PDK OUTP OUTN IREF D5 D4 D3 D2 D1 D0 DH SWAP STROBE COMP GAIN VCC VDDL VSS  deserfront
