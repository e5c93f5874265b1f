Rolna model bench: operating point of the whole LNA from a supply ramp
@COMMON@
.include @ROOT@/ip/rolna.sp
.include @ROOT@/benches/loads/rolna_load.sp
.option method=gear reltol=1e-4

vcc vcc 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}

* high gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k
iref 0 iref pwl(0 0 1u 100u)
rref iref 0 1meg

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.save v(xdut.vb1) v(xdut.xamp.b1) v(xdut.e1) v(xdut.xamp.x) v(xdut.c2) v(xdut.vcas) v(xdut.ig) v(xdut.ip) v(xdut.vccs) @r.xdut.xle.r1[i]

.control
tran 10n 6u
meas tran op_vb1 avg v(xdut.vb1) from=5.5u to=6u
meas tran op_b1 avg v(xdut.xamp.b1) from=5.5u to=6u
meas tran op_e1 avg v(xdut.e1) from=5.5u to=6u
meas tran op_x avg v(xdut.xamp.x) from=5.5u to=6u
meas tran op_c2 avg v(xdut.c2) from=5.5u to=6u
meas tran op_vcas avg v(xdut.vcas) from=5.5u to=6u
meas tran op_ie1 avg @r.xdut.xle.r1[i] from=5.5u to=6u
meas tran op_ig avg v(xdut.ig) from=5.5u to=6u
meas tran op_ip avg v(xdut.ip) from=5.5u to=6u
meas tran op_vccs avg v(xdut.vccs) from=5.5u to=6u
echo "op_vb1 = $&op_vb1"
echo "op_b1 = $&op_b1"
echo "op_e1 = $&op_e1"
echo "op_x = $&op_x"
echo "op_c2 = $&op_c2"
echo "op_vcas = $&op_vcas"
echo "op_ie1 = $&op_ie1"
echo "op_ig = $&op_ig"
echo "op_ip = $&op_ip"
echo "op_vccs = $&op_vccs"
.endc
.end
