* nodes of the HBT groups
.save v(xdut.c2) v(xdut.e1) v(xdut.vccs) v(xdut.vcas) v(xdut.irefm) v(xdut.ig) v(xdut.ip) v(xdut.xamp.x)
.save v(xdut.xmirror.c3) v(xdut.xmirror.cf) v(xdut.xmirror.cp) v(xdut.xmirror.e3) v(xdut.xmirror.eg) v(xdut.xmirror.ep) v(xdut.xmirror.vbg) v(xdut.xmirror.vbm) v(xdut.xvcb.k) v(xdut.xvcb.kb) v(xdut.xvcb.s) v(xdut.xvcb.y)
