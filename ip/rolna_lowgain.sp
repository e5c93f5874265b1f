* rolna_lowgain: gain step across Ld, on while low_on is high
.subckt rolna_lowgain c2 vld low_on vcc gnd

* gate drive; it only has to hold the switch's gate, so minimum hv devices
xmpi gate low_on vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmni gate low_on gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch, 480 um in 48 fingers of 10 um: 12 ohm at tt and 16.5 ohm at ss,
* 70 C, 2.35 V, where it stays under 20 ohm; 0.15 pF on c2 when off. The
* drain takes the inner strips, the smaller junction, and faces c2.
xmsw c2 gate mid vcc sg13_hv_pmos w=480u l=0.4u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* rest of the shunt, 19 ohm, on the vld side so that c2 sees only the
* switch's drain. About 31 ohm across Ld in all puts low-gain S21 near -4 dB.
xrsh mid vld gnd rppd w=9.5u l=0.5u b=0

.ends rolna_lowgain
