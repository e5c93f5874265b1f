Rolna operating point from a supply ramp
.include ip/rolna.sp
.include benches/loads/rolna_load.sp
.option method=gear reltol=1e-4

* supply and bench reference
vcc vcc 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}
iref 0 iref pwl(0 0 1u 100u)
rref iref 0 1meg

* high gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k

* ports
vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.save v(vcc) i(vcc) i(vlvip) v(xdut.vccs) v(xdut.irefm) v(xdut.xamp.x) v(xdut.xamp.b1) v(xdut.vcas) @r.xdut.xle.r1[i]
.save v(iref) v(xdut.c2) v(xdut.e1) v(xdut.ig) v(xdut.ip) v(xdut.xmirror.c3) v(xdut.xmirror.cf) v(xdut.xmirror.cp) v(xdut.xmirror.e3) v(xdut.xmirror.eg) v(xdut.xmirror.ep) v(xdut.xmirror.vbg) v(xdut.xmirror.vbm) v(xdut.xvcb.k) v(xdut.xvcb.kb) v(xdut.xvcb.s) v(xdut.xvcb.y)

.control
tran 10n 6u

* idle, from the end of the ramp
let isup = -i(vcc)
meas tran icc avg isup from=5.5u to=6u
let ilv = -i(vlvip)
meas tran ilvip avg ilv from=5.5u to=6u
let lv_on_ua = 1e6 * ilvip
echo "lv_on_ua = $&lv_on_ua"
meas tran vsup avg v(vcc) from=5.5u to=6u
meas tran vx avg v(xdut.xamp.x) from=5.5u to=6u
meas tran vb avg v(xdut.xamp.b1) from=5.5u to=6u
meas tran vcas avg v(xdut.vcas) from=5.5u to=6u
meas tran ile avg @r.xdut.xle.r1[i] from=5.5u to=6u

* the reference is counted as drawn from vcc
let power_mw = 1e3 * vsup * (icc + 100u)
let vcb_v = vx - vb
let headroom_v = vsup - vcas
* Le carries the emitter current of Q1, 0.13% above its collector current at beta 790
let ic1_ma = 1e3 * ile
echo "power_mw = $&power_mw"
echo "vcb_v = $&vcb_v"
echo "headroom_v = $&headroom_v"
echo "ic1_ma = $&ic1_ma"

* DC VCE of every HBT group, held under the npn13G2 card's vce_max of 1.6 V
let vce_from = 5.5u
let vce_to = 6u
.include benches/include/vce_mean.inc
.endc
.end
