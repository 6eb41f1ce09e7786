* ---------------------------------------------------------------------------
* op.sp    operating points, VCE, tail headroom and the tail loop
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

IPH    PDK PDJ dc 0

.control

* operating points for the post script
alter IPH dc=0
op
write op_0.raw
alter IPH dc=100u
op
write op_100u.raw
alter IPH dc=200u
op
write op_200u.raw

* low-gain mode, dark to 1 mA; a sweep, because an operating point taken
* afresh above 0.7 mA fails at slow_hot
alterparam gain=0
reset
dc IPH 0 1m 50u
write op_low.raw
alterparam gain=1
reset

* headroom and branch currents at the dark point
alter IPH dc=0
op
let anode_v = v(in)
let sink_vds_v = v(in) - v(xdut.xcore.srp)
let cb_vcb_v = v(xdut.xcore.cp) - v(xdut.vbcb)
let cml_tail_v = v(xdut.xout.edp)
let cml_vdsat_v = @n.xdut.xout.xmtp.nsg13_hv_nmos[vdss]
let out_cm_v = (v(outp) + v(outn)) / 2
let out_cm_drop_v = v(vcc) - out_cm_v
let dark_offset_mv = (v(outp) - v(outn)) * 1000
print anode_v sink_vds_v cb_vcb_v cml_tail_v cml_vdsat_v out_cm_v out_cm_drop_v dark_offset_mv

let follower_ma = @n.xdut.xef.xmfp.nsg13_hv_nmos[ids] * 1000
let cml_tail_ma = @n.xdut.xout.xmtp.nsg13_hv_nmos[ids] * 1000
let cml_replica_ua = @n.xdut.xout.xmr.nsg13_hv_nmos[ids] * 1e6
let reference_ua = @n.xdut.xbias.xmref.nsg13_hv_nmos[ids] * 1e6
let pmos_line_ua = @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
print follower_ma cml_tail_ma cml_replica_ua reference_ua pmos_line_ua

* ---------------------------------------------------------------------------
* Both supply ends
* ---------------------------------------------------------------------------

