Rolna single-tone compression at 2.44 GHz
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

vtone src 0 dc 0 sin(0 20m 2.44e9)
rsrc src rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.save v(rfout) v(xdut.c2) v(xdut.xamp.x) @r.xdut.xle.r1[i] v(xdut.xamp.b1)

.control
set wr_singlescale
set wr_vecnames
* operating point by optran where stepping misses it, as in benches/fallback.sp
optran 1 1 1 2n 10u 2u

* one transient a level from the operating point, read over 250 to 300 ns
* Each level runs to 300 ns because a strong tone about doubles the average
* current of Q1, and the DC at b1 that carries it settles through Cin and Rb
* with a time constant near 50 ns at slow_cold.
let index = 0
set suffix = ".dat"
foreach pin -30 -20 -17 -15 -13 -11 -10 -9 -8 -7 -6 -5 -4 -2 0
  let index = index + 1
  let emf = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vtone[sin] = [ 0 $&emf 2.44e9 ]
  tran 5p 300n 0 5p
  let vout = v(rfout)
  let vce2 = v(xdut.c2) - v(xdut.xamp.x)
  let pin_dbm = 0 * vout + $pin
  wrdata compression_$&index$suffix vout vce2 pin_dbm
  if index = 1
    let ic1 = 1e3 * @r.xdut.xle.r1[i][0]
    let vcb = v(xdut.xamp.x)[0] - v(xdut.xamp.b1)[0]
    echo "ic1_ma = $&ic1"
    echo "vcb_v = $&vcb"
  end
end
.endc
.end
