* Rolna lumped coil model, Q fixed at 2.44 GHz
.subckt rolna_coil a b l=1n q=10
* series loss for the given Q at 2.44 GHz; it is also the DC resistance
l1 a m {l}
r1 m b {2*3.14159265*2.44e9*l/q}
.ends rolna_coil
