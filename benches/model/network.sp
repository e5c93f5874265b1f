Rolna model bench: admittances of the amp's passive network and the coils
@COMMON@
.include @ROOT@/ip/rolna_coil.sp
@PASSIVE@
@CALL@
@SOURCES@
@WIRES@
@COILS@
.control
@COMMANDS@
.endc
.end
