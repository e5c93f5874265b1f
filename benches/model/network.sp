Rolna model bench: admittances of the amp's passive network and the coils
@COMMON@
.include @ROOT@/ip/rolna_coil.sp
@PASSIVE@
@CALL@
* Low-gain switch, off. Its n-well sits 0.1 V above c2 and vld, as it does
* in use, and its gate, which the inverter holds at the supply, is an AC
* ground here too.
xlow c2 vld 0 low_vcc 0 rolna_lowgain
vlow_vcc low_vcc 0 0.1
cgate xlow.gate 0 1n
@SOURCES@
@WIRES@
@COILS@
.control
@COMMANDS@
.endc
.end
