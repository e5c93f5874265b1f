Rolna noise figure at 2.44 GHz
.include ip/rolna.sp
.include benches/loads/rolna_load.sp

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

* source resistor at circuit temperature, the post script refers NF to 290 K.
* The measurement port itself is noiseless, as the noise factor defines it.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.include benches/fallback.sp

.control
set wr_singlescale
set wr_vecnames
* operating point by optran where stepping misses it (benches/fallback.sp)
optran 1 1 1 2n 10u 2u

* operating point that the noise analysis starts from, as the op bench reads it
op
let ic1_ma = 1e3 * @r.xdut.xle.r1[i]
let vcb_v = v(xdut.xamp.x) - v(xdut.xamp.b1)
echo "ic1_ma = $&ic1_ma"
echo "vcb_v = $&vcb_v"
echo "ic1_ma = $&ic1_ma" > op_point.txt
echo "vcb_v = $&vcb_v" >> op_point.txt

noise v(rfout) vsrc lin 3 2.43e9 2.45e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise
.endc
.end
