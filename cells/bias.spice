* ---------------------------------------------------------------------------
* bias.spice    reference mirror, bias lines and common-base base voltage
* ---------------------------------------------------------------------------

.subckt bias IREF VBN VBT VBCB VBD IBDAC IBCMP GAIN VCC VPD VSS

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------

* IREF enters a diode with the same 0.2 V of rppd degeneration as every
* VBN sink, so each sink's current is IREF times its width ratio. Every
* device on VBN is thick oxide, 40 um per mA at L = 0.5 um, because with
* IREF absent or low the sinks turn off and their drains follow the signal
* path up to VCC less a Vbe, which put up to 2.2 V on thin oxide. The
* reference strip is 8.7 um, longer than the width ratios ask, because the
* sinks' short strips carry more head resistance and their drains sit lower;
* the sinks then carry 95% to 99% of their share rather than 92%.
XMREF  IREF IREF SREF VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRREF  SREF VSS VSS  rppd w=1u l=8.7u b=0
* 5 kohm and 0.6 pF filter the reference's noise above 50 MHz
XRFN   IREF VBN VSS  rppd w=1u l=19u b=0
XCBN   VBN VSS  cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* pMOS line
* ---------------------------------------------------------------------------

* a 100 uA copy into a pMOS diode, its drain on VBP within 0.3 V of the
* reference diode's
XMN1   VBP VBN SN1 VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRN1   SN1 VSS VSS  rppd w=1u l=8.7u b=0
XMPD   VBP VBP VCC VCC  sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=40.7u pd=40.7u
XCBP   VCC VBP  cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* CML tail line
* ---------------------------------------------------------------------------

* 100 uA into VBT, where the CML stage's replica loop sets the tail gates
XMPT   VBT VBP VCC VCC  sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=40.7u pd=40.7u
XCBT   VBT VSS  cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Currents for the trim DAC and comparator
* ---------------------------------------------------------------------------

* 10 uA and 20 uA sources, a tenth and a fifth of the pMOS diode
XMPDAC IBDAC VBP VCC VCC  sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCMP IBCMP VBP VCC VCC  sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------------------
* Common-base base voltage
* ---------------------------------------------------------------------------

* VBCB = VCC - 0.5 mA x 0.95 kohm of rsil, so it follows rsil like the CB
* load and the collector-base junction stays 34 mV to 51 mV reverse biased
* over the corners; the sink is hv because VBCB sits near 2 V
XMPH   VBNH VBP VCC VCC  sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMHD   VBNH VBNH VSS VSS  sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMHX   VBCB VBNH VSS VSS  sg13_hv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=207u pd=207u
XRX    VCC VBCB VSS  rsil w=1u l=134u b=0
* 4 pF puts the base network's pole near 36 MHz; both CB bases share the
* node, so its noise reaches the output only as common mode. It returns to
* VPD, the photodiode's and the dummy's own return, because bases that
* follow VCC or VSS ripple drive the two unequal input networks unequally.
XCX    VBCB VPD  cap_cmim w=51.6u l=51.6u

* ---------------------------------------------------------------------------
* Input divider base
* ---------------------------------------------------------------------------

* A copy of the VBCB network. With GAIN low the trim DAC's 79 uA also flows
* through XRD, so the fixed sink carries the rest of VBCB's 0.5 mA, VBD sits
* at VBCB and the divider takes its share by area alone. With GAIN high the
* switched sink adds its current and VBD falls 0.34 V (fast_cold) to
* 0.53 V (slow_hot) under VBCB, so the divider is off, under 1 nA a device,
* with no reverse bias on its emitter junctions. Held only 0.21 V under, it
* carried about 2 uA that moved with every corner and code, and the
* operating point missed now and then (design failures 9.13).
XMDX   VBD VBNH VSS VSS  sg13_hv_nmos w=82u l=1u ng=12 as=27.9p ad=27.9p ps=188u pd=188u       $ 0.41 mA; with the DAC's 79 uA and its 6 mV on XRBP and XRBN the bases sit at VBCB
XMDH   VBD VBNH SDH VSS  sg13_hv_nmos w=150u l=1u ng=15 as=51p ad=51p ps=310u pd=310u       $ 1.5 x XMHX, 0.51 to 0.63 mA with GAIN high
XMDS   SDH GAIN VSS VSS  sg13_hv_nmos w=120u l=0.5u ng=12 as=40.8p ad=40.8p ps=249u pd=249u   $ on with GAIN high, wide because its drop degenerates XMDH
XRD    VCC VBD VSS  rsil w=1u l=134u b=0                                                      $ as XRX, so VBD follows VBCB over corners
XCD    VBD VPD  cap_cmim w=51.6u l=51.6u                                                 $ as XCX, corner near 40 MHz

* wire loads, estimated
XCWBN  VBN  VSS  cparasitic c=20f
XCWBC  VBCB VSS  cparasitic c=20f
XCWBD  VBD  VSS  cparasitic c=20f
XCWSD  SDH  VSS  cparasitic c=5f
XCWBP  VBP  VSS  cparasitic c=20f
XCWBT  VBT  VSS  cparasitic c=20f
XCWBH  VBNH VSS  cparasitic c=5f
XCWDA  IBDAC VSS cparasitic c=20f
XCWCO  IBCMP VSS cparasitic c=20f
XCWRF  IREF VSS  cparasitic c=5f
XCWS1  SN1  VSS  cparasitic c=1f
XCWSR  SREF VSS  cparasitic c=1f

.ends bias
