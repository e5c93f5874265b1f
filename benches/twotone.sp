Rolna two-tone intermodulation at -30 dBm per tone
.include ip/rolna.sp
.include benches/loads/rolna_load.sp

* The default reltol leaves a numerical IM3 floor near the real one. A tighter
* reltol needs a shorter step too: at 1e-6 with the 5 ps limit the step comes
* out uneven and IIP3 reads 0.9 dB low.
.option reltol=1e-5

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}

* high gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k
iref 0 iref 100u
rref iref 0 1meg

* 20 mV EMF per tone is -30 dBm available from 50 ohm
vtone1 src1 0 dc 0 sin(0 20m 2.436e9)
vtone2 src2 src1 dc 0 sin(0 20m 2.444e9)
rsrc src2 rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.save v(rfout) v(xdut.c2) v(xdut.xamp.x) v(xdut.vcas) v(xdut.xamp.b1) @r.xdut.xle.r1[i]

.control
set wr_singlescale
set wr_vecnames
* operating point by optran where stepping misses it, as in benches/fallback.sp
optran 1 1 1 2n 10u 2u
* 20 ns and one common period of both tones to settle, then two more periods
tran 5p 770n 0 5p
let vout = v(rfout)
let vce2 = v(xdut.c2) - v(xdut.xamp.x)
wrdata twotone.dat vout vce2
let vcas_start = v(xdut.vcas)[0]
echo "vcas_start_v = $&vcas_start"

* operating point that the transient starts from, as the op bench reads it
let ic1_ma = 1e3 * @r.xdut.xle.r1[i][0]
let vcb_v = v(xdut.xamp.x)[0] - v(xdut.xamp.b1)[0]
echo "ic1_ma = $&ic1_ma"
echo "vcb_v = $&vcb_v"
echo "ic1_ma = $&ic1_ma" > op_point.txt
echo "vcb_v = $&vcb_v" >> op_point.txt
.endc
.end
