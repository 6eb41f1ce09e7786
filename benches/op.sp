* ---------------------------------------------------------------------------
* op.sp    operating point, dark and at 100 uA, with the largest VCE
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

IPH    PDK PDJ dc 0

.control
let vce_max = 0
foreach light 0 100u
  alter IPH dc=$light
  op
let vce = v(xdut.xcore.cp) - v(in)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.xcore.cn) - v(xdut.en)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.ap) - v(xdut.xcore.gep)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.an) - v(xdut.xcore.gen)
if vce > vce_max
  let vce_max = vce
end
let vce = v(vcc) - v(xdut.fp)
if vce > vce_max
  let vce_max = vce
end
let vce = v(vcc) - v(xdut.fn)
if vce > vce_max
  let vce_max = vce
end
let vce = v(outp) - v(xdut.xout.edp)
if vce > vce_max
  let vce_max = vce
end
let vce = v(outn) - v(xdut.xout.edn)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.xcmp.casp) - v(xdut.xcmp.tail)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.xcmp.casn) - v(xdut.xcmp.tail)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.xcmp.pren) - v(xdut.xcmp.casp)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.xcmp.prep) - v(xdut.xcmp.casn)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.xcmp.vcas) - v(xdut.xcmp.folp)
if vce > vce_max
  let vce_max = vce
end
let vce = v(xdut.xcmp.vcas) - v(xdut.xcmp.foln)
if vce > vce_max
  let vce_max = vce
end
end
print vce_max
let vce_max_v = vce_max
print vce_max_v

* headroom at the dark point
alter IPH dc=0
op
let anode_v = v(in)
let sink_vds_v = v(in) - v(xdut.xcore.srp)
let cb_vcb_v = v(xdut.xcore.cp) - v(xdut.vbcb)
let cml_tail_v = v(xdut.xout.edp)
let out_cm_v = (v(outp) + v(outn)) / 2
let dark_offset_mv = (v(outp) - v(outn)) * 1000
print anode_v sink_vds_v cb_vcb_v cml_tail_v out_cm_v dark_offset_mv
.endc
.end
