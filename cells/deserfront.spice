* ---------------------------------------------------------------------------
* deserfront.spice    receiver front end top level
* ---------------------------------------------------------------------------

.subckt deserfront IN VPD OUTP OUTN IREF D5 D4 D3 D2 D1 D0 DH SWAP STROBE COMP
+ GAIN VCC VDDL VSS

* signal path
XCORE  IN EN AP AN VBCB VBN VPD VCC VSS  tia_core
XDIV   IN EN VBD VBDP VBDN VCC VSS  divider
XEF    AP AN FP FN VBN VCC VSS  followers
XOUT   FP FN OUTP OUTN VBT VCC VSS  cml_driver

* bias
XBIAS  IREF VBN VBT VBCB VBD IBDAC IBCMP GAIN VCC VPD VSS  bias

* offset trim
XDAC   IN EN VBDP VBDN D5 D4 D3 D2 D1 D0 DH IBDAC GAIN VCC VPD VDDL VSS  trim_dac
XCMP   OUTP OUTN SWAP STROBE COMP IBCMP VCC VDDL VSS  comparator

* wire loads between blocks, estimated
XCWAP  AP   VSS  cparasitic c=15f
XCWAN  AN   VSS  cparasitic c=15f
XCWFP  FP   VSS  cparasitic c=15f
XCWFN  FN   VSS  cparasitic c=15f
XCWIN  IN   VSS  cparasitic c=10f
XCWEN  EN   VSS  cparasitic c=10f
XCWOP  OUTP VSS  cparasitic c=30f
XCWON  OUTN VSS  cparasitic c=30f

.ends deserfront
