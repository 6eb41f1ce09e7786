* ---------------------------------------------------------------------------
* comparator.spice    HBT-input latched comparator with cross switch
* ---------------------------------------------------------------------------

.subckt comparator INP INN SWAP STROBE OUT IBIAS VCC VDDL VSS

* ---------------------------------------------------------------------------
* Swap control
* ---------------------------------------------------------------------------

* logic buffers, minimum length, pMOS twice the nMOS for even edges
XSWI1N SWAPB  SWAP   VSS  VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSWI1P SWAPB  SWAP   VDDL VDDL  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWI2N SWAPD  SWAPB  VSS  VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSWI2P SWAPD  SWAPB  VDDL VDDL  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifter to VCC; the long pMOS loses to the pull-down even with
* 1.08 V on the nMOS gate and VCC on its own
XLSNA  SHIFTA SWAPD  VSS  VSS   sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSNB  SHIFTB SWAPB  VSS  VSS   sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSPA  SHIFTA SHIFTB VCC  VCC   sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSPB  SHIFTB SHIFTA VCC  VCC   sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch gate drivers, GSTRAIGHT following SWAP and GCROSS its inverse; the
* switches change only between passes, so small drivers do
XGSN   GSTRAIGHT SHIFTA VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGSP   GSTRAIGHT SHIFTA VCC VCC sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGCN   GCROSS    SHIFTB VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGCP   GCROSS    SHIFTB VCC VCC sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Cross switch
* ---------------------------------------------------------------------------

* thick-oxide pMOS with the body on VCC; the inputs sit near 1.75 V, so a
* grounded gate gives 12 kohm, which carries only base current; the narrow
* switch keeps its own capacitance low and hides the pair's above 0.5 GHz
XSWP1  PLUS  GSTRAIGHT INP VCC  sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWN1  MINUS GSTRAIGHT INN VCC  sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWP2  MINUS GCROSS    INP VCC  sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWN2  PLUS  GCROSS    INN VCC  sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Bias mirror
* ---------------------------------------------------------------------------

* IBIAS diode, thick oxide like the tail it sets; 0.2 V of rppd under each
* source sets the ratio, which DIBL alone spoiled by 40% at 1 V of drain
* voltage
XMBD   IBIAS  IBIAS SBD  VSS  sg13_hv_nmos w=4u  l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XRBD   SBD    VSS   VSS  rppd w=1u l=38.2u b=0

* preamplifier tail, 100 uA, with 2.25 kohm to take up the last of the
* DIBL. It is thick oxide, because without IREF the emitters follow OUTP and
* OUTN up to VCC less a Vbe.
XMTAIL TAIL   IBIAS STL  VSS  sg13_hv_nmos w=20u l=1u as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XRTAIL STL    VSS   VSS  rppd w=2u l=17u b=0

* follower sinks, 35 uA to 40 uA each, mirrored from a diode fed by a resistor
* from VCC rather than from IBIAS. The level shift then grows with VCC and
* shrinks with rising Vgs, so the latch input holds 0.6 V to 0.85 V at
* every corner, where a fixed current let it fall to 0.43 V at slow_cold
* and slowed the latch to 2.3 ns. A 1% mismatch between the sinks moves the
* latch input by 6 mV, so they are long and degenerated for about 0.3%.
XRED   VCC    NEF   VSS  rppd w=1u l=190u b=0
XMED   NEF    NEF   SED  VSS  sg13_lv_nmos w=6.6u l=2u as=2.24p ad=2.24p ps=13.88u pd=13.88u
XRDE   SED    VSS   VSS  rppd w=1u l=19u b=0
XCED   NEF    VSS   cap_cmim w=8u l=8u
XMFP   LATP   NEF   SFP  VSS  sg13_lv_nmos w=6.6u l=2u as=2.24p ad=2.24p ps=13.88u pd=13.88u
XMFN   LATN   NEF   SFN  VSS  sg13_lv_nmos w=6.6u l=2u as=2.24p ad=2.24p ps=13.88u pd=13.88u
XRFP   SFP    VSS   VSS  rppd w=1u l=19u b=0
XRFN   SFN    VSS   VSS  rppd w=1u l=19u b=0

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* four Nx=1 instances a side, separate so that their area draws average to
* 1.9 mV of offset; Nx=1 keeps the base capacitance low at 12.5 uA each
XQAP1  CASP PLUS  TAIL VSS  npn13G2 Nx=1
XQAP2  CASP PLUS  TAIL VSS  npn13G2 Nx=1
XQAP3  CASP PLUS  TAIL VSS  npn13G2 Nx=1
XQAP4  CASP PLUS  TAIL VSS  npn13G2 Nx=1
XQAN1  CASN MINUS TAIL VSS  npn13G2 Nx=1
XQAN2  CASN MINUS TAIL VSS  npn13G2 Nx=1
XQAN3  CASN MINUS TAIL VSS  npn13G2 Nx=1
XQAN4  CASN MINUS TAIL VSS  npn13G2 Nx=1

