Rolna noise contributions at 2.44 GHz
.include ip/rolna.sp
.include benches/loads/rolna_load.sp

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vlvip vdd_lv_ip 0 {vdd_lv}

* high gain, through a 1.2 V gate's output resistance
ven enable_drive 0 {vdd_lv}
ren enable_drive enable 2k
vlg low_gain_drive 0 0
rlg low_gain_drive low_gain 2k
iref 0 iref 100u
rref iref 0 1meg

* source and load as in benches/noise.sp
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0
xmix rfout vdd_lv 0 rolna_mixer_input

xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna

.include benches/fallback.sp

.control
* operating point by optran where stepping misses it (benches/fallback.sp)
optran 1 1 1 2n 10u 2u
* One point with a summary, so that the plot holds the output density of
* every noise generator next to the total.
noise v(rfout) vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
print all > contributions.txt
.endc
.end
