trim_dac unit testbench
* ---------------------------------------------------------------------------
* trim_dac_dc.sp    trim DAC transfer, capacitance and noise
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Models and corner, for hand runs (typ)
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=2.5 vdd_logic=1.2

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

* common-base emitters held by sources
VSP sinkp 0 dc 1.09 ac 1
VSN sinkn 0 dc 1.09 ac 0

* output currents as voltages for .noise, 1 V per A
HSP sensep 0 VSP 1
HSN sensen 0 VSN 1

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
set codes = ( 0 1 16 31 32 33 48 62 63 )
set printed = ( 0 1 31 32 62 63 )

* transfer at three emitter voltages
foreach tag 078 109 135
  let vsink = $tag/100
  alter VSP dc = vsink
  alter VSN dc = vsink
  let ip = vector(64)*0
  let in = vector(64)*0
  let halflow = 0
  foreach code $codes
    let rest = $code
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
    let const.ip[$code] = -i(VSP)
    let const.in[$code] = -i(VSN)
  end
  setplot const
  foreach code $printed
    let value = ip[$code]*1e6
    echo isinkp_c{$code}_v{$tag}_ua = $&value
    let value = in[$code]*1e6
    echo isinkn_c{$code}_v{$tag}_ua = $&value
  end

* one code is one differential LSB, the fit line runs through 16, 32 and 48
  let diff = ip - in
  let lsb = (diff[63] - diff[0])/63
  let full = ip[63] + in[63]
  let dnl = (diff[32] - diff[31])/lsb - 1
  let slope = (diff[48] - diff[16])/32
  let centre = (diff[16] + diff[32] + diff[48])/3
  let inl31 = (diff[31] - centre + slope)/slope
  let inl32 = (diff[32] - centre)/slope
  let lsbua = lsb*1e6
  let fullua = full*1e6
  echo lsb_v{$tag}_ua = $&lsbua
  echo full_scale_v{$tag}_ua = $&fullua
  echo dnl_31_32_v{$tag}_lsb = $&dnl
  echo inl_31_v{$tag}_lsb = $&inl31
  echo inl_32_v{$tag}_lsb = $&inl32

* half cell step against one code, at code 32
  alter VB0 dc = 0
  alter VB1 dc = 0
  alter VB2 dc = 0
  alter VB3 dc = 0
  alter VB4 dc = 0
  alter VB5 dc = 1
  alter VBH dc = 0
  op
  let const.halflow = i(VSN) - i(VSP)
  alter VBH dc = 1
  setplot const
  let codestep = (diff[33] - diff[32])*1e6
  let halfstep = (diff[32] - halflow)*1e6
  let ratio = halfstep/codestep
  echo code_step_v{$tag}_ua = $&codestep
  echo half_step_v{$tag}_ua = $&halfstep
  echo half_step_v{$tag}_code = $&ratio

  if vsink < 0.8
    let low63 = ip[63]
  end
  if vsink > 1.3
    let rout = (1.35 - 0.78)/(ip[63] - low63)/1e6
    echo rout_c63_mohm = $&rout
  end
end

* bias pin, and the headroom of cell 5 with the emitters at 0.78 V
alter VSP dc = 0.78
alter VSN dc = 0.78
op
let pin = v(ibias)
let drain = v(xdut.sink5)
let cascode = v(xdut.steer5) - v(xdut.sink5)
echo ibias_pin_v = $&pin
echo sink_drain_v078_v = $&drain
echo cascode_vds_v078_v = $&cascode
alter VSP dc = 1.09
alter VSN dc = 1.09

* output capacitance at 100 MHz (index 20), all cells on or all off
alter VB0 dc = 1
alter VB1 dc = 1
alter VB2 dc = 1
alter VB3 dc = 1
alter VB4 dc = 1
alter VB5 dc = 1
ac dec 10 1e6 1e10
let cap = -imag(i(VSP)[20])/(2*pi*frequency[20])*1e15
echo csinkp_on_ff = $&cap

* noise at 100 MHz, code 63 and code 32
noise v(sensep) VSP dec 10 1e6 1e9
setplot previous
let density = onoise_spectrum[20]*1e12
let flicker = onoise_spectrum[0]*1e12
echo noise_sinkp_c63_pa = $&density
echo noise_sinkp_c63_1mhz_pa = $&flicker
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
alter VB4 dc = 0
noise v(sensep) VSP dec 10 1e6 1e9
setplot previous
let density = onoise_spectrum[20]*1e12
echo noise_sinkp_c32_pa = $&density
noise v(sensep, sensen) VSP dec 10 1e6 1e9
setplot previous
let density = onoise_spectrum[20]*1e12
echo noise_diff_c32_pa = $&density

* the other side, all cells off and all on
alter VB5 dc = 0
alter VBH dc = 0
ac dec 10 1e6 1e10
let cap = -imag(i(VSP)[20])/(2*pi*frequency[20])*1e15
echo csinkp_off_ff = $&cap
alter VSP ac = 0
alter VSN ac = 1
ac dec 10 1e6 1e10
let cap = -imag(i(VSN)[20])/(2*pi*frequency[20])*1e15
echo csinkn_on_ff = $&cap
.endc

.end
