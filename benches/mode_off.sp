Rolna VCE peaks from high gain to off at 3 us, two tones at -30 dBm each
.include ip/rolna.sp
.include benches/loads/rolna_load.sp
.option method=trap reltol=1e-4

vcc vcc 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}
iref 0 iref pwl(0 0 1u 100u)
rref iref 0 1meg

ven enable_drive 0 pwl(0 {vdd_lv} 3u {vdd_lv} 3.002u 0)
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k

* 20 mV EMF per tone is -30 dBm available from 50 ohm
vtone1 src1 0 dc 0 sin(0 20m 2.436e9 2.95u)
vtone2 src2 src1 dc 0 sin(0 20m 2.444e9 2.95u)
rsrc src2 rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

* breakpoints every 12 ps while the tones run, none before
vtick tick 0 pulse(0 1 2.95u 12p 12p 0 24p)
rtick tick 0 1k

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.include benches/include/vce_save.inc
.save v(xdut.xamp.b1) @r.xdut.xle.r1[i]

.control
tran 2n 3.45u

* state before the change
meas tran ile avg @r.xdut.xle.r1[i] from=2.8u to=2.9u
meas tran vx avg v(xdut.xamp.x) from=2.8u to=2.9u
meas tran vb avg v(xdut.xamp.b1) from=2.8u to=2.9u
meas tran vccs_before avg v(xdut.vccs) from=2.8u to=2.9u
let ic1_ma = 1e3 * ile
let vcb_v = vx - vb
echo "ic1_ma = $&ic1_ma"
echo "vcb_v = $&vcb_v"
echo "vccs_before_v = $&vccs_before"
echo "ic1_ma = $&ic1_ma" > op_point.txt
echo "vcb_v = $&vcb_v" >> op_point.txt

let vce_from = 2.95u
let vce_to = 3.45u
.include benches/include/vce_peak.inc
.endc
.end
