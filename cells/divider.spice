* ---------------------------------------------------------------------------
* divider.spice    overload-mode input divider on IN and EN
* ---------------------------------------------------------------------------

.subckt divider IN EN VBD BASEP BASEN VCC VSS

* Four times the CB pair's area a side, collectors on VCC. With VBD at VBCB
* (GAIN low) they take four fifths of each input's current, so the CB
* stage's current and Zt fall to a fifth while the input's total gm, and so
* the input pole, stay. With VBD 0.34 V to 0.53 V under VBCB (GAIN high)
* they are off, with no reverse bias on their emitters, and their junctions
* cost about 0.2 GHz at slow_hot.
XQDP1  VCC BASEP IN VSS  npn13G2 Nx=4
XQDP2  VCC BASEP IN VSS  npn13G2 Nx=4
XQDP3  VCC BASEP IN VSS  npn13G2 Nx=4
XQDP4  VCC BASEP IN VSS  npn13G2 Nx=4
XQDN1  VCC BASEN EN VSS  npn13G2 Nx=4
XQDN2  VCC BASEN EN VSS  npn13G2 Nx=4
XQDN3  VCC BASEN EN VSS  npn13G2 Nx=4
XQDN4  VCC BASEN EN VSS  npn13G2 Nx=4

* low-gain trim
* With GAIN low the trim DAC sinks its current at the bases through these
* resistors. A millivolt between a side's divider and CB bases moves its CB
* collector current by about 9 uA, so 150 ohm makes a code about 6 mV at
* the output, and the range covers the spread that the divider's own area
* draws give the split. The capacitors shunt the resistors' noise above
* 0.5 GHz.
XRBP   VBD BASEP VSS  rsil w=2u l=41u b=0
XRBN   VBD BASEN VSS  rsil w=2u l=41u b=0
XCBP   BASEP VSS  cap_cmim w=36.5u l=36.5u
XCBN   BASEN VSS  cap_cmim w=36.5u l=36.5u

* wire loads, estimated: 20 um of emitter bus beside the core's input at
* 0.2 fF/um
XCWIN  IN  VSS  cparasitic c=4f
XCWEN  EN  VSS  cparasitic c=4f
XCWBD  VBD VSS  cparasitic c=10f
XCWBP  BASEP VSS  cparasitic c=5f
XCWBN  BASEN VSS  cparasitic c=5f

.ends divider
