Rolna model bench: mirror and generator admittances at the difference frequency
@COMMON@
* the bias runs from vccs, after the mode control's supply switch
vcc vcc 0 @VCCS@
iref 0 iref 100u
rref iref 0 1meg
xmirror iref vb1 ig ip vcas vcc 0 rolna_mirror
xvcb vcas ig ip vcc 0 rolna_vcb
vport_vb1 vb1 0 dc @VB1@ ac 0
vport_vcas vcas 0 dc @VCAS@ ac 0
@WIRES@
* At fast_hot, dynamic gmin stepping from the default gmin runs into a
* singular matrix, and only true gmin stepping then finds the point. With
* 1e-10 S the dynamic stepping completes, and the admittances move by 1e-6.
.option gmin=1e-10

.control
op
let bias_ig = v(ig)
let bias_ip = v(ip)
echo "bias_ig = $&bias_ig"
echo "bias_ip = $&bias_ip"
alter @vport_vb1[acmag] = 1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let y = -i(vport_vb1)
let y_vb1_re = real(y)
let y_vb1_im = imag(y)
echo "y_vb1_re = $&y_vb1_re"
echo "y_vb1_im = $&y_vb1_im"
alter @vport_vb1[acmag] = 0
alter @vport_vcas[acmag] = 1
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 1e10
let yr = real(-i(vport_vcas))
let yi = imag(-i(vport_vcas))
wrdata generator.dat yr yi
.endc
.end