* cascodes remove the Miller multiplication of the input capacitance and
* split the collector voltage, so no device sees more than 1.5 V even when
* the inputs are far apart
XQCP   PREN VCAS  CASP VSS  npn13G2 Nx=1
XQCN   PREP VCAS  CASN VSS  npn13G2 Nx=1

* loads, 7 kohm for 0.35 V at 50 uA, a gain near 13
XRLP   VCC PREP VSS  rppd w=1u l=26.6u b=0
XRLN   VCC PREN VSS  rppd w=1u l=26.6u b=0

* VCAS sits 0.28 V under VCC, the followers' 75 uA in 3.7 kohm; their
* current is VCC over rppd, so the drop follows VCC and the input common
* mode, and the input pair keeps 0.4 V to 0.47 V of VCE at every corner
XRCAS  VCC VCAS VSS  rppd w=1u l=14u b=0
* 150 fF holds the cascode bases against the followers' kickback
XCCAS  VCC VCAS  cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Level shift
* ---------------------------------------------------------------------------

* followers with 16 kohm of rppd drop the outputs by 1.4 V into the latch
* range; their collectors on VCAS hold their VCE under 1.4 V
XQFP   VCAS PREP FOLP VSS  npn13G2 Nx=1
XQFN   VCAS PREN FOLN VSS  npn13G2 Nx=1
XRSP   FOLP LATP VSS  rppd w=1u l=61u b=0
XRSN   FOLN LATN VSS  rppd w=1u l=61u b=0

* ---------------------------------------------------------------------------
* Strobe buffer
* ---------------------------------------------------------------------------

* second stage twice the first, for the latch tail and four reset switches
XSTI1N STROBEB STROBE  VSS  VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTI1P STROBEB STROBE  VDDL VDDL  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTI2N CLOCK   STROBEB VSS  VSS   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSTI2P CLOCK   STROBEB VDDL VDDL  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------

* input pair 8u x 0.26u, 3.8 mV of offset at the latch and 0.33 mV at the
* inputs; the 4u tail switch starts the integration in tens of picoseconds
XMLT   COMMON CLOCK VSS    VSS   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIP   DRAINP LATP  COMMON VSS   sg13_lv_nmos w=8u   l=0.26u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMIN   DRAINN LATN  COMMON VSS   sg13_lv_nmos w=8u   l=0.26u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* regenerative pair; 10 mV on its nMOS moves the trip point by 0.3 mV, so
* they get 0.5 um2 each, and the pMOS, ten times less sensitive, stay small;
* SETB falls when LATP is the higher
XMXNP  SETB   RESETB DRAINP VSS  sg13_lv_nmos w=2u   l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXNN  RESETB SETB   DRAINN VSS  sg13_lv_nmos w=2u   l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXPP  SETB   RESETB VDDL   VDDL sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXPN  RESETB SETB   VDDL   VDDL sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset switches, 0.5u, restore all four nodes well within the 15 ns low
XMRSP  SETB   CLOCK VDDL VDDL  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRSN  RESETB CLOCK VDDL VDDL  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDP  DRAINP CLOCK VDDL VDDL  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDN  DRAINN CLOCK VDDL VDDL  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------------------
* Output latch and buffer
* ---------------------------------------------------------------------------

