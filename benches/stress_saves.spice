* ---------------------------------------------------------------------------
* stress_saves.spice    nodes of every thin-oxide device
* ---------------------------------------------------------------------------

* Written by `python3 -m measure.stress saves benches/fixture.spice cells/*.spice`.
* Rerun it after any cell changes, because the post script fails on a device
* whose nodes were not saved.

.save v(comp)
.save v(d0)
.save v(d1)
.save v(d2)
.save v(d3)
.save v(d4)
.save v(d5)
.save v(dh)
.save v(gain)
.save v(strobe)
.save v(swap)
.save v(vcc)
.save v(vddl)
.save v(vss)
.save v(xdut.xcmp.clock)
.save v(xdut.xcmp.common)
.save v(xdut.xcmp.drainn)
.save v(xdut.xcmp.drainp)
.save v(xdut.xcmp.hold)
.save v(xdut.xcmp.holdb)
.save v(xdut.xcmp.latn)
.save v(xdut.xcmp.latp)
.save v(xdut.xcmp.nef)
.save v(xdut.xcmp.nreset)
.save v(xdut.xcmp.nset)
.save v(xdut.xcmp.reset)
.save v(xdut.xcmp.resetb)
.save v(xdut.xcmp.sed)
.save v(xdut.xcmp.set)
.save v(xdut.xcmp.setb)
.save v(xdut.xcmp.sfn)
.save v(xdut.xcmp.sfp)
.save v(xdut.xcmp.strobeb)
.save v(xdut.xcmp.swapb)
.save v(xdut.xcmp.swapd)
.save v(xdut.xdac.xd0.bitn)
.save v(xdut.xdac.xd0.bitp)
.save v(xdut.xdac.xd1.bitn)
.save v(xdut.xdac.xd1.bitp)
.save v(xdut.xdac.xd2.bitn)
.save v(xdut.xdac.xd2.bitp)
.save v(xdut.xdac.xd3.bitn)
.save v(xdut.xdac.xd3.bitp)
.save v(xdut.xdac.xd4.bitn)
.save v(xdut.xdac.xd4.bitp)
.save v(xdut.xdac.xd5.bitn)
.save v(xdut.xdac.xd5.bitp)
.save v(xdut.xdac.xdg.bitn)
.save v(xdut.xdac.xdg.bitp)
.save v(xdut.xdac.xdh.bitn)
.save v(xdut.xdac.xdh.bitp)
.save v(xdut.xout.vcm)
