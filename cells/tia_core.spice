* ---------------------------------------------------------------------------
* tia_core.spice    common-base input pair and degenerated gain pair
* ---------------------------------------------------------------------------

.subckt tia_core IN EN AP AN VBCB VBN VPD VCC GND

* ---------------------------------------------------------------------------
* Common-base stages
* ---------------------------------------------------------------------------

* Nx=4 a side at 1.5 mA: fT 218 GHz, re 7.1 ohm from the device tables, so
* the input resistance stays near 28 ohm against the photodiode's 50 ohm;
* two Nx=2 instances a side for the common-centroid row
XQCBP1 CP VBCB IN GND  npn13G2 Nx=2
XQCBP2 CP VBCB IN GND  npn13G2 Nx=2
XQCBN1 CN VBCB EN GND  npn13G2 Nx=2
XQCBN2 CN VBCB EN GND  npn13G2 Nx=2

* collector loads, 300 ohm for 0.45 V at 1.5 mA; 1.5 um keeps 1 mA/um and
* 11 fF; 300 ohm leaves 4 dB of transimpedance margin for bandwidth at slow_hot
* Two strips a side in series, each 30.85 um rather than half of 63 um,
* because the second pair of contact heads adds 6 ohm.
XRCP1  VCC CPM GND  rsil w=1.5u l=30.85u b=0
XRCP2  CPM CP  GND  rsil w=1.5u l=30.85u b=0
XRCN1  VCC CNM GND  rsil w=1.5u l=30.85u b=0
XRCN2  CNM CN  GND  rsil w=1.5u l=30.85u b=0

* emitter sinks, 1.5 mA a side in two halves, with 0.2 V of rppd
* degeneration for noise and matching. They are thick oxide, because the
* anode sits at 1.39 V at fast_cold and 2.625 V, and without IREF it rises
* to VCC less a Vbe, or further under light. Each half has its own 2 um
* strip, and the two in parallel equal the 4 um one.
XMSP1  IN VBN SRP GND  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMSP2  IN VBN SRP GND  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMSN1  EN VBN SRN GND  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMSN2  EN VBN SRN GND  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XRSP1  SRP GND GND  rppd w=2u l=2u b=0
XRSP2  SRP GND GND  rppd w=2u l=2u b=0
XRSN1  SRN GND GND  rppd w=2u l=2u b=0
XRSN2  SRN GND GND  rppd w=2u l=2u b=0

* dummy photodiode, 150 fF cmim and 50 ohm rsil; the top plate returns to
* VPD, the cathode's own bias, so that supply ripple reaches both inputs alike
XCDUM  VPD DUMC  cap_cmim w=9.95u l=9.95u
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
* Two strips a side in series, each 2.04 um rather than half of 4.35 um,
* because the second pair of contact heads adds 7 ohm.
XRLP1  VCC APM GND  rppd w=10u l=2.04u b=0
XRLP2  APM AP  GND  rppd w=10u l=2.04u b=0
XRLN1  VCC ANM GND  rppd w=10u l=2.04u b=0
XRLN2  ANM AN  GND  rppd w=10u l=2.04u b=0

* RE || CE between the split tails; both RE and the CB load are rsil, so the
* zero at 1/(2 pi RE CE) follows the CB collector pole over process and
* temperature; RE = 38 ohm gives A2 = 3.3 with D = 2.1, and 0.54 pF puts
* the zero near 11 GHz, above the 6.3 GHz collector pole, where the response
* with the CML zero is flattest
* Each is drawn as two halves in parallel, one on either side of the axis.
* An RE half is 1 um wide and 10.25 um long, 0.05 um more than the whole
* strip, to make up for its own heads; a CE half is 9.47 um long, so that
* the pair keeps 0.54 pF with its edges. The plates are swapped between the
* halves, so that each emitter node carries one top and one bottom plate.
XRE1   GEP GEN GND  rsil w=1u l=10.25u b=0
XRE2   GEN GEP GND  rsil w=1u l=10.25u b=0
XCE1   GEP GEN  cap_cmim w=19u l=9.47u
XCE2   GEN GEP  cap_cmim w=19u l=9.47u

* split tails, 2.5 mA each with 0.2 V degeneration, two halves a side.
* They are thick oxide, because without IREF their drains follow the CB
* collectors up to VCC less a Vbe. 0.15 V of series rsil partly isolates
* their drain capacitance from RE || CE, and the 3 um rppd strips in
* parallel equal the 6 um one.
XMTP1  TP VBN TRP GND  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u
XMTP2  TP VBN TRP GND  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u
XMTN1  TN VBN TRN GND  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u
XMTN2  TN VBN TRN GND  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u
XRTP1  TRP GND GND  rppd w=3u l=1.8u b=0
XRTP2  TRP GND GND  rppd w=3u l=1.8u b=0
XRTN1  TRN GND GND  rppd w=3u l=1.8u b=0
XRTN2  TRN GND GND  rppd w=3u l=1.8u b=0
XRHP   GEP TP GND  rsil w=4u l=34u b=0
XRHN   GEN TN GND  rsil w=4u l=34u b=0

.ends tia_core
