Rolna gain change from high to low and back with a -40 dBm tone at 2.44 GHz
.include ip/rolna.sp
.include benches/loads/rolna_load.sp

* Trapezoidal steps, as in the wake-up bench
.option method=trap reltol=1e-4

vcc vcc 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}
iref 0 iref pwl(0 0 1u 100u)
rref iref 0 1meg

* high gain from the start, low gain from 3 us to 3.35 us
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 pwl(0 0 3u 0 3.002u {vdd_lv} 3.35u {vdd_lv} 3.352u 0)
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

.save v(rfout) @r.xdut.xle.r1[i] v(xdut.xamp.x) v(xdut.xamp.b1)

.control
set wr_singlescale
set wr_vecnames
tran 2n 3.7u

* high-gain operating point before the change
meas tran ile avg @r.xdut.xle.r1[i] from=2.8u to=2.9u
meas tran vx avg v(xdut.xamp.x) from=2.8u to=2.9u
meas tran vb avg v(xdut.xamp.b1) from=2.8u to=2.9u
let ic1_ma = 1e3 * ile
let vcb_v = vx - vb
echo "ic1_ma = $&ic1_ma"
echo "vcb_v = $&vcb_v"
echo "ic1_ma = $&ic1_ma" > op_point.txt
echo "vcb_v = $&vcb_v" >> op_point.txt

let vout = v(rfout)
let ile = @r.xdut.xle.r1[i]
wrdata settle.dat vout ile
.endc
.end
