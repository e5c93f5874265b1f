* rolna_ctrl: mode inputs, reference detector and the off-state switches
.subckt rolna_ctrl enable low_gain vdd_lv iref irefm vb1 vcas ig ip vccs low_on vcc gnd

* enable input on vdd_lv
xmpe1 enable_b enable vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmne1 enable_b enable gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpe2 enable_lv enable_b vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmne2 enable_lv enable_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low_gain input on vdd_lv
xmpg1 low_b low_gain vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng1 low_b low_gain gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpg2 low_lv low_b vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng2 low_lv low_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Level shifters to vcc. Each output is pulled up by a weak PMOS and pulled
* down only by a gate driven from vdd_lv, so with vdd_lv absent both read
* "disabled". The pull-ups draw current only while the amplifier is on.
xmps1 disabled gnd vcc vcc sg13_hv_pmos w=0.3u l=20u as=0.14p ad=0.14p ps=1.5u pd=1.5u
xmns1 disabled enable_lv gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmps2 low_off gnd vcc vcc sg13_hv_pmos w=0.3u l=20u as=0.14p ad=0.14p ps=1.5u pd=1.5u
xmns2a low_off low_lv low_mid gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmns2b low_mid enable_lv gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tied to vcc, so both outputs rise with the supply and start disabled
xcls1 vcc disabled cap_cmim w=5u l=5u
xcls2 vcc low_off cap_cmim w=5u l=5u

* enabled = not disabled
xmpi1 enabled disabled vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmni1 enabled disabled gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reference detector on the iref pin, ahead of the mirror. The pin sits at
* about 1.7 V in use and 1.2 V on the steering resistor in off, and falls
* to ground through xrdef when no reference flows. xmnd3 lowers the
* threshold once a reference is seen (hysteresis), and the weak pull-up
* into xcdet takes about 0.3 us to report a lost reference, so the dip on
* the pin when the pass switch closes is ridden through. xcdet goes to vcc,
* so the detector powers up reading no reference.
xmpd sensed gnd vcc vcc sg13_hv_pmos w=0.3u l=20u as=0.14p ad=0.14p ps=1.5u pd=1.5u
xmnd1 sensed iref sense_mid gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd3 sensed iref sense_mid2 gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnd4 sense_mid2 reference_ok sense_mid gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd2 sense_mid enabled gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcdet vcc sensed cap_cmim w=10u l=10u
xmpi2 reference_ok sensed vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmni2 reference_ok sensed gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* defined pin level without a reference, 2 Mohm (0.85% of Ic1 in use)
xrdef_1 iref def_mid gnd rhigh w=0.5u l=338u b=0
xrdef_2 def_mid gnd gnd rhigh w=0.5u l=338u b=0

* hold = not (enabled and reference_ok)
xmph1 hold enabled vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmph2 hold reference_ok vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnh1 hold enabled hold_mid gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnh2 hold_mid reference_ok gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low_on = not (hold or low_off)
xmpl1 low_on_mid hold vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpl2 low_on low_off low_on_mid vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnl1 low_on hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnl2 low_on low_off gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Off runs in two steps. hold cuts vccs at once, while the bias still
* conducts and pulls every collector down with the supply. About 0.4 us
* later hold_late grounds the bias nets and steers the reference, so no
* inner collector is left charged near the supply. On the way back both
* release together.
xmplt late on vcc vcc sg13_hv_pmos w=0.3u l=20u as=0.14p ad=0.14p ps=1.5u pd=1.5u
xmnlt late on gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclt vcc late cap_cmim w=10u l=10u
xmpi3 late_b late vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmni3 late_b late gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpi4 hold_late late_b vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmni4 hold_late late_b gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reference path. In use the pass switch feeds the mirror. In off the pin
* is steered to ground through xrsteer, which keeps it near 1.2 V for the
* detector, and the mirror's input is grounded.
xmpass irefm hold_late iref vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=4.4p ad=3.4p ps=24.4u pd=10.8u
xrsteer iref steer gnd rppd w=0.5u l=22u b=0
xmsteer steer hold_late gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgm irefm hold_late gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Q1 off through its base feed
xmgb vb1 hold_late gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Bias and output supply. The amplifier, mirror and generator run from
* vccs, so in off every HBT collector falls with it and no VCE can build.
* The switch gate is pulled down by a long NMOS against its own 3 pF, so
* vccs ramps over about 0.3 us on the way up. A faster ramp lets the
* reference lift irefm before vcas follows, and Qc3 then sees 2.2 V at
* slow_cold. The gate is pulled up hard, so off cuts the supply at once.
xmpsw vccs power_gate vcc vcc sg13_hv_pmos w=1200u l=0.45u ng=60 as=510p ad=360p ps=1320u pd=720u
xmpo on hold vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno on hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg power_gate on vcc vcc sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmng power_gate on gnd gnd sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgs vccs hold gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inner bias nets held at ground in off
xmgv vcas hold_late gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgi ip hold_late gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgg ig hold_late gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends rolna_ctrl
