* ---------------------------------------------------------------------------
* deserfront.spice    receiver front end top level
* ---------------------------------------------------------------------------

.subckt deserfront IN VPD OUTP OUTN IREF D5 D4 D3 D2 D1 D0 DH SWAP STROBE COMP
+ GAIN VCC VDDL GND

* signal path
XCORE  IN EN AP AN VBCB VBN VPD VCC GND  tia_core
XDIV   IN EN VBD VBDP VBDN VCC GND  divider
XEF    AP AN FP FN VBN VCC GND  followers
XOUT   FP FN OUTP OUTN VBT VCC GND  cml_driver

* bias
XBIAS  IREF VBN VBT VBCB VBD IBDAC IBCMP GAIN VCC GND  bias

* offset trim
XDAC   IN EN VBDP VBDN D5 D4 D3 D2 D1 D0 DH IBDAC GAIN VCC VDDL GND  trim_dac
XCMP   OUTP OUTN SWAP STROBE COMP IBCMP VCC VDDL GND  comparator

* wire loads between blocks, estimated
XCWAP  AP   GND  cparasitic c=15f
XCWAN  AN   GND  cparasitic c=15f
XCWFP  FP   GND  cparasitic c=15f
XCWFN  FN   GND  cparasitic c=15f
XCWIN  IN   GND  cparasitic c=10f
XCWEN  EN   GND  cparasitic c=10f
XCWOP  OUTP GND  cparasitic c=30f
XCWON  OUTN GND  cparasitic c=30f

.ends deserfront
