* rolna: the whole LNA with its three coils
.include rolna_coil.sp
.subckt rolna rfin rfout vcc gnd iref

xlg rfin gin rolna_coil l=1.8n q=10
xle e1 gnd rolna_coil l=0.9n q=10
* Ld is 4.8 nH, because the 9.6 pF that decouples vld sits in series with it
xld vld c2 rolna_coil l=4.8n q=10

xamp gin e1 c2 rfout vb1 vcas vld vcc gnd rolna_amp
xmirror iref vb1 ig ip vcas vcc gnd rolna_mirror
xvcb vcas ig ip vcc gnd rolna_vcb

* estimated wire loads between blocks and to the coils
cwgin gin gnd 40f
cwe1 e1 gnd 40f
cwc2 c2 gnd 40f
cwvld vld gnd 40f
cwvb1 vb1 gnd 20f
cwvcas vcas gnd 30f
cwig ig gnd 20f
cwip ip gnd 20f
.ends rolna
