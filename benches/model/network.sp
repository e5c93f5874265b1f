Rolna model bench: admittances of the amp's passive network and the coils
@COMMON@
.include @ROOT@/ip/rolna_coil.sp
@PASSIVE@
xpassive gin e1 c2 rfout vb1 vcas 0 0 b1 x nd rolna_amp_passive
@SOURCES@
@WIRES@
@COILS@
.control
@COMMANDS@
.endc
.end
