* ---------------------------------------------------------------------------
* cml_driver.spice    back-terminated CML output stage with input zero
* ---------------------------------------------------------------------------

.subckt cml_driver FP FN OUTP OUTN VBT VCC VSS

* six Nx=4 instances a side at 1 mA, each near 1.2 mW, so the thermal tail
* and the Vbe drift of their area draws over temperature stay small (design
* failures 9.18); Nx=4 holds re' near 6 ohm for D = 2 at A4 = 2; the fifth
* and sixth come last so that the others keep their draws;
* light lowers FP, so OUTP rises with light
XQDP1  OUTP FP EDP VSS  npn13G2 Nx=4
XQDP2  OUTP FP EDP VSS  npn13G2 Nx=4
XQDP3  OUTP FP EDP VSS  npn13G2 Nx=4
XQDP4  OUTP FP EDP VSS  npn13G2 Nx=4
XQDN1  OUTN FN EDN VSS  npn13G2 Nx=4
XQDN2  OUTN FN EDN VSS  npn13G2 Nx=4
XQDN3  OUTN FN EDN VSS  npn13G2 Nx=4
XQDN4  OUTN FN EDN VSS  npn13G2 Nx=4
XQDN5  OUTN FN EDN VSS  npn13G2 Nx=4
XQDN6  OUTN FN EDN VSS  npn13G2 Nx=4
XQDP5  OUTP FP EDP VSS  npn13G2 Nx=4
XQDP6  OUTP FP EDP VSS  npn13G2 Nx=4

* back-termination 50 ohm a side, rppd, under a common-mode drop from a
* wide pMOS diode, 0.55 V (fast_cold) to 0.67 V (slow_cold) at 12 mA. The
* diode rather than a resistor sets the output common mode, because its
* drop stays near a threshold when the tails starve with IREF low or late,
* so the CML VCE stays near one Vbe there rather than two. It is thin
* oxide, because no terminal pair sees more than its own drop.
XRBP   VCM OUTP VSS  rppd w=20u l=3.6u b=0
XRBN   VCM OUTN VSS  rppd w=20u l=3.6u b=0
XMCM   VCM VCM VCC VCC  sg13_lv_pmos w=1100u l=0.13u ng=110 as=190.4p ad=187p ps=1158.1u pd=1137.4u   $ 1.1 mm drops 0.01 to 0.07 V more than the 45 ohm it replaced at 12 mA; 10 um fingers, as the lv card gives wider ones little more current

* RE || CE on rppd and cmim, 12 ohm for A4 = 2 with D = 2. CE is held to
* 1.5 pF, a zero near 9 GHz, because wcs passives pull both zeros of the
* path down while fast HBTs keep the poles they cancel. 1.95 pF gave
* 8.45 GHz at slow_hot but peaked 1.80 dB with ff MOS, bcs HBTs and wcs
* passives at -40 C.
XRE    EDP EDN VSS  rppd w=20u l=0.67u b=0
XCE    EDP EDN  cap_cmim w=31.57u l=31.57u

* split tails, 6 mA each, undegenerated and wide for a saturation voltage
* of 0.16 V at slow_cold, which leaves them 0.06 V at 2.375 V and 100 uA.
* They are thick oxide, because the emitters rise to 1.3 to 1.6 V when IREF
* is absent or low.
XMTP   EDP VBT VSS VSS  sg13_hv_nmos w=1440u l=0.45u ng=144 as=277p ad=274p ps=1515u pd=1495u
XMTN   EDN VBT VSS VSS  sg13_hv_nmos w=1440u l=0.45u ng=144 as=277p ad=274p ps=1515u pd=1495u

* ---------------------------------------------------------------------------
* Tail bias
* ---------------------------------------------------------------------------

* The tails' drains follow VCC, and a diode-fed mirror lost 14% of the tail
* current between 2.625 V and 2.375 V. A replica of one tail finger
* therefore runs at the tails' own drain voltage, under a replica CML device
* whose base sits at the common mode of FP and FN. Its current returns
* through two mirrors and is taken out of the bias block's 100 uA at VBT,
* and a small diode takes the rest. The tails then hold 5.8 to 6.1 mA over
* the corners and both supply ends, and a 10% step of IREF settles with
* under 0.3% overshoot.
*
* The base filter returns to VCC, so that RB follows a supply ramp as FP
* and FN do, because PR rises with VCC and the replica device would
* otherwise come within 5 mV of 1.5 V of VCE in a 100 ns ramp.
XRRP   FP  RB  VSS  rppd w=1u l=77u b=0                                                  $ 20 kOhm a side, the common mode
XRRN   FN  RB  VSS  rppd w=1u l=77u b=0                                                  $ same
XCRB   RB  VCC  cap_cmim w=18.3u l=18.3u                                                 $ 0.5 pF, keeps the signal out above 30 MHz
XQR    PR  RB  RQ  VSS  npn13G2 Nx=1                                                     $ one Nx=1 device at 42 uA
XRRQ   RQ  RD  VSS  rppd w=1u l=5u b=0                                                   $ 1.4 kOhm, makes up its lower current density
XMR    RD  VBT VSS VSS  sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ one tail finger, 1/144
XMD    VBT VBT VSS VSS  sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ small, so the loop rather than the diode sets VBT
XMRP1  PR  PR  VCC VCC  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   $ wide, leaves the replica device 0.9 V of VCE
XMRP2  NR  PR  VCC VCC  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   $ same
XMRN1  NR  NR  VSS VSS  sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ 4 fingers of 2 um
XMRN2  VBT NRG VSS VSS  sg13_hv_nmos w=18u l=1u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u  $ 9 fingers, 2.25 times the replica current
VLOOP  NRG NR  dc 0                                                                       $ loop break, where the op bench injects for the loop gain

* wire loads, estimated
XCWOP  OUTP VSS  cparasitic c=20f
XCWON  OUTN VSS  cparasitic c=20f
XCWEP  EDP  VSS  cparasitic c=10f
XCWEN  EDN  VSS  cparasitic c=10f
XCWCM  VCM  VSS  cparasitic c=20f
XCWRB  RB   VSS  cparasitic c=5f
XCWRD  RD   VSS  cparasitic c=2f
XCWRQ  RQ   VSS  cparasitic c=1f
XCWPR  PR   VSS  cparasitic c=2f
XCWNR  NR   VSS  cparasitic c=2f

.ends cml_driver
