* ---------------------------------------------------------------------------
* followers.spice    emitter followers between gain pair and CML
* ---------------------------------------------------------------------------

.subckt followers AP AN FP FN VBN VCC VSS

* four Nx=1 instances a side at 0.375 mA each, separate so that their Vbe
* draws average; two a side left a drift over temperature that a code
* found at one end of the range could not follow (design failures 9.18).
* The third and fourth come last so that the others keep their draws.
XQFP1  VCC AP FP VSS  npn13G2 Nx=1
XQFP2  VCC AP FP VSS  npn13G2 Nx=1
XQFN1  VCC AN FN VSS  npn13G2 Nx=1
XQFN2  VCC AN FN VSS  npn13G2 Nx=1
XQFP3  VCC AP FP VSS  npn13G2 Nx=1
XQFP4  VCC AP FP VSS  npn13G2 Nx=1
XQFN3  VCC AN FN VSS  npn13G2 Nx=1
XQFN4  VCC AN FN VSS  npn13G2 Nx=1

* sinks, 1.5 mA each with 0.2 V degeneration, thick oxide because the
* outputs rise to VCC less a Vbe without IREF; 0.3 V of series rsil hides
* the sink's capacitance
XMFP   DP VBN RFP VSS  sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XMFN   DN VBN RFN VSS  sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRFP   RFP VSS VSS  rppd w=4u l=2u b=0
XRFN   RFN VSS VSS  rppd w=4u l=2u b=0
XRSP   FP DP VSS  rsil w=3u l=86u b=0
XRSN   FN DN VSS  rsil w=3u l=86u b=0

* wire loads, estimated
XCWFP  FP VSS  cparasitic c=8f
XCWFN  FN VSS  cparasitic c=8f
XCWDP  DP VSS  cparasitic c=3f
XCWDN  DN VSS  cparasitic c=3f
XCWRP  RFP VSS cparasitic c=2f
XCWRN  RFN VSS cparasitic c=2f

.ends followers
