* Test case: three cells in the form of extracted netlists, written for the noise split tests
* rolna_amp, a few devices in the extracted form
.subckt rolna_amp gin e1 c2 rfout vb1 vcas vcc gnd
X0 gin b1 cap_cmim l=29u w=29u
X1 b1 vb1 gnd rppd l=5.6u w=1u b=0
X2 nd gnd gnd rppd l=0.5u w=8u b=0
X3 c2 vcas x gnd npn13g2 nx=8
X4 x b1 e1 gnd npn13g2 nx=8
X5 x b1 e1 gnd npn13g2 nx=8
Rfloat0 net_1 0 1e15
.ends rolna_amp

* rolna_mirror, a few devices in the extracted form
.subckt rolna_mirror iref vb1 ig ip vcas vcc gnd
X0 vbm gnd gnd rppd l=38u w=0.5u b=0
.ends rolna_mirror

* rolna_vcb, a few devices in the extracted form
.subckt rolna_vcb vcas ig ip vcc gnd
X0 vcas ip
+ vcc vcc sg13_hv_pmos w=5u l=1u ad=0.95p pd=5.38u as=0.95p ps=5.38u
.ends rolna_vcb
