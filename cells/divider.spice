* ---------------------------------------------------------------------------
* divider.spice    overload-mode input divider on IN and EN
* ---------------------------------------------------------------------------

.subckt divider IN EN VBD VCC GND

* Four times the CB pair's area a side, collectors on VCC. With VBD at VBCB
* (GAIN low) they take four fifths of each input's current, so the CB
* stage's current and Zt fall to a fifth while the input's total gm, and so
* the input pole, stay. With VBD 0.48 V under VBCB (GAIN high) they are off
* with no reverse bias on their emitters, and their junctions cost 0.16 GHz
* at slow_hot.
XQDP1  VCC VBD IN GND  npn13G2 Nx=4
XQDP2  VCC VBD IN GND  npn13G2 Nx=4
XQDP3  VCC VBD IN GND  npn13G2 Nx=4
XQDP4  VCC VBD IN GND  npn13G2 Nx=4
XQDN1  VCC VBD EN GND  npn13G2 Nx=4
XQDN2  VCC VBD EN GND  npn13G2 Nx=4
XQDN3  VCC VBD EN GND  npn13G2 Nx=4
XQDN4  VCC VBD EN GND  npn13G2 Nx=4

* wire loads, estimated: 20 um of emitter bus beside the core's input at
* 0.2 fF/um
XCWIN  IN  GND  cparasitic c=4f
XCWEN  EN  GND  cparasitic c=4f
XCWBD  VBD GND  cparasitic c=10f

.ends divider
