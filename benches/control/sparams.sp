Rolna S-parameters from 1 to 4 GHz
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

* ports and load as in benches/sp.sp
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
sp lin 151 1e9 4e9
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams.dat s11r s11i s21r s21i s12r s12i s22r s22i
.endc
.end
