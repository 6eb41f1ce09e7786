* ---------------------------------------------------------------------------
* bias.spice    reference mirror, bias lines and common-base base voltage
* ---------------------------------------------------------------------------

.subckt bias IREF VBN VBT VBCB IBDAC IBCMP VCC GND

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------

* IREF enters a diode with the same 0.2 V of rppd degeneration as every
* VBN sink, so each sink's current is IREF times its width ratio
XMREF  IREF IREF SREF GND  sg13_lv_nmos w=2.67u l=0.5u ng=1 as=0.91p ad=0.91p ps=6.02u pd=6.02u
XRREF  SREF GND GND  rppd w=1u l=7.6u b=0
* 5 kohm and 0.6 pF filter the reference's noise above 50 MHz
XRFN   IREF VBN GND  rppd w=1u l=19u b=0
XCBN   VBN GND  cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* pMOS line
* ---------------------------------------------------------------------------

* a 100 uA copy into a pMOS diode; 6 kohm of rppd takes 0.6 V so that the
* lv drain stays under 1.2 V at every corner
XMN1   DN1 VBN SN1 GND  sg13_lv_nmos w=2.67u l=0.5u ng=1 as=0.91p ad=0.91p ps=6.02u pd=6.02u
XRN1   SN1 GND GND  rppd w=1u l=7.6u b=0
XRSK   VBP DN1 GND  rppd w=1u l=23u b=0
XMPD   VBP VBP VCC VCC  sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=40.7u pd=40.7u
XCBP   VCC VBP  cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* CML tail line
* ---------------------------------------------------------------------------

* 100 uA into a diode 1/60 of a CML tail, undegenerated like the tails
XMPT   VBT VBP VCC VCC  sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=40.7u pd=40.7u
XMTD   VBT VBT GND GND  sg13_lv_nmos w=7.3u l=0.5u ng=1 as=2.48p ad=2.48p ps=15.28u pd=15.28u
XCBT   VBT GND  cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Currents for the trim DAC and comparator
* ---------------------------------------------------------------------------

* 10 uA and 20 uA sources, a tenth and a fifth of the pMOS diode
XMPDAC IBDAC VBP VCC VCC  sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCMP IBCMP VBP VCC VCC  sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------------------
* Common-base base voltage
* ---------------------------------------------------------------------------

* VBCB = VCC - 0.5 mA x 1 kohm of rsil, 1.1 times the CB load drop, so it
* follows rsil like the load and the CB collector-base junction stays near
* zero; the sink is hv because VBCB sits near 2 V
XMPH   VBNH VBP VCC VCC  sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMHD   VBNH VBNH GND GND  sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMHX   VBCB VBNH GND GND  sg13_hv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=207u pd=207u
XRX    VCC VBCB GND  rsil w=1u l=141u b=0
* 4 pF puts the base network's pole near 36 MHz; both CB bases share the
* node, so its noise reaches the output only as common mode. It returns to
* GND, because a base that follows VCC ripple drives the two unequal input
* networks unequally.
XCX    VBCB GND  cap_cmim w=51.6u l=51.6u

* wire loads, estimated
XCWBN  VBN  GND  cparasitic c=20f
XCWBC  VBCB GND  cparasitic c=20f
XCWBP  VBP  GND  cparasitic c=20f
XCWBT  VBT  GND  cparasitic c=20f
XCWBH  VBNH GND  cparasitic c=5f
XCWDA  IBDAC GND cparasitic c=20f
XCWCO  IBCMP GND cparasitic c=20f
XCWRF  IREF GND  cparasitic c=5f
XCWD1  DN1  GND  cparasitic c=2f
XCWS1  SN1  GND  cparasitic c=1f
XCWSR  SREF GND  cparasitic c=1f

.ends bias
