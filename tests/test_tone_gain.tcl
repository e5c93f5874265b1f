# Tests of benches/post/tone_gain.tcl

set suite tone_gain
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Signals

source [file join [file dirname [file normalize [info script]]] two_tone_signals.tcl]
set times [time_grid 23]

# Two tones and two IM3 lines. From 270 ns on, the start of the second window,
# the tones are scaled by later and the lower IM3 line takes low_next.
proc lines_vout {a1 a2 low high {later 1.0} {low_next {}}} {
    global times pi f1 f2
    if {$low_next eq ""} {
        set low_next $low
    }
    set w1 [expr {2 * $pi * $f1}]
    set w2 [expr {2 * $pi * $f2}]
    set wl [expr {2 * $pi * (2 * $f1 - $f2)}]
    set wh [expr {2 * $pi * (2 * $f2 - $f1)}]
    lmap time $times {
        set scale [expr {$time >= 270e-9 ? $later : 1.0}]
        set al [expr {$time >= 270e-9 ? $low_next : $low}]
        expr {$scale * ($a1 * cos($w1 * $time + 0.3) + $a2 * cos($w2 * $time + 1.1))
                + $al * cos($wl * $time + 0.7) + $high * cos($wh * $time + 2.1)}
    }
}

# Tones of 50 and 40 mV out for -30 dBm in: mean output power less pin
set a1 0.05
set a2 0.04
set gain [expr {([dbm $a1] + [dbm $a2]) / 2 + 30}]

# Gain and VCE peak

write_table steady.dat {time vout vce2} \
        [list $times [lines_vout $a1 $a2 2e-4 5e-5] [vce_signal 2.25 2.4]]
write_table early_peak.dat {time vout vce2} \
        [list $times [lines_vout $a1 $a2 2e-4 5e-5] [vce_signal 2.4 2.25]]

test tone_gain-1.1 {gain is the mean of the tone powers less pin} -body {
    set figures [figures [post tone_gain.tcl [list {*}$options steady.dat]]]
    list [near $figures gain_db $gain 0.02] [near $figures gain_next_db $gain 0.02]
} -result {ok ok}

test tone_gain-1.2 {pin enters with its sign} -body {
    set arguments [string map {{--pin -30} {--pin -10}} $options]
    set figures [figures [post tone_gain.tcl [list {*}$arguments steady.dat]]]
    near $figures gain_db [expr {$gain - 20}] 0.02
} -result ok

test tone_gain-1.3 {rload scales the output powers} -body {
    set arguments [string map {{--rload 50} {--rload 25}} $options]
    set figures [figures [post tone_gain.tcl [list {*}$arguments steady.dat]]]
    near $figures gain_db [expr {$gain + 10 * log10(2)}] 0.02
} -result ok

test tone_gain-1.4 {peak VCE over both windows, later one larger} -body {
    set figures [figures [post tone_gain.tcl [list {*}$options steady.dat]]]
    near $figures vce_peak_v 2.4 1e-6
} -result ok

test tone_gain-1.5 {peak VCE over both windows, earlier one larger} -body {
    set figures [figures [post tone_gain.tcl [list {*}$options early_peak.dat]]]
    near $figures vce_peak_v 2.4 1e-6
} -result ok

test tone_gain-1.6 {figures are printed as name = number} -body {
    dict keys [figures [post tone_gain.tcl [list {*}$options steady.dat]]]
} -result {gain_db gain_next_db vce_peak_v}

# Unsettled IM3, settled tones

# The lower IM3 line grows by 6 dB between the windows, which the two-tone
# post script refuses. The tones are steady, so the gain is still read.
write_table im3_growing.dat {time vout vce2} \
        [list $times [lines_vout $a1 $a2 2e-4 5e-5 1.0 4e-4] [vce_signal 2.25 2.4]]

test tone_gain-2.1 {growing IM3: the two-tone script refuses the run} -body {
    failed [post twotone.tcl [list {*}$options im3_growing.dat]] "*not settled*"
} -result ok