* Tail headroom and the replica loop at 2.375 V and 2.625 V, whatever the
* run's own supply. The supply is not restored, so this section comes last.
*
* PSP reports the saturation voltage at the actual bias as its operating-point
* output vdss. The kit wraps each MOS in a subcircuit, so the device itself is
* n.<instance path>.nsg13_hv_nmos, read after each op. Extraction renumbers
* the devices of the drawn core, so its sinks and tails, which keep 0.12 V
* or more, are left out. The DAC cascodes are printed apart. At slow_hot and
* 2.375 V they sit up to 0.11 V under saturation, which the cells'
* saturated units tolerate.
*
* The replica loop is broken at the gate of XMRN2 by the zero-volt source
* VLOOP of cells/cml_driver.spice, so the DC operating point is untouched.
* The source drives a bare gate from the diode-connected XMRN1, whose
* impedance is far lower, so the voltage ratio across it is the loop gain
* (Middlebrook's voltage injection). Once the stage is drawn this net is
* inside the extraction, and the loop gain is taken on the schematic.
alter @v.xdut.xout.vloop[acmag] = 1
foreach supply 2.375 2.625
  set end = low
  if $supply > 2.5
    set end = high
  end
  alter VCC dc=$supply
  alter VPDS dc=$supply
  set worst_margin = 10
  set worst_phase = 360

  foreach light 0 100u
    alter IPH dc=$light

    * tail headroom
    op
    let margin = vector(7)
    let margin[0] = v(xdut.xout.edp) - @n.xdut.xout.xmtp.nsg13_hv_nmos[vdss]
    let margin[1] = v(xdut.xout.edn) - @n.xdut.xout.xmtn.nsg13_hv_nmos[vdss]
    let margin[2] = v(xdut.xef.dp) - v(xdut.xef.rfp) - @n.xdut.xef.xmfp.nsg13_hv_nmos[vdss]
    let margin[3] = v(xdut.xef.dn) - v(xdut.xef.rfn) - @n.xdut.xef.xmfn.nsg13_hv_nmos[vdss]
    let margin[4] = v(xdut.xcmp.tail) - v(xdut.xcmp.stl) - @n.xdut.xcmp.xmtail.nsg13_hv_nmos[vdss]
    let margin[5] = v(xdut.xdac.sink5) - @n.xdut.xdac.xu5_0.xm1.nsg13_hv_nmos[vdss]
    let margin[6] = v(xdut.xdac.sink_half) - @n.xdut.xdac.xuh.xm1.nsg13_hv_nmos[vdss]
    echo "VDS - vdss at $supply V and $light, V: CML tails P N, follower sinks P N,"
    echo "comparator tail, DAC units of cell 5 and the half cell"
    print margin

    let cascode = vector(7)
    let cascode[0] = v(xdut.xdac.steer0) - v(xdut.xdac.sink0) - @n.xdut.xdac.xmc0.nsg13_hv_nmos[vdss]
    let cascode[1] = v(xdut.xdac.steer1) - v(xdut.xdac.sink1) - @n.xdut.xdac.xmc1.nsg13_hv_nmos[vdss]
    let cascode[2] = v(xdut.xdac.steer2) - v(xdut.xdac.sink2) - @n.xdut.xdac.xmc2.nsg13_hv_nmos[vdss]
    let cascode[3] = v(xdut.xdac.steer3) - v(xdut.xdac.sink3) - @n.xdut.xdac.xmc3.nsg13_hv_nmos[vdss]
    let cascode[4] = v(xdut.xdac.steer4) - v(xdut.xdac.sink4) - @n.xdut.xdac.xmc4.nsg13_hv_nmos[vdss]
    let cascode[5] = v(xdut.xdac.steer5) - v(xdut.xdac.sink5) - @n.xdut.xdac.xmc5.nsg13_hv_nmos[vdss]
    let cascode[6] = v(xdut.xdac.steer_half) - v(xdut.xdac.sink_half) - @n.xdut.xdac.xmch.nsg13_hv_nmos[vdss]
    echo "DAC cascodes of cells 0 to 5 and the half cell, VDS - vdss at $supply V and $light, V"
    print cascode

    let lowest = vecmin(margin)
    if lowest < $worst_margin
      set worst_margin = "$&lowest"
    end

    * replica loop gain
    ac dec 20 1k 10g
    let loop = -v(xdut.xout.nr) / v(xdut.xout.nrg)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    meas ac gain_db find loop_db at=1k
    meas ac start_deg find loop_phase at=1k
    meas ac unity_hz when loop_db=0 fall=1
    meas ac unity_deg find loop_phase at=unity_hz
    if abs(start_deg) > 10
      echo "error: the replica loop is not negative feedback at $supply V and $light"
    end
    let margin_deg = 180 + unity_deg
    let unity_mhz = unity_hz / 1e6
    echo "replica loop at $supply V and $light: $&gain_db dB, $&unity_mhz MHz, $&margin_deg deg"
    if margin_deg < $worst_phase
      set worst_phase = "$&margin_deg"
      set worst_gain = "$&gain_db"
      set worst_unity = "$&unity_mhz"
    end
  end

  set margin_$end = "$worst_margin"
  set phase_$end = "$worst_phase"
  set gain_$end = "$worst_gain"
  set unity_$end = "$worst_unity"
end

let tail_margin_low_supply_v = $margin_low
let tail_margin_high_supply_v = $margin_high
let tail_margin_v = tail_margin_low_supply_v
if tail_margin_high_supply_v < tail_margin_v
  let tail_margin_v = tail_margin_high_supply_v
end
print tail_margin_low_supply_v tail_margin_high_supply_v tail_margin_v

* the case of least phase margin at each end
let loop_phase_margin_low_supply_deg = $phase_low
let loop_gain_low_supply_db = $gain_low
let loop_unity_low_supply_mhz = $unity_low
let loop_phase_margin_high_supply_deg = $phase_high
let loop_gain_high_supply_db = $gain_high
let loop_unity_high_supply_mhz = $unity_high
let loop_phase_margin_deg = loop_phase_margin_low_supply_deg
if loop_phase_margin_high_supply_deg < loop_phase_margin_deg
  let loop_phase_margin_deg = loop_phase_margin_high_supply_deg
end
print loop_phase_margin_low_supply_deg loop_gain_low_supply_db loop_unity_low_supply_mhz
print loop_phase_margin_high_supply_deg loop_gain_high_supply_db loop_unity_high_supply_mhz
print loop_phase_margin_deg
.endc
.end
