* ---------------------------------------------------------------------------
* hbt_saves.spice    nodes of every npn13G2
* ---------------------------------------------------------------------------

* Written by `python3 -m measure.stress saves --hbt benches/fixture.spice cells/*.spice`.
* Rerun it after any cell changes, because the post script fails on a device
* whose nodes were not saved.

.save v(in)
.save v(outn)
.save v(outp)
.save v(vcc)
.save v(vss)
.save v(xdut.an)
.save v(xdut.ap)
.save v(xdut.en)
.save v(xdut.fn)
.save v(xdut.fp)
.save v(xdut.vbcb)
.save v(xdut.vbdn)
.save v(xdut.vbdp)
.save v(xdut.xcmp.casn)
.save v(xdut.xcmp.casp)
.save v(xdut.xcmp.foln)
.save v(xdut.xcmp.folp)
.save v(xdut.xcmp.minus)
.save v(xdut.xcmp.plus)
.save v(xdut.xcmp.pren)
.save v(xdut.xcmp.prep)
.save v(xdut.xcmp.tail)
.save v(xdut.xcmp.vcas)
.save v(xdut.xcore.cn)
.save v(xdut.xcore.cp)
.save v(xdut.xcore.gen)
.save v(xdut.xcore.gep)
.save v(xdut.xout.edn)
.save v(xdut.xout.edp)
.save v(xdut.xout.pr)
.save v(xdut.xout.rb)
.save v(xdut.xout.rq)
