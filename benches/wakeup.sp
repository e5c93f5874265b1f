Rolna wake-up from off with a -40 dBm tone at 2.44 GHz
.include ip/rolna.sp
.include benches/loads/rolna_load.sp

* Trapezoidal steps, because gear damps the output tank numerically: at
* about 11 points a period it read the tone gain 4 dB low.
.option method=trap reltol=1e-4

vcc vcc 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}
iref 0 iref pwl(0 0 1u 100u)
rref iref 0 1meg

* enable rises at 3 us, once off has settled
ven enable_drive 0 pwl(0 0 3u 0 3.002u {vdd_lv})
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k

* 6.32 mV EMF is -40 dBm available from 50 ohm
vtone src 0 dc 0 sin(0 6.325m 2.44e9 2.95u)
rsrc src rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

* breakpoints every 12 ps while the tone runs, none before
vtick tick 0 pulse(0 1 2.95u 12p 12p 0 24p)
rtick tick 0 1k

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.save v(rfout) @r.xdut.xle.r1[i] v(xdut.vccs) v(enable) v(xdut.xamp.b1) v(xdut.xamp.x)

.control
set wr_singlescale
set wr_vecnames
tran 2n 3.95u

* off state that the wake-up starts from
meas tran vccs_off avg v(xdut.vccs) from=2.8u to=2.9u
meas tran ile_off avg @r.xdut.xle.r1[i] from=2.8u to=2.9u
let ic1_off_ua = 1e6 * ile_off
echo "vccs_off_v = $&vccs_off"
echo "ic1_off_ua = $&ic1_off_ua"

* operating point that the wake-up ends in
meas tran ile avg @r.xdut.xle.r1[i] from=3.85u to=3.95u
meas tran vx avg v(xdut.xamp.x) from=3.85u to=3.95u
meas tran vb avg v(xdut.xamp.b1) from=3.85u to=3.95u
let ic1_ma = 1e3 * ile
let vcb_v = vx - vb
echo "ic1_ma = $&ic1_ma" > op_point.txt
echo "vcb_v = $&vcb_v" >> op_point.txt

let vout = v(rfout)
let ile = @r.xdut.xle.r1[i]
let enable_v = v(enable)
let vccs_v = v(xdut.vccs)
wrdata settle.dat vout ile enable_v vccs_v
.endc
.end
