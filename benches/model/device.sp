Rolna model bench: Q1 and Q2 as devices
@COMMON@
@DEVICES@
* Base-current differences of a few nA carry M - 1. Gear integration keeps
* the thermal step free of the ringing that trapezoidal integration leaves
* in the capacitive currents.
.option reltol=1e-6 abstol=1e-15 method=gear

* Q1 with its terminal voltages held
vbase b 0 dc @VBE@ ac 0
vcollector c 0 dc @VCB@ ac 0
xq1 c b 0 0 q1_group

* Q1 with its emitter current held
vforced bf 0 dc @VBE@
vforced_c cf 0 dc @VCB@
iforced ef 0 dc @IE@
xq1_forced cf bf ef 0 q1_group

* Q2 at its operating point, with its collector-substrate bias
vcascode_b b2 0 dc @VCAS@
vcascode_c c2 0 dc @C2@ ac 0
vcascode_e e2 0 dc @X@
xq2 c2 b2 e2 0 q2_group

* Q1 with a step on its collector voltage, for the self-heating
@STEP@

.control
@COMMANDS@
.endc
.end
