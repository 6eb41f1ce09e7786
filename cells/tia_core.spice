* ---------------------------------------------------------------------------
* tia_core.spice    common-base input pair and degenerated gain pair
* ---------------------------------------------------------------------------

.subckt tia_core IN EN AP AN VBCB VBN VPD VCC VSS

* ---------------------------------------------------------------------------
* Common-base stages
* ---------------------------------------------------------------------------

* Nx=4 a side at 1.5 mA, re 7.1 ohm, input near 28 ohm; two Nx=2 for ABBA
XQCBP1 CP VBCB IN VSS  npn13G2 Nx=2
XQCBP2 CP VBCB IN VSS  npn13G2 Nx=2
XQCBN1 CN VBCB EN VSS  npn13G2 Nx=2
XQCBN2 CN VBCB EN VSS  npn13G2 Nx=2

* 300 ohm, 0.45 V at 1.5 mA; 1.5 um wide for 1 mA/um and 11 fF
* two strips in series, 30.85 um each, because the middle heads add 6 ohm
XRCP1  VCC CPM VSS  rsil w=1.5u l=30.85u b=0
XRCP2  CPM CP  VSS  rsil w=1.5u l=30.85u b=0
XRCN1  VCC CNM VSS  rsil w=1.5u l=30.85u b=0
XRCN2  CNM CN  VSS  rsil w=1.5u l=30.85u b=0

* 1.5 mA a side in two halves; thick oxide, because the anode reaches
* 1.39 V at fast_cold and follows VCC less a Vbe without IREF
XMSP1  IN VBN SRP VSS  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMSP2  IN VBN SRP VSS  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMSN1  EN VBN SRN VSS  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMSN2  EN VBN SRN VSS  sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* 0.2 V of degeneration for noise and matching, one 2 um strip a half
XRSP1  SRP VSS VSS  rppd w=2u l=2u b=0
XRSP2  SRP VSS VSS  rppd w=2u l=2u b=0
XRSN1  SRN VSS VSS  rppd w=2u l=2u b=0
XRSN2  SRN VSS VSS  rppd w=2u l=2u b=0

* dummy photodiode, 150 fF and 50 ohm; the top plate returns to VPD, the
* cathode's bias, so that supply ripple reaches both inputs alike
XCDUM  VPD DUMC  cap_cmim w=9.95u l=9.95u
XRDUM  DUMC EN VSS  rsil w=2u l=13.15u b=0

* ---------------------------------------------------------------------------
* Gain pair
* ---------------------------------------------------------------------------

* four Nx=1 a side at 0.63 mA, separate so that their area draws average;
* eight doubled the CB collector's 80 fF
XQGP1  AP CP GEP VSS  npn13G2 Nx=1
XQGP2  AP CP GEP VSS  npn13G2 Nx=1
XQGP3  AP CP GEP VSS  npn13G2 Nx=1
XQGP4  AP CP GEP VSS  npn13G2 Nx=1
XQGN1  AN CN GEN VSS  npn13G2 Nx=1
XQGN2  AN CN GEN VSS  npn13G2 Nx=1
XQGN3  AN CN GEN VSS  npn13G2 Nx=1
XQGN4  AN CN GEN VSS  npn13G2 Nx=1

* 120 ohm, 0.3 V at 2.5 mA; rppd against the rsil RE halves the spread of
* the transimpedance over corners; 2.04 um strips, the middle heads add 7 ohm
XRLP1  VCC APM VSS  rppd w=10u l=2.04u b=0
XRLP2  APM AP  VSS  rppd w=10u l=2.04u b=0
XRLN1  VCC ANM VSS  rppd w=10u l=2.04u b=0
XRLN2  ANM AN  VSS  rppd w=10u l=2.04u b=0

* RE 38 ohm for A2 = 3.3 with D = 2.1, rsil like the CB load, so the zero
* follows the collector pole; halves of 10.25 um make up for their heads
XRE1   GEP GEN VSS  rsil w=1u l=10.25u b=0
XRE2   GEN GEP VSS  rsil w=1u l=10.25u b=0

* CE 0.54 pF, zero near 11 GHz; halves of 9.47 um with their edges, plates
* swapped so that each emitter carries one top and one bottom plate
XCE1   GEP GEN  cap_cmim w=19u l=9.47u
XCE2   GEN GEP  cap_cmim w=19u l=9.47u

* 2.5 mA a side in two halves; thick oxide, because without IREF the
* emitters follow the CB collectors up to VCC less a Vbe
XMTP1  TP VBN TRP VSS  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u
XMTP2  TP VBN TRP VSS  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u
XMTN1  TN VBN TRN VSS  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u
XMTN2  TN VBN TRN VSS  sg13_hv_nmos w=50u l=0.5u ng=8 as=9.5p ad=8.3p ps=71.5u pd=62.1u

* 0.2 V of degeneration, 3 um strips a half
XRTP1  TRP VSS VSS  rppd w=3u l=1.8u b=0
XRTP2  TRP VSS VSS  rppd w=3u l=1.8u b=0
XRTN1  TRN VSS VSS  rppd w=3u l=1.8u b=0
XRTN2  TRN VSS VSS  rppd w=3u l=1.8u b=0

* 0.15 V of rsil keeps the tails' drain capacitance off RE || CE
XRHP   GEP TP VSS  rsil w=4u l=34u b=0
XRHN   GEN TN VSS  rsil w=4u l=34u b=0

.ends tia_core
