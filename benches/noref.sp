Rolna with enable high and the reference arriving 10 us after the supply
.include ip/rolna.sp
.include benches/loads/rolna_load.sp
.option method=gear reltol=1e-4

.param late = 0
vcc vcc 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}
iref 0 iref pwl(0 0 {late + 1n} 0 {late + 1u} 100u)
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

.save v(vcc) v(iref) v(xdut.vccs) v(xdut.vcas) v(xdut.irefm) v(xdut.c2) v(xdut.e1) v(xdut.ig) v(xdut.ip) @r.xdut.xle.r1[i]
.save v(xdut.xamp.x) v(xdut.xamp.b1) v(xdut.xmirror.c3) v(xdut.xmirror.cf) v(xdut.xmirror.cp) v(xdut.xmirror.e3) v(xdut.xmirror.eg) v(xdut.xmirror.ep) v(xdut.xmirror.vbg) v(xdut.xmirror.vbm) v(xdut.xvcb.k) v(xdut.xvcb.kb) v(xdut.xvcb.s) v(xdut.xvcb.y)

.control
* reference with the supply, as in the op bench
tran 10n 6u 0 2n
meas tran ile avg @r.xdut.xle.r1[i] from=5.5u to=6u
meas tran vx avg v(xdut.xamp.x) from=5.5u to=6u
meas tran vb avg v(xdut.xamp.b1) from=5.5u to=6u
let ic1_before_ma = 1e3 * ile
let vcb_before_v = vx - vb
echo "ic1_before_ma = $&ic1_before_ma"
echo "vcb_before_v = $&vcb_before_v"

* reference 10 us late: held off without it, then started by it
alterparam late = 10u
reset
tran 10n 17u 0 2n
meas tran ile avg @r.xdut.xle.r1[i] from=16.5u to=17u
let ic1_late_ma = 1e3 * ile
echo "ic1_late_ma = $&ic1_late_ma"

* DC VCE of every HBT group while the reference is absent
let vce_from = 9u
let vce_to = 9.5u
.include benches/include/vce_mean.inc
meas tran vccs_absent avg v(xdut.vccs) from=9u to=9.5u
echo "vccs_absent_v = $&vccs_absent"
.endc
.end
