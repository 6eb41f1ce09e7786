* ---------------------------------------------------------------------------
* tia_core.spice    common-base input pair and degenerated gain pair
* ---------------------------------------------------------------------------

.subckt tia_core IN EN AP AN VBCB VBN VCC GND

* ---------------------------------------------------------------------------
* Common-base stages
* ---------------------------------------------------------------------------

* Nx=4 at 1.5 mA: fT 218 GHz, re 7.1 ohm from the device tables, so the
* input resistance stays near 28 ohm against the photodiode's 50 ohm
XQCBP  CP VBCB IN GND  npn13G2 Nx=4
XQCBN  CN VBCB EN GND  npn13G2 Nx=4

* collector loads, 300 ohm for 0.45 V at 1.5 mA; 1.5 um keeps 1 mA/um and
* 11 fF; 300 ohm leaves 4 dB of transimpedance margin for bandwidth at slow_hot
XRCP   VCC CP GND  rsil w=1.5u l=63u b=0
XRCN   VCC CN GND  rsil w=1.5u l=63u b=0

* emitter sinks, 1.5 mA each; lv device keeps the anode capacitance low and
* its drain stays under 1.15 V at fast_cold, 0.2 V of rppd degeneration sets
* the noise and matching
XMSP   IN VBN SRP GND  sg13_lv_nmos w=40u l=0.5u ng=8 as=6.8p ad=6.8p ps=52u pd=52u
XMSN   EN VBN SRN GND  sg13_lv_nmos w=40u l=0.5u ng=8 as=6.8p ad=6.8p ps=52u pd=52u
XRSP   SRP GND GND  rppd w=4u l=2u b=0
XRSN   SRN GND GND  rppd w=4u l=2u b=0

* dummy photodiode, 150 fF cmim and 50 ohm rsil back to VCC like the real one
XCDUM  VCC DUMC  cap_cmim w=9.95u l=9.95u
XRDUM  DUMC EN GND  rsil w=2u l=13.15u b=0

* ---------------------------------------------------------------------------
* Gain pair
* ---------------------------------------------------------------------------

* four Nx=1 instances a side at 0.63 mA each (fT 260 GHz, re 28 ohm),
* separate so that their area draws average; four keep the CB collector
* near 80 fF, where eight doubled it
XQGP1  AP CP GEP GND  npn13G2 Nx=1
XQGP2  AP CP GEP GND  npn13G2 Nx=1
XQGP3  AP CP GEP GND  npn13G2 Nx=1
XQGP4  AP CP GEP GND  npn13G2 Nx=1
XQGN1  AN CN GEN GND  npn13G2 Nx=1
XQGN2  AN CN GEN GND  npn13G2 Nx=1
XQGN3  AN CN GEN GND  npn13G2 Nx=1
XQGN4  AN CN GEN GND  npn13G2 Nx=1

* loads, 120 ohm for 0.3 V at 2.5 mA, on rppd: against the rsil RE the gain
* then falls where rsil rises, which halves the spread of the transimpedance
* over corners, and the output pole stays put
XRLP   VCC AP GND  rppd w=10u l=4.35u b=0
XRLN   VCC AN GND  rppd w=10u l=4.35u b=0

* RE || CE between the split tails; both RE and the CB load are rsil, so the
* zero at 1/(2 pi RE CE) follows the CB collector pole over process and
* temperature; RE = 38 ohm gives A2 = 3.3 with D = 2.1, and 0.54 pF puts
* the zero near 11 GHz, above the 6.3 GHz collector pole, where the response
* with the CML zero is flattest
XRE    GEP GEN GND  rsil w=2u l=10.2u b=0
XCE    GEP GEN  cap_cmim w=19u l=19u

* split tails, 2.5 mA each with 0.2 V degeneration; 0.15 V of series rsil
* keeps the lv drain under 1.2 V at fast_cold
XMTP   TP VBN TRP GND  sg13_lv_nmos w=66u l=0.5u ng=12 as=11.2p ad=11.2p ps=86u pd=86u
XMTN   TN VBN TRN GND  sg13_lv_nmos w=66u l=0.5u ng=12 as=11.2p ad=11.2p ps=86u pd=86u
XRTP   TRP GND GND  rppd w=6u l=1.8u b=0
XRTN   TRN GND GND  rppd w=6u l=1.8u b=0
XRHP   GEP TP GND  rsil w=4u l=34u b=0
XRHN   GEN TN GND  rsil w=4u l=34u b=0

* ---------------------------------------------------------------------------
* Wire loads, estimated until the core is drawn
* ---------------------------------------------------------------------------

XCWIN  IN  GND  cparasitic c=8f
XCWEN  EN  GND  cparasitic c=8f
XCWCP  CP  GND  cparasitic c=10f
XCWCN  CN  GND  cparasitic c=10f
XCWGP  GEP GND  cparasitic c=6f
XCWGN  GEN GND  cparasitic c=6f
XCWSP  SRP GND  cparasitic c=3f
XCWSN  SRN GND  cparasitic c=3f
XCWTP  TP  GND  cparasitic c=3f
XCWTN  TN  GND  cparasitic c=3f
XCWRP  TRP GND  cparasitic c=2f
XCWRN  TRN GND  cparasitic c=2f
XCWDM  DUMC GND cparasitic c=2f
XCWAP  AP  GND  cparasitic c=8f
XCWAN  AN  GND  cparasitic c=8f

.ends tia_core