test tone_gain-2.2 {growing IM3: the tone gain is still read} -body {
    set figures [figures [post tone_gain.tcl [list {*}$options im3_growing.dat]]]
    list [near $figures gain_db $gain 0.02] [near $figures vce_peak_v 2.4 1e-6]
} -result {ok ok}

# Unsettled tones

# Tones 0.5 dB lower and 0.5 dB higher in the second window
write_table gain_falling.dat {time vout vce2} \
        [list $times [lines_vout $a1 $a2 2e-4 5e-5 [expr {10 ** (-0.5 / 20)}]] [vce_signal 2.25 2.4]]
write_table gain_rising.dat {time vout vce2} \
        [list $times [lines_vout $a1 $a2 2e-4 5e-5 [expr {10 ** (0.5 / 20)}]] [vce_signal 2.25 2.4]]

test tone_gain-3.1 {gain falling by 0.5 dB: refused} -body {
    failed [post tone_gain.tcl [list {*}$options gain_falling.dat]] "*gain moved by -0.5*not settled*"
} -result ok

test tone_gain-3.2 {gain rising by 0.5 dB: refused} -body {
    failed [post tone_gain.tcl [list {*}$options gain_rising.dat]] "*gain moved by 0.5*not settled*"
} -result ok

test tone_gain-3.3 {drift bound of 1 dB lets the 0.5 dB through} -body {
    set arguments [string map {{--drift 0.2} {--drift 1}} $options]
    set figures [figures [post tone_gain.tcl [list {*}$arguments gain_rising.dat]]]
    list [near $figures gain_db $gain 0.02] [near $figures gain_next_db [expr {$gain + 0.5}] 0.02]
} -result {ok ok}

# Refused inputs

write_refused_inputs

test tone_gain-4.1 {missing file} -body {
    failed [post tone_gain.tcl [list {*}$options absent.dat]] "*no data file*"
} -result ok

test tone_gain-4.2 {missing column} -body {
    failed [post tone_gain.tcl [list {*}$options no_vce.dat]] "*no column 'vce2'*"
} -result ok

test tone_gain-4.3 {garbled number} -body {
    failed [post tone_gain.tcl [list {*}$options garbled.dat]] "*line 3*not a finite number*"
} -result ok

test tone_gain-4.4 {nan written by ngspice} -body {
    failed [post tone_gain.tcl [list {*}$options nan.dat]] "*not a finite number*"
} -result ok

test tone_gain-4.5 {window beyond the data} -body {
    failed [post tone_gain.tcl [list {*}$options short.dat]] "*do not cover*"
} -result ok

test tone_gain-4.6 {too few samples} -body {
    failed [post tone_gain.tcl [list {*}$options sparse.dat]] "*samples*"
} -result ok

test tone_gain-4.7 {window not a whole number of cycles} -body {
    set arguments [string map {250e-9 249e-9} $options]
    failed [post tone_gain.tcl [list {*}$arguments steady.dat]] "*whole number*"
} -result ok

test tone_gain-4.8 {missing option} -body {
    set arguments [string map {{--pin -30} {}} $options]
    failed [post tone_gain.tcl [list {*}$arguments steady.dat]] "*missing option --pin*"
} -result ok

# Operating point

write_op_point op_typical.txt 3.37 0.30
write_op_point op_vcb_high.txt 3.37 0.46

test tone_gain-5.1 {operating point inside its windows} -body {
    set figures [figures [post tone_gain.tcl [list {*}$options --op op_typical.txt {*}$op_windows \
            steady.dat]]]
    near $figures gain_db $gain 0.02
} -result ok

test tone_gain-5.2 {VCB above its window} -body {
    failed [post tone_gain.tcl [list {*}$options --op op_vcb_high.txt {*}$op_windows steady.dat]] \
            "*outside its window: vcb_v = 0.46 V*"
} -result ok

file delete -force $work
cleanupTests
