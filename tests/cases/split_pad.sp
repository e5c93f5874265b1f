* Two series resistors between a 50 ohm source and a noiseless load, for the noise split
.temp 16.85

.subckt pad a b
* named like an extraction, so only the nodes tell them apart
r2 a m 25
r1 m b 50
.ends pad

vsrc src 0 dc 0 ac 1
rsrc src in 50
xpad in out pad
rload out 0 50 noisy=0

.control
set num_threads=1
set numdgt=10
noise v(out) vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
print all > contributions.txt
.endc
.end
