* rolna_amp: input and cascode HBTs with the input and output networks
.subckt rolna_amp gin e1 c2 rfout vb1 vcas vld vcc gnd

* input DC block, 16 units of 29 um (one MIM holds 5,625 um2 at most),
* large so that it does not move the input resonance
xcin_1 gin b1 cap_cmim w=29u l=29u
xcin_2 gin b1 cap_cmim w=29u l=29u
xcin_3 gin b1 cap_cmim w=29u l=29u
xcin_4 gin b1 cap_cmim w=29u l=29u
xcin_5 gin b1 cap_cmim w=29u l=29u
xcin_6 gin b1 cap_cmim w=29u l=29u
xcin_7 gin b1 cap_cmim w=29u l=29u
xcin_8 gin b1 cap_cmim w=29u l=29u
xcin_9 gin b1 cap_cmim w=29u l=29u
xcin_10 gin b1 cap_cmim w=29u l=29u
xcin_11 gin b1 cap_cmim w=29u l=29u
xcin_12 gin b1 cap_cmim w=29u l=29u
xcin_13 gin b1 cap_cmim w=29u l=29u
xcin_14 gin b1 cap_cmim w=29u l=29u
xcin_15 gin b1 cap_cmim w=29u l=29u
xcin_16 gin b1 cap_cmim w=29u l=29u

* base feed, small for low base impedance at 8 MHz, large enough for noise
xrb vb1 b1 gnd rppd w=1u l=5.6u b=0

* Q1: 136 emitters at 25 uA each, the same density as the 4-emitter Q3
xq1_1 x b1 e1 gnd npn13G2 Nx=8
xq1_2 x b1 e1 gnd npn13G2 Nx=8
xq1_3 x b1 e1 gnd npn13G2 Nx=8
xq1_4 x b1 e1 gnd npn13G2 Nx=8
xq1_5 x b1 e1 gnd npn13G2 Nx=8
xq1_6 x b1 e1 gnd npn13G2 Nx=8
xq1_7 x b1 e1 gnd npn13G2 Nx=8
xq1_8 x b1 e1 gnd npn13G2 Nx=8
xq1_9 x b1 e1 gnd npn13G2 Nx=8
xq1_10 x b1 e1 gnd npn13G2 Nx=8
xq1_11 x b1 e1 gnd npn13G2 Nx=8
xq1_12 x b1 e1 gnd npn13G2 Nx=8
xq1_13 x b1 e1 gnd npn13G2 Nx=8
xq1_14 x b1 e1 gnd npn13G2 Nx=8
xq1_15 x b1 e1 gnd npn13G2 Nx=8
xq1_16 x b1 e1 gnd npn13G2 Nx=8
xq1_17 x b1 e1 gnd npn13G2 Nx=8

* Cex sets Ct = Cpi + Cex near 1.7 pF, the IIP3 and NF trade
xcex b1 e1 cap_cmim w=30u l=30u

* Q2: same size as Q1, so that the 4-emitter replica in rolna_vcb matches its density
xq2_1 c2 vcas x gnd npn13G2 Nx=8
xq2_2 c2 vcas x gnd npn13G2 Nx=8
xq2_3 c2 vcas x gnd npn13G2 Nx=8
xq2_4 c2 vcas x gnd npn13G2 Nx=8
xq2_5 c2 vcas x gnd npn13G2 Nx=8
xq2_6 c2 vcas x gnd npn13G2 Nx=8
xq2_7 c2 vcas x gnd npn13G2 Nx=8
xq2_8 c2 vcas x gnd npn13G2 Nx=8
xq2_9 c2 vcas x gnd npn13G2 Nx=8
xq2_10 c2 vcas x gnd npn13G2 Nx=8
xq2_11 c2 vcas x gnd npn13G2 Nx=8
xq2_12 c2 vcas x gnd npn13G2 Nx=8
xq2_13 c2 vcas x gnd npn13G2 Nx=8
xq2_14 c2 vcas x gnd npn13G2 Nx=8
xq2_15 c2 vcas x gnd npn13G2 Nx=8
xq2_16 c2 vcas x gnd npn13G2 Nx=8
xq2_17 c2 vcas x gnd npn13G2 Nx=8

* cascode base decoupling, 16 ohm at 2.44 GHz
xccas_1 vcas gnd cap_cmim w=26u l=26u
xccas_2 vcas gnd cap_cmim w=26u l=26u
xccas_3 vcas gnd cap_cmim w=26u l=26u
xccas_4 vcas gnd cap_cmim w=26u l=26u
* damping branch against the wiring inductance of the decoupling
xcdamp_1 vcas nd cap_cmim w=26u l=26u
xcdamp_2 vcas nd cap_cmim w=26u l=26u
xcdamp_3 vcas nd cap_cmim w=26u l=26u
xcdamp_4 vcas nd cap_cmim w=26u l=26u
xrdamp nd gnd gnd rppd w=8u l=0.5u b=0

* output match: series Cs and shunt Cp lift the port to about 100 ohm at c2
xcs c2 rfout cap_cmim w=22u l=22u
xcp rfout gnd cap_cmim w=20u l=20u

* Ld feed: 0.1 V off the supply, so Q2 stays under 1.6 V at the top of the box
xrld vcc vld gnd rppd w=8u l=1u b=0
* supply decoupling of the Ld feed
xcvld_1 vld gnd cap_cmim w=20u l=20u
xcvld_2 vld gnd cap_cmim w=20u l=20u
xcvld_3 vld gnd cap_cmim w=20u l=20u
xcvld_4 vld gnd cap_cmim w=20u l=20u
xcvld_5 vld gnd cap_cmim w=20u l=20u
xcvld_6 vld gnd cap_cmim w=20u l=20u
xcvld_7 vld gnd cap_cmim w=20u l=20u
xcvld_8 vld gnd cap_cmim w=20u l=20u
xcvld_9 vld gnd cap_cmim w=20u l=20u
xcvld_10 vld gnd cap_cmim w=20u l=20u
xcvld_11 vld gnd cap_cmim w=20u l=20u
xcvld_12 vld gnd cap_cmim w=20u l=20u
xcvld_13 vld gnd cap_cmim w=20u l=20u
xcvld_14 vld gnd cap_cmim w=20u l=20u
xcvld_15 vld gnd cap_cmim w=20u l=20u
xcvld_16 vld gnd cap_cmim w=20u l=20u

.ends rolna_amp
