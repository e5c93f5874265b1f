Rolna two-port S-parameters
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

vp1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vp2 rfout 0 dc 0 ac 0 portnum=2 z0=50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.include benches/fallback.sp

.control
set wr_singlescale
set wr_vecnames
* operating point by optran where stepping misses it (benches/fallback.sp)
optran 1 1 1 2n 10u 2u

* operating point that both sweeps start from, as the op bench reads it
op
let ic1_ma = 1e3 * @r.xdut.xle.r1[i]
let vcb_v = v(xdut.xamp.x) - v(xdut.xamp.b1)
echo "ic1_ma = $&ic1_ma"
echo "vcb_v = $&vcb_v"
echo "ic1_ma = $&ic1_ma" > op_point.txt
echo "vcb_v = $&vcb_v" >> op_point.txt

sp lin 81 2.40e9 2.48e9
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sp_band.dat s11r s11i s21r s21i s12r s12i s22r s22i

* both ends of the stability span fall on points, which a decade sweep misses at 20 GHz
sp lin 200 0.1e9 20e9
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sp_wide.dat s11r s11i s21r s21i s12r s12i s22r s22i

* S21 peak, 1.9 to 3.0 GHz in 2 MHz steps, well past the band on both sides
sp lin 551 1.9e9 3.0e9
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
wrdata sp_peak.dat s21r s21i
.endc
.end
