* rolna: the whole LNA with its three coils and the mode control
.include rolna_coil.sp
.include rolna_ctrl.sp
.include rolna_lowgain.sp
.subckt rolna rfin rfout vcc gnd iref enable low_gain vdd_lv

xlg rfin gin rolna_coil l=1.8n q=10
xle e1 gnd rolna_coil l=0.9n q=10
* Ld is tuned with the gain step (rolna_lowgain) on c2 and off, for an S21 peak
* at 2.44 GHz at tt. Without that switch the tank peaks near 2.59 GHz.
xld vld c2 rolna_coil l=3.8n q=10

xctrl enable low_gain vdd_lv iref irefm vb1 vcas ig ip vccs low_on vcc gnd rolna_ctrl
xamp gin e1 c2 rfout vb1 vcas vld vccs gnd rolna_amp
xmirror irefm vb1 ig ip vcas vccs gnd rolna_mirror
xvcb vcas ig ip vccs gnd rolna_vcb
xlow c2 vld low_on vcc gnd rolna_lowgain

* estimated wire loads between blocks and to the coils
cwgin gin gnd 40f
cwe1 e1 gnd 40f
cwc2 c2 gnd 40f
cwvld vld gnd 40f
cwvb1 vb1 gnd 20f
cwvcas vcas gnd 30f
cwig ig gnd 20f
cwip ip gnd 20f
cwiref irefm gnd 20f
cwvccs vccs gnd 60f
cwlow low_on gnd 20f
.ends rolna
