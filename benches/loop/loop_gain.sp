Rolna bias loop gain by Tian's method
.include @HEADER@
.include @CELLS@
.include @ROOT@/ip/rolna.sp
.include @ROOT@/benches/loads/rolna_load.sp
.option method=gear reltol=1e-4

* supply and bench reference. The operating point and the AC runs take the
* DC values, and the ramp of the power-up transient is set at its run.
vcc vcc 0 dc {vdd}
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}

* high gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k
iref 0 iref dc 100u
rref iref 0 1meg

* ports
vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* When Newton, gmin and source stepping all miss the operating point (the
* HBTs' self-heating stalls from an all-zero start at some box points), a
* transient from a 2 us ramp of the DC sources finds it. The op is still
* compared with the end of the power-up transient at the end.
optran 1 1 1 2n 10u 2u
save v(xdut.vcas) v(xdut.xamp.x) v(xdut.xamp.b1) v(xdut.e1) v(@PATH@.loop_in) i(v.@PATH@.vloop)

* operating point of the AC runs
op
echo "plot = $curplot"
let op_vcas = v(xdut.vcas)
let op_vcb = v(xdut.xamp.x) - v(xdut.xamp.b1)
let op_ve1 = v(xdut.e1)
echo "op_vcas_v = $&op_vcas"
echo "op_vcb_v = $&op_vcb"
echo "op_ve1_v = $&op_ve1"

* voltage injection
ac dec 20 @START@ @STOP@
echo "plot = $curplot"
let vin = v(@PATH@.loop_in)

* current injection
alter @v.@PATH@.vloop[acmag] = 0
alter @i.@PATH@.iloop[acmag] = 1
ac dec 20 @START@ @STOP@
echo "plot = $curplot"

* 1 / (1 + T) = v(loop_in) of the first run less i(vloop) of the second
let t = 1 / (ac1.vin - i(v.@PATH@.vloop)) - 1
let tr = real(t)
let ti = imag(t)
wrdata loop.dat tr ti

* power-up reference
* The ramp goes on only now, so that the operating point and the AC runs
* above take the DC values of the sources.
let supply = @vcc[dc]
let reference = @iref[dc]
alter @vcc[pwl] = [ 0 0 1u $&supply ]
alter @iref[pwl] = [ 0 0 1u $&reference ]
tran 10n 6u
echo "plot = $curplot"
meas tran ramp_vcas avg v(xdut.vcas) from=5.5u to=6u
meas tran ramp_vx avg v(xdut.xamp.x) from=5.5u to=6u
meas tran ramp_vb avg v(xdut.xamp.b1) from=5.5u to=6u
meas tran ramp_ve1 avg v(xdut.e1) from=5.5u to=6u
let ramp_vcb = ramp_vx - ramp_vb
echo "ramp_vcas_v = $&ramp_vcas"
echo "ramp_vcb_v = $&ramp_vcb"
echo "ramp_ve1_v = $&ramp_ve1"
.endc
.end
