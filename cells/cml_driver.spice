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

* RE || CE on rppd and cmim: 12 ohm for A4 = 2 with D = 2; 1.95 pF puts the
* zero near 7 GHz, under the input pole, which takes slow_hot from 8.17 to
* 8.45 GHz with the extracted core for 0.79 dB of peaking at slow_cold;
* 2.3 pF peaked 1.16 dB there
XRE    EDP EDN GND  rppd w=20u l=0.67u b=0
XCE    EDP EDN  cap_cmim w=36u l=36u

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