* Each latch output drives one inverter, whose input capacitance does not
* depend on the held state. Set-reset gates hung directly on the latch load
* it by state through their Miller capacitance, which gave more than 0.5 mV
* of hysteresis at the inputs.
XISN   SET    SETB   VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XISP   SET    SETB   VDDL   VDDL  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIRN   RESET  RESETB VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIRP   RESET  RESETB VDDL   VDDL  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR set-reset latch, holding while both latch outputs are reset high;
* series pMOS 2u for even edges
XNSN1  HOLD   RESET  VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSN2  HOLD   HOLDB  VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSP1  NSET   RESET  VDDL   VDDL  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSP2  HOLD   HOLDB  NSET   VDDL  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNRN1  HOLDB  SET    VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRN2  HOLDB  HOLD   VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRP1  NRESET SET    VDDL   VDDL  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNRP2  HOLDB  HOLD   NRESET VDDL  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverter, sized for the controller pin and its wire
XOBN   OUT    HOLDB  VSS    VSS   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOBP   OUT    HOLDB  VDDL   VDDL  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Wire loads, estimated
* ---------------------------------------------------------------------------

XCWPL  PLUS      VSS  cparasitic c=3f
XCWMI  MINUS     VSS  cparasitic c=3f
XCWTL  TAIL      VSS  cparasitic c=4f
XCWCP  CASP      VSS  cparasitic c=2f
XCWCN  CASN      VSS  cparasitic c=2f
XCWPP  PREP      VSS  cparasitic c=4f
XCWPN  PREN      VSS  cparasitic c=4f
XCWCS  VCAS      VSS  cparasitic c=5f
XCWFP  FOLP      VSS  cparasitic c=2f
XCWFN  FOLN      VSS  cparasitic c=2f
XCWLP  LATP      VSS  cparasitic c=3f
XCWLN  LATN      VSS  cparasitic c=3f
XCWCM  COMMON    VSS  cparasitic c=1f
XCWDP  DRAINP    VSS  cparasitic c=1f
XCWDN  DRAINN    VSS  cparasitic c=1f
XCWSB  SETB      VSS  cparasitic c=2f
XCWRB  RESETB    VSS  cparasitic c=2f
XCWCK  CLOCK     VSS  cparasitic c=4f
XCWST  SET       VSS  cparasitic c=1f
XCWRS  RESET     VSS  cparasitic c=1f
XCWHO  HOLD      VSS  cparasitic c=1f
XCWHB  HOLDB     VSS  cparasitic c=1f
XCWGS  GSTRAIGHT VSS  cparasitic c=4f
XCWGC  GCROSS    VSS  cparasitic c=4f
XCWSA  SHIFTA    VSS  cparasitic c=1f
XCWSS  SHIFTB    VSS  cparasitic c=1f
XCWIB  IBIAS     VSS  cparasitic c=5f
XCWNE  NEF       VSS  cparasitic c=4f
XCWSW  SWAPB     VSS  cparasitic c=1f
XCWSD  SWAPD     VSS  cparasitic c=1f
XCWSN  STROBEB   VSS  cparasitic c=2f
XCWNS  NSET      VSS  cparasitic c=0.5f
XCWNR  NRESET    VSS  cparasitic c=0.5f
XCWBD  SBD       VSS  cparasitic c=0.5f
XCWED  SED       VSS  cparasitic c=0.5f
XCWTS  STL       VSS  cparasitic c=0.5f
XCWFS  SFP       VSS  cparasitic c=0.5f
XCWFT  SFN       VSS  cparasitic c=0.5f

.ends comparator
