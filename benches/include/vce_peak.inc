* peak VCE of every HBT group from vce_from to vce_to
let vce = v(xdut.xamp.x) - v(xdut.e1)
meas tran vce_q1 max vce from=$&vce_from to=$&vce_to
echo "vce_q1_v = $&vce_q1"
let vce = v(xdut.c2) - v(xdut.xamp.x)
meas tran vce_q2 max vce from=$&vce_from to=$&vce_to
echo "vce_q2_v = $&vce_q2"
let vce = v(xdut.xmirror.c3) - v(xdut.xmirror.e3)
meas tran vce_q3 max vce from=$&vce_from to=$&vce_to
echo "vce_q3_v = $&vce_q3"
let vce = v(xdut.irefm) - v(xdut.xmirror.c3)
meas tran vce_qc3 max vce from=$&vce_from to=$&vce_to
echo "vce_qc3_v = $&vce_qc3"
let vce = v(xdut.ig) - v(xdut.xmirror.eg)
meas tran vce_qg max vce from=$&vce_from to=$&vce_to
echo "vce_qg_v = $&vce_qg"
let vce = v(xdut.xmirror.cp) - v(xdut.xmirror.ep)
meas tran vce_qp max vce from=$&vce_from to=$&vce_to
echo "vce_qp_v = $&vce_qp"
let vce = v(xdut.ip) - v(xdut.xmirror.cp)
meas tran vce_qdp max vce from=$&vce_from to=$&vce_to
echo "vce_qdp_v = $&vce_qdp"
let vce = v(xdut.xmirror.cf) - v(xdut.xmirror.vbm)
meas tran vce_q4 max vce from=$&vce_from to=$&vce_to
echo "vce_q4_v = $&vce_q4"
let vce = v(xdut.xmirror.cf) - v(xdut.xmirror.vbg)
meas tran vce_q5 max vce from=$&vce_from to=$&vce_to
echo "vce_q5_v = $&vce_q5"
let vce = v(xdut.vccs) - v(xdut.xmirror.cf)
meas tran vce_qdf max vce from=$&vce_from to=$&vce_to
echo "vce_qdf_v = $&vce_qdf"
let vce = v(xdut.vcas) - v(xdut.xvcb.y)
meas tran vce_qr max vce from=$&vce_from to=$&vce_to
echo "vce_qr_v = $&vce_qr"
let vce = v(xdut.xvcb.s)
meas tran vce_qs max vce from=$&vce_from to=$&vce_to
echo "vce_qs_v = $&vce_qs"
let vce = v(xdut.vcas) - v(xdut.xvcb.s)
meas tran vce_qsc max vce from=$&vce_from to=$&vce_to
echo "vce_qsc_v = $&vce_qsc"
let vce = v(xdut.vcas) - v(xdut.xvcb.k)
meas tran vce_qk1 max vce from=$&vce_from to=$&vce_to
echo "vce_qk1_v = $&vce_qk1"
let vce = v(xdut.xvcb.k) - v(xdut.xvcb.kb)
meas tran vce_qk2 max vce from=$&vce_from to=$&vce_to
echo "vce_qk2_v = $&vce_qk2"
let vce = v(xdut.xvcb.s)
meas tran vce_qcl max vce from=$&vce_from to=$&vce_to
echo "vce_qcl_v = $&vce_qcl"
