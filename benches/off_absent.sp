Rolna with vdd_lv absent, both inputs driven high and the reference flowing
.include ip/rolna.sp
.include benches/loads/rolna_load.sp
.option method=gear reltol=1e-4

* supply, reference and the IP's own vdd_lv
vcc vcc 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 0
iref 0 iref pwl(0 0 1u 100u)
rref iref 0 1meg

* The inputs are held high to show that the level shifters default to off.
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 {vdd_lv}
rlg low_gain_drive low_gain 2k

* ports
vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.save v(vcc) i(vcc) i(vlvip) v(iref) v(xdut.vccs) v(xdut.vcas) v(xdut.irefm) v(xdut.c2) v(xdut.e1) v(xdut.ig) v(xdut.ip)
.save v(xdut.xamp.x) v(xdut.xmirror.c3) v(xdut.xmirror.cf) v(xdut.xmirror.cp) v(xdut.xmirror.e3) v(xdut.xmirror.eg) v(xdut.xmirror.ep) v(xdut.xmirror.vbg) v(xdut.xmirror.vbm) v(xdut.xvcb.k) v(xdut.xvcb.kb) v(xdut.xvcb.s) v(xdut.xvcb.y)

.save v(xdut.xamp.b1) @r.xdut.xle.r1[i]

.control
tran 10n 8u 0 2n

* the state that the off figures are read from
meas tran ile avg @r.xdut.xle.r1[i] from=7.5u to=8u
meas tran vx avg v(xdut.xamp.x) from=7.5u to=8u
meas tran vb avg v(xdut.xamp.b1) from=7.5u to=8u
let ic1_ma = 1e3 * ile
let vcb_v = vx - vb
echo "ic1_ma = $&ic1_ma" > op_point.txt
echo "vcb_v = $&vcb_v" >> op_point.txt

* currents from the end of the transient
let isup = -i(vcc)
meas tran icc avg isup from=7.5u to=8u
let ilv = -i(vlvip)
meas tran ilvip avg ilv from=7.5u to=8u
let off_ua = 1e6 * icc
let lv_ua = 1e6 * ilvip
echo "off_absent_ua = $&off_ua"
echo "lv_absent_ua = $&lv_ua"
let vce_from = 7.5u
let vce_to = 8u
.include benches/include/vce_mean.inc
.endc
.end
