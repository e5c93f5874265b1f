* rolna_mirror: Q1 bias from the reference current, with ig and ip sinks
.subckt rolna_mirror iref vb1 ig ip vcas vcc gnd

* dominant pole of the beta-helper loop sits here, not on vb1
xcdom iref gnd cap_cmim w=26u l=26u

* Q3: 4 emitters, 1/34 of Q1, carries iref
xq3_1 c3 bq e3 gnd npn13G2 Nx=1
xq3_2 c3 bq e3 gnd npn13G2 Nx=1
xq3_3 c3 bq e3 gnd npn13G2 Nx=1
xq3_4 c3 bq e3 gnd npn13G2 Nx=1

* Q3 cascode from vcas, so that Q3 sees the VCB of Q1. Without it Q3 sits
* at VCB = VBE4, where avalanche halves its base current and Ic1 falls 11%.
xqc3_1 iref vcas c3 gnd npn13G2 Nx=1
xqc3_2 iref vcas c3 gnd npn13G2 Nx=1
xqc3_3 iref vcas c3 gnd npn13G2 Nx=1
xqc3_4 iref vcas c3 gnd npn13G2 Nx=1
* 34 times the DC loss of the 0.9 nH Le coil (1.38 ohm)
xre3 e3 gnd gnd rppd w=4.16u l=0.5u b=0

* ig sink: 4 emitters, same as Q3, 100 uA into the VCB generator
xqg_1 ig bq eg gnd npn13G2 Nx=1
xqg_2 ig bq eg gnd npn13G2 Nx=1
xqg_3 ig bq eg gnd npn13G2 Nx=1
xqg_4 ig bq eg gnd npn13G2 Nx=1
xreg eg gnd gnd rppd w=4.16u l=0.5u b=0

* end dummies of the Q3 and ig row, so that the outer units see the same
* neighbours as the inner ones. All terminals are on gnd, and LVS drops them.
xqd_1 gnd gnd gnd gnd npn13G2 Nx=1
xqd_2 gnd gnd gnd gnd npn13G2 Nx=1

* ip sink: 1 emitter, about 28 uA for the PMOS diode of the generator. Its
* base hangs on vbm, off the matched base line, because at VCB near 1 V its
* avalanche current would make Ic1 follow the supply.
xqp ip vbm ep gnd npn13G2 Nx=1
xrep ep gnd gnd rppd w=1.04u l=0.5u b=0

* beta helper
xq4 vcc iref vbm gnd npn13G2 Nx=1
* about 40 uA for the follower
xrpd vbm gnd gnd rppd w=0.5u l=38u b=0

* shared base line of 8 emitters: 34 (Rb + Rf) / 2, so the base-current
* drop equals that of Q1 at any beta
xrbq vbm bq gnd rppd w=0.5u l=83.4u b=0
* bypass keeps the base-line pole out of the loop
xcbq vbm bq cap_cmim w=10u l=10u

* vb1 filter, outside the loop
xrf vbm vb1 gnd rppd w=1u l=3.6u b=0
xcf_1 vb1 gnd cap_cmim w=22.5u l=22.5u
xcf_2 vb1 gnd cap_cmim w=22.5u l=22.5u
xcf_3 vb1 gnd cap_cmim w=22.5u l=22.5u
xcf_4 vb1 gnd cap_cmim w=22.5u l=22.5u

.ends rolna_mirror
