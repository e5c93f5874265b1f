Rolna low gain: compression at 2.44 GHz and VCE peaks with two tones at -10 dBm each
.include ip/rolna.sp
.include benches/loads/rolna_load.sp
.option reltol=1e-4

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}
iref 0 iref 100u
rref iref 0 1meg

* low gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 {vdd_lv}
rlg low_gain_drive low_gain 2k

vtone1 src1 0 dc 0 sin(0 20m 2.44e9)
vtone2 src2 src1 dc 0 sin(0 0 2.444e9)
rsrc src2 rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.include benches/include/vce_save.inc
.save v(rfout) v(xdut.xamp.b1) @r.xdut.xle.r1[i]

.control
set wr_singlescale
set wr_vecnames
* operating point by optran where stepping misses it, as in benches/fallback.sp
optran 1 1 1 2n 10u 2u

* one transient a level from the operating point, read over 150 to 200 ns
let index = 0
set suffix = ".dat"
foreach pin -30 -15 -10
  let index = index + 1
  let emf = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vtone1[sin] = [ 0 $&emf 2.44e9 ]
  tran 20p 200n 0 20p
  let vout = v(rfout)
  let vce2 = v(xdut.c2) - v(xdut.xamp.x)
  let pin_dbm = 0 * vout + $pin
  wrdata compression_$&index$suffix vout vce2 pin_dbm
  if index = 1
    let ic1_ma = 1e3 * @r.xdut.xle.r1[i][0]
    let vcb_v = v(xdut.xamp.x)[0] - v(xdut.xamp.b1)[0]
    echo "ic1_ma = $&ic1_ma"
    echo "vcb_v = $&vcb_v"
    echo "ic1_ma = $&ic1_ma" > op_point.txt
    echo "vcb_v = $&vcb_v" >> op_point.txt
  end
end

* two tones at -10 dBm each, one whole beat of 125 ns after 20 ns
alter @vtone1[sin] = [ 0 0.2 2.436e9 ]
alter @vtone2[sin] = [ 0 0.2 2.444e9 ]
tran 20p 150n 0 20p
let vce_from = 20n
let vce_to = 150n
.include benches/include/vce_peak.inc
.endc
.end
