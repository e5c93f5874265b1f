* rolna_vcb: cascode base-bias generator, holds VCB of Q1 at ig * Rset
.subckt rolna_vcb vcas ig ip vcc gnd

* PMOS diode for the 25 uA ip sink; wide, so the pull-up saturates with 0.1 V of headroom
xmp0 ip ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u

* pull-up, 9 units: ig plus the Qs current plus the cascode base current
xmp1 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp2 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp3 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp4 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp5 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp6 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp7 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp8 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmp9 vcas ip vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u

* row-end dummies of the PMOS row, off with every terminal on vcc
xmpd_1 vcc vcc vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u
xmpd_2 vcc vcc vcc vcc sg13_hv_pmos w=40u l=1u ng=8 as=17p ad=12p ps=16.8u pd=4.8u

* Q2 replica, 4 emitters at the density of Q2
xqr_1 vcas vcas y gnd npn13G2 Nx=1
xqr_2 vcas vcas y gnd npn13G2 Nx=1
xqr_3 vcas vcas y gnd npn13G2 Nx=1
xqr_4 vcas vcas y gnd npn13G2 Nx=1

* Rset: VCB = ig * Rset = 100 uA * 3 kohm
xrset y ig gnd rppd w=1u l=11.3u b=0

* Qs: shunt HBT, 4 emitters at the density of Q1
xqs_1 vcas ig gnd gnd npn13G2 Nx=1
xqs_2 vcas ig gnd gnd npn13G2 Nx=1
xqs_3 vcas ig gnd gnd npn13G2 Nx=1
xqs_4 vcas ig gnd gnd npn13G2 Nx=1

* row-end dummies of the HBT row, every terminal on gnd
xqd_1 gnd gnd gnd gnd npn13G2 Nx=1
xqd_2 gnd gnd gnd gnd npn13G2 Nx=1

.ends rolna_vcb
