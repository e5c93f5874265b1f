Rolna S-parameters from 0.1 to 60 GHz with wideband coils and strap inductance
.include benches/loads/rolna_load.sp

* Coil whose loss grows with frequency and which self-resonates. r1 and the
* r2, l2 pair share the Q = 10 loss at 2.44 GHz, so the series loss rises
* about as the root of frequency above it. l1 takes off the reactance that
* the pair adds at 2.44 GHz. c1 sets the self-resonance at srf.
.subckt rolna_coil_wideband a b l=1n q=10 srf=20e9
.param w0 = {2 * 3.14159265 * 2.44e9}
.param rloss = {w0 * l / q}
.param rac = {4 * 0.7 * rloss}
.param lac = {0.577 * rac / w0}
.param xac = {rac * 0.577 / (1 + 0.333)}
l1 a m {l - xac / w0}
r1 m n {0.3 * rloss}
r2 n b {rac}
l2 n b {lac}
c1 a b {1 / ((2 * 3.14159265 * srf) ** 2 * l)}
.ends rolna_coil_wideband

* The whole LNA as in ip/rolna.sp, with these coils and the inductance of
* the drawn straps: e1 from the Q1 row to its port, the ground strap from
* the decoupling and the rings to the gnd port, and the supply strap.
.subckt rolna_wideband rfin rfout vcc gnd iref enable low_gain vdd_lv
xlg rfin gin rolna_coil_wideband l=1.8n q=10 srf=25e9
xle e1p gnd rolna_coil_wideband l=0.9n q=10 srf=40e9
xld vld c2 rolna_coil_wideband l=3.8n q=10 srf=12e9
le1 e1 e1p {le1_strap}
lgnd gcore gnd {lgnd_strap}
lvcc vcc vccp {lvcc_strap}
xctrl enable low_gain vdd_lv iref irefm vb1 vcas ig ip vccs low_on vccp gcore rolna_ctrl
xamp gin e1 c2 rfout vb1 vcas vld vccs gcore rolna_amp
xmirror irefm vb1 ig ip vcas vccs gcore rolna_mirror
xvcb vcas ig ip vccs gcore rolna_vcb
xlow c2 vld low_on vccp gcore rolna_lowgain
cwgin gin gnd 40f
cwe1 e1 gnd 40f
cwc2 c2 gnd 40f
cwvld vld gnd 40f
cwvb1 vb1 gnd 20f
cwvcas vcas gnd 30f
cwig ig gnd 20f
cwip ip gnd 20f
cwiref irefm gnd 20f
cwvccs vccs gnd 60f
cwlow low_on gnd 20f
.ends rolna_wideband

* strap inductance from the drawn size, 0.2 l (ln(2 l / w) + 0.5) nH with l in mm
.param le1_strap = 40p
.param lgnd_strap = 150p
.param lvcc_strap = 100p

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}
iref 0 iref 100u
rref iref 0 1meg

vp1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vp2 rfout 0 dc 0 ac 0 portnum=2 z0=50
xmix rfout vdd_lv 0 rolna_mixer_input

* high gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna_wideband

.include benches/fallback.sp

.control
set wr_singlescale
set wr_vecnames
* operating point by optran where stepping misses it (benches/fallback.sp)
optran 1 1 1 2n 10u 2u
op
let ic1 = 1e3 * @r.xdut.xle.r1[i]
let vcb = v(xdut.xamp.x) - v(xdut.xamp.b1)
echo "ic1_ma = $&ic1"
echo "vcb_v = $&vcb"
sp dec 40 0.1e9 63.2e9
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata stability.dat s11r s11i s21r s21i s12r s12i s22r s22i
.endc
.end
