* Rolna model in the two-tone fixture of benches/twotone.sp
.include @HEADER@
.include @CARD@
.include @ROOT@/benches/loads/rolna_load.sp
.option reltol=@RELTOL@

vlv vdd_lv 0 {vdd_lv}

* 20 mV EMF per tone is -30 dBm available from 50 ohm
vtone1 src1 0 dc 0 sin(0 20m 2.436e9)
vtone2 src2 src1 dc 0 sin(0 20m 2.444e9)
rsrc src2 rfin 50
rload rfout 0 50
xmix rfout vdd_lv 0 rolna_mixer_input

nlna rfin rfout vce 0 rolna_card
rvce vce 0 1meg

.save v(rfout) v(vce)
