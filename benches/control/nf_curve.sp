Rolna noise figure from 2.0 to 2.9 GHz
.include ip/rolna.sp
.include benches/loads/rolna_load.sp

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
iref 0 iref 100u
rref iref 0 1meg

* source and load as in benches/noise.sp
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref rolna

.include benches/fallback.sp

.control
set wr_singlescale
set wr_vecnames
* operating point by optran where stepping misses it (benches/fallback.sp)
optran 1 1 1 10n 10u 2u
noise v(rfout) vsrc lin 37 2.0e9 2.9e9
setplot noise1
let inoise = inoise_spectrum
wrdata nf_curve.dat inoise
.endc
.end
