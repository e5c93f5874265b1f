* hand-made core in the form of a signoff run deck, for the noise groups of the LNA
.include noise_split_cells.spice
.include /nokit/models/cornerHBT.lib
.subckt rolna_coil a b l=1n q=10
l1 a m {l}
r1 m b {2*3.14159265*2.44e9*l/q}
.ends rolna_coil
.subckt rolna rfin rfout vcc gnd iref
xlg rfin gin rolna_coil l=1.8n q=10
xle e1 gnd rolna_coil l=0.9n q=10
xld vcc c2 rolna_coil l=4n q=10
xamp gin e1 c2 rfout vb1 vcas vcc gnd rolna_amp
xmirror iref vb1 ig ip vcas vcc gnd rolna_mirror
xvcb vcas ig ip vcc gnd rolna_vcb
.ends rolna
.subckt rolna_mixer_input rfout vdd_lv gnd
xrt vdd_lv g gnd rppd w=0.5u l=20u b=0
.ends rolna_mixer_input
vcc vcc 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0
rstray rfin 0 1g
xmix rfout vdd_lv 0 rolna_mixer_input
xdut rfin rfout vcc 0 iref rolna
.control
noise v(rfout) vsrc lin 1 2.44e9 2.44e9 1
.endc
.end
