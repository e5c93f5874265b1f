Rolna bias kicked node by node, then a supply dip
.include ip/rolna.sp
.include benches/loads/rolna_load.sp
.option method=gear reltol=1e-4

* supply ramp, then a dip to 1.8 V and back at 32 us
vcc vcc 0 pwl(0 0 1u {vdd} 32u {vdd} 32.2u 1.8 33u 1.8 33.2u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}

* high gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k
iref 0 iref pwl(0 0 1u 100u)
rref iref 0 1meg

* ports
vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

* 100 uA for 1 us into each node of the bias loops in turn
ikbm 0 xdut.xmirror.vbm pwl(0 0 8u 0 8.02u 100u 9u 100u 9.02u 0)
ikb1 0 xdut.vb1 pwl(0 0 14u 0 14.02u 100u 15u 100u 15.02u 0)
ikig 0 xdut.ig pwl(0 0 20u 0 20.02u 100u 21u 100u 21.02u 0)
ikcas 0 xdut.vcas pwl(0 0 26u 0 26.02u 100u 27u 100u 27.02u 0)

.save v(vcc) v(xdut.xamp.x) v(xdut.xamp.b1) @r.xdut.xle.r1[i]

.control
tran 10n 40u

* Ic1 from the current in Le, settled before each disturbance and after it
let ic1 = 1e3 * @r.xdut.xle.r1[i]
let vcb = v(xdut.xamp.x) - v(xdut.xamp.b1)
meas tran before avg ic1 from=6.5u to=7.5u
meas tran vcb_before avg vcb from=6.5u to=7.5u
meas tran after_vbm avg ic1 from=12.5u to=13.5u
meas tran after_vb1 avg ic1 from=18.5u to=19.5u
meas tran after_ig avg ic1 from=24.5u to=25.5u
meas tran after_vcas avg ic1 from=30.5u to=31.5u
meas tran after_dip avg ic1 from=38.5u to=39.5u
echo "ic1_before_ma = $&before"
echo "vcb_before_v = $&vcb_before"
echo "ic1_vbm_ma = $&after_vbm"
echo "ic1_vb1_ma = $&after_vb1"
echo "ic1_ig_ma = $&after_ig"
echo "ic1_vcas_ma = $&after_vcas"
echo "ic1_dip_ma = $&after_dip"
.endc
.end
