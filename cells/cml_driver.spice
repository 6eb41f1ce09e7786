* ---------------------------------------------------------------------------
* cml_driver.spice    back-terminated CML output stage with input zero
* ---------------------------------------------------------------------------

.subckt cml_driver FP FN OUTP OUTN VBT VCC GND

* four Nx=4 instances a side at 1.5 mA (fT 218 GHz, re 7.1 ohm), each near
* 1.8 mW, so the thermal tail stays small; Nx=4 holds re' near 6 ohm for
* D = 2 at A4 = 2;
* light lowers FP, so OUTP rises with light
XQDP1  OUTP FP EDP GND  npn13G2 Nx=4
XQDP2  OUTP FP EDP GND  npn13G2 Nx=4
XQDP3  OUTP FP EDP GND  npn13G2 Nx=4
XQDP4  OUTP FP EDP GND  npn13G2 Nx=4
XQDN1  OUTN FN EDN GND  npn13G2 Nx=4
XQDN2  OUTN FN EDN GND  npn13G2 Nx=4
XQDN3  OUTN FN EDN GND  npn13G2 Nx=4
XQDN4  OUTN FN EDN GND  npn13G2 Nx=4

* back-termination 50 ohm a side and 45 ohm common-mode drop, all rppd, so
* the output common mode sits 0.85 V under VCC at every resistor corner and
* the CML VCE stays under 1.4 V at 2.625 V, 100 uA and -40 C
XRBP   VCM OUTP GND  rppd w=20u l=3.6u b=0
XRBN   VCM OUTN GND  rppd w=20u l=3.6u b=0
XRCM   VCC VCM  GND  rppd w=40u l=6.8u b=0

* RE || CE on rppd and cmim, 12 ohm for A4 = 2 with D = 2. CE is held to
* 1.5 pF, a zero near 9 GHz, because wcs passives pull both zeros of the
* path down while fast HBTs keep the poles they cancel. 1.95 pF gave
* 8.45 GHz at slow_hot but peaked 1.80 dB with ff MOS, bcs HBTs and wcs
* passives at -40 C.
XRE    EDP EDN GND  rppd w=20u l=0.67u b=0
XCE    EDP EDN  cap_cmim w=31.57u l=31.57u

* split tails, 6 mA each, undegenerated and wide for 0.25 V headroom at
* slow_cold
XMTP   EDP VBT GND GND  sg13_lv_nmos w=400u l=0.5u ng=40 as=68p ad=68p ps=480u pd=480u
XMTN   EDN VBT GND GND  sg13_lv_nmos w=400u l=0.5u ng=40 as=68p ad=68p ps=480u pd=480u

* wire loads, estimated
XCWOP  OUTP GND  cparasitic c=20f
XCWON  OUTN GND  cparasitic c=20f
XCWEP  EDP  GND  cparasitic c=10f
XCWEN  EDN  GND  cparasitic c=10f
XCWCM  VCM  GND  cparasitic c=20f

.ends cml_driver
