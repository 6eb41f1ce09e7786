trim_dac mismatch testbench
* ---------------------------------------------------------------------------
* trim_dac_mismatch.sp    trim DAC linearity for one mismatch sample
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Models, corner and sample, for hand runs (typ)
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.temp 27
.param vdd=2.5 vdd_logic=1.2
.option seed=1

.include ../../cells/trim_dac.spice

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------

VCC  vcc  0 {vdd}
VDDL vddl 0 {vdd_logic}

* bias current through a pMOS mirror, as from the bias block
IREF pbias 0 10u
XPR  pbias pbias vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPO  ibias pbias vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-base emitters at typical
VSP sinkp 0 1.09
VSN sinkn 0 1.09

* code bits and the half cell, set from .control through VB0 to VB5 and VBH
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0
VBH bh 0 1
BD0 d0 0 v={vdd_logic}*v(b0)
BD1 d1 0 v={vdd_logic}*v(b1)
BD2 d2 0 v={vdd_logic}*v(b2)
BD3 d3 0 v={vdd_logic}*v(b3)
BD4 d4 0 v={vdd_logic}*v(b4)
BD5 d5 0 v={vdd_logic}*v(b5)
BDH dh 0 v={vdd_logic}*v(bh)

XDUT sinkp sinkn basep basen d5 d4 d3 d2 d1 d0 dh ibias vddl vcc vcc vddl 0 trim_dac
RBP  basep vcc 1meg
RBN  basen vcc 1meg

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.control
set num_threads=1

* all 64 codes
let diff = vector(64)*0
let halflow = 0
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if bit = 0
      alter VB0 dc = level
    end
    if bit = 1
      alter VB1 dc = level
    end
    if bit = 2
      alter VB2 dc = level
    end
    if bit = 3
      alter VB3 dc = level
    end
    if bit = 4
      alter VB4 dc = level
    end
    if bit = 5
      alter VB5 dc = level
    end
    let bit = bit + 1
  end
  op
  let diff[code] = i(VSN) - i(VSP)
  let code = code + 1
end

* half cell moved to SINKN at code 32
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
alter VB4 dc = 0
alter VB5 dc = 1
alter VBH dc = 0
op
let const.halflow = i(VSN) - i(VSP)
setplot const

* model line fitted at codes 16, 32 and 48, as in the trim search
let slope = (diff[48] - diff[16])/32
let centre = (diff[16] + diff[32] + diff[48])/3
let codes = vector(64)
let inl = (diff - centre - slope*(codes - 32))/slope
let step = vector(63)*0
let k = 0
while k < 63
  let step[k] = (diff[k+1] - diff[k])/slope - 1
  let k = k + 1
end
let dnl31 = step[31]
let inl31 = inl[31]
let inlmax = vecmax(abs(inl))
let dnlmax = vecmax(abs(step))
let monotonic = vecmin(step) gt -1
let lsbua = slope*1e6
let halfstep = (diff[32] - halflow)/slope
echo lsb_ua = $&lsbua
echo dnl_31_32_lsb = $&dnl31
echo inl_31_lsb = $&inl31
echo inl_max_lsb = $&inlmax
echo dnl_max_lsb = $&dnlmax
echo monotonic = $&monotonic
echo half_step_code = $&halfstep
.endc

.end
