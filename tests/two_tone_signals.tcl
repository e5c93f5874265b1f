# Two-tone test signals shared by the tests of the two-tone post scripts

set pi [expr {acos(-1.0)}]
set f1 2.436e9
set f2 2.444e9
set options {--f1 2.436e9 --f2 2.444e9 --pin -30 --start 20e-9 --window 250e-9 --drift 0.2 --rload 50}

# A random, strongly non-uniform grid from 0 to 530 ns, with steps from 0.6
# to 5.4 ps. The windows are 20 to 270 ns and 270 to 520 ns.
proc time_grid {seed} {
    expr {srand($seed)}
    set times {}
    set time 0.0
    while {$time < 530e-9} {
        lappend times $time
        set time [expr {$time + 3e-12 * (0.2 + 1.6 * rand())}]
    }
    lappend times 530e-9
    return $times
}

# A grid from 0 to 530 ns whose step swings by depth about its mean with the
# 8 MHz beat of the tones, as a step control that follows the envelope gives.
# Straight pieces then lose a share of each tone that follows the beat, which
# lands in the IM3 bins.
proc beat_grid {step depth} {
    global pi f1 f2
    set times {}
    set time 0.0
    while {$time < 530e-9} {
        lappend times $time
        set time [expr {$time + $step * (1 + $depth * cos(2 * $pi * ($f2 - $f1) * $time))}]
    }
    lappend times 530e-9
    return $times
}

# A cascode VCE of 1.5 V with a 0.2 V ripple and four spikes. Those at 10 and
# 525 ns lie outside both windows, the other two are first and second given.
proc vce_signal {first second} {
    global times pi f1
    set w1 [expr {2 * $pi * $f1}]
    set vce [lmap time $times {expr {1.5 + 0.2 * cos($w1 * $time)}}]
    foreach {time value} [list 10e-9 3.5 100e-9 $first 400e-9 $second 525e-9 3.0] {
        lset vce [lsearch -real -sorted -bisect $times $time] $value
    }
    return $vce
}

# Output power of an amplitude into 50 ohm
proc dbm {amplitude} {
    expr {10 * log10($amplitude ** 2 / 100 / 1e-3)}
}

# Data files that both post scripts refuse: a missing column, a garbled
# number, a nan, data that end before the windows and too few samples.
proc write_refused_inputs {} {
    write_text no_vce.dat " time vout\n 0 0\n 300e-9 0\n"
    write_text garbled.dat " time vout vce2\n 0 0 1\n 1e-9 0.1x 1\n 300e-9 0 1\n"
    write_text nan.dat " time vout vce2\n 0 0 1\n 1e-9 nan 1\n 300e-9 0 1\n"
    write_text short.dat " time vout vce2\n 0 0 1\n 50e-9 0.1 1\n 100e-9 0 1\n"
    write_text sparse.dat " time vout vce2\n 0 0 1\n 150e-9 0.1 1\n 600e-9 0 1\n"
}
