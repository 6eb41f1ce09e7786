* ---------------------------------------------------------------------------
* op.sp    operating points, VCE of every npn13G2 and tail headroom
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

* tail headroom, dark and at 100 uA
* PSP reports the saturation voltage at the actual bias as its operating-point
* output vdss. The kit wraps each MOS in a subcircuit, so the device itself is
* n.<instance path>.nsg13_hv_nmos, read after each op. Extraction renumbers
* the devices of the drawn core, so its sinks and tails, which keep 0.12 V
* or more, are left out. The DAC cascodes are printed apart. At slow_hot and
* 2.375 V they sit up to 0.11 V under saturation, which the cells'
* saturated units tolerate.
set tail_margin = 10
foreach light 0 100u
  alter IPH dc=$light
  op
  let margin = vector(7)
  let margin[0] = v(xdut.xout.edp) - @n.xdut.xout.xmtp.nsg13_hv_nmos[vdss]
  let margin[1] = v(xdut.xout.edn) - @n.xdut.xout.xmtn.nsg13_hv_nmos[vdss]
  let margin[2] = v(xdut.xef.dp) - v(xdut.xef.rfp) - @n.xdut.xef.xmfp.nsg13_hv_nmos[vdss]
  let margin[3] = v(xdut.xef.dn) - v(xdut.xef.rfn) - @n.xdut.xef.xmfn.nsg13_hv_nmos[vdss]
  let margin[4] = v(xdut.xcmp.tail) - v(xdut.xcmp.stl) - @n.xdut.xcmp.xmtail.nsg13_hv_nmos[vdss]
  let margin[5] = v(xdut.xdac.sink5) - @n.xdut.xdac.xu5_0.xm1.nsg13_hv_nmos[vdss]
  let margin[6] = v(xdut.xdac.sink_half) - @n.xdut.xdac.xuh.xm1.nsg13_hv_nmos[vdss]
  echo "VDS - vdss at $light, V: CML tails P N, follower sinks P N, comparator tail,"
  echo "DAC units of cell 5 and the half cell"
  print margin

  let cascode = vector(7)
  let cascode[0] = v(xdut.xdac.steer0) - v(xdut.xdac.sink0) - @n.xdut.xdac.xmc0.nsg13_hv_nmos[vdss]
  let cascode[1] = v(xdut.xdac.steer1) - v(xdut.xdac.sink1) - @n.xdut.xdac.xmc1.nsg13_hv_nmos[vdss]
  let cascode[2] = v(xdut.xdac.steer2) - v(xdut.xdac.sink2) - @n.xdut.xdac.xmc2.nsg13_hv_nmos[vdss]
  let cascode[3] = v(xdut.xdac.steer3) - v(xdut.xdac.sink3) - @n.xdut.xdac.xmc3.nsg13_hv_nmos[vdss]
  let cascode[4] = v(xdut.xdac.steer4) - v(xdut.xdac.sink4) - @n.xdut.xdac.xmc4.nsg13_hv_nmos[vdss]
  let cascode[5] = v(xdut.xdac.steer5) - v(xdut.xdac.sink5) - @n.xdut.xdac.xmc5.nsg13_hv_nmos[vdss]
  let cascode[6] = v(xdut.xdac.steer_half) - v(xdut.xdac.sink_half) - @n.xdut.xdac.xmch.nsg13_hv_nmos[vdss]
  echo "DAC cascodes of cells 0 to 5 and the half cell, VDS - vdss at $light, V"
  print cascode

  let lowest = vecmin(margin)
  if lowest < $tail_margin
    set tail_margin = "$&lowest"
  end
end
let tail_margin_v = $tail_margin
print tail_margin_v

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
.endc
.end
