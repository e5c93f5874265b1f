# Tests of benches/post/twotone.tcl

set suite twotone
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Signals

source [file join [file dirname [file normalize [info script]]] two_tone_signals.tcl]
set times [time_grid 17]

# Memoryless cubic driven by two tones of amplitude x each.
proc cubic_vout {x a1 a3} {
    global times pi f1 f2
    set w1 [expr {2 * $pi * $f1}]
    set w2 [expr {2 * $pi * $f2}]
    lmap time $times {
        set input [expr {$x * cos($w1 * $time + 0.3) + $x * cos($w2 * $time + 1.1)}]
        expr {$a1 * $input + $a3 * $input ** 3}
    }
}

# Two tones and two IM3 lines of chosen amplitudes. The IM3 lines take the
# amplitudes low_next and high_next from 270 ns on, the start of the second window.
proc lines_vout {a1 a2 low high {low_next {}} {high_next {}}} {
    global times pi f1 f2
    if {$low_next eq ""} {
        set low_next $low
        set high_next $high
    }
    set w1 [expr {2 * $pi * $f1}]
    set w2 [expr {2 * $pi * $f2}]
    set wl [expr {2 * $pi * (2 * $f1 - $f2)}]
    set wh [expr {2 * $pi * (2 * $f2 - $f1)}]
    lmap time $times {
        set later [expr {$time >= 270e-9}]
        set al [expr {$later ? $low_next : $low}]
        set ah [expr {$later ? $high_next : $high}]
        expr {$a1 * cos($w1 * $time + 0.3) + $a2 * cos($w2 * $time + 1.1)
                + $al * cos($wl * $time + 0.7) + $ah * cos($wh * $time + 2.1)}
    }
}

set vce [vce_signal 2.25 2.4]

# Cubic

# The cubic sees the input port voltage of a matched amplifier, so each tone
# has amplitude x = sqrt(2 * 50 * P) with P the available power per tone
# (-30 dBm gives x = 10 mV). The IM3 and extrapolated tone amplitudes meet at
# x_ip = sqrt(4 a1 / (3 |a3|)), so IIP3 = 10 log10(x_ip^2 / (2 * 50) / 1 mW).
# We pick a3 for an IIP3 of 0 dBm (x_ip^2 = 0.1 V^2). At this 30 dB backoff
# compression of the tones moves the measured IIP3 by only -0.013 dB.
set x 0.01
set a1 5.0
set a3 [expr {-4 * $a1 / (3 * 0.1)}]
write_table cubic.dat {time vout vce2} [list $times [cubic_vout $x $a1 $a3] $vce]

test twotone-1.1 {cubic IIP3 matches the closed form} -body {
    set figures [figures [post twotone.tcl [list {*}$options cubic.dat]]]
    list [near $figures iip3_dbm 0.0 0.1] [near $figures iip3_low_dbm 0.0 0.1] \
            [near $figures iip3_high_dbm 0.0 0.1]
} -result {ok ok ok}

test twotone-1.2 {cubic gain is 20 log10 a1} -body {
    set figures [figures [post twotone.tcl [list {*}$options cubic.dat]]]
    near $figures gain_db [expr {20 * log10($a1)}] 0.05
} -result ok

test twotone-1.3 {peak VCE is the larger of the two windows, later one larger} -body {
    set figures [figures [post twotone.tcl [list {*}$options cubic.dat]]]
    near $figures vce_peak_v 2.4 1e-6
} -result ok

write_table cubic_early_peak.dat {time vout vce2} \
        [list $times [cubic_vout $x $a1 $a3] [vce_signal 2.4 2.25]]

test twotone-1.4 {peak VCE is the larger of the two windows, earlier one larger} -body {
    set figures [figures [post twotone.tcl [list {*}$options cubic_early_peak.dat]]]
    near $figures vce_peak_v 2.4 1e-6
} -result ok

test twotone-1.5 {figures are printed as name = number} -body {
    dict keys [figures [post twotone.tcl [list {*}$options [file join $work cubic.dat]]]]
} -result {gain_db iip3_dbm iip3_low_dbm iip3_high_dbm vce_peak_v iip3_next_dbm}

test twotone-1.6 {steady cubic: the next window gives the same IIP3} -body {
    set figures [figures [post twotone.tcl [list {*}$options cubic.dat]]]
    near $figures iip3_next_dbm 0.0 0.1
} -result ok

# Unequal sides

# Tones of 50 and 40 mV, so a lower IM3 paired with f2 instead of f1 moves
# the result by 1 dB.
set a1_line 0.05
set a2_line 0.04
write_table low_worse.dat {time vout vce2} [list $times [lines_vout $a1_line $a2_line 2e-4 5e-5] $vce]
write_table high_worse.dat {time vout vce2} [list $times [lines_vout $a1_line $a2_line 5e-5 2e-4] $vce]

test twotone-2.1 {lower IM3 stronger: the lower side is reported} -body {
    set figures [figures [post twotone.tcl [list {*}$options low_worse.dat]]]
    set low [expr {-30 + 10 * log10($a1_line / 2e-4)}]
    set high [expr {-30 + 10 * log10($a2_line / 5e-5)}]
    list [near $figures iip3_low_dbm $low 0.1] [near $figures iip3_high_dbm $high 0.1] \
            [near $figures iip3_dbm $low 0.1]
} -result {ok ok ok}

test twotone-2.2 {upper IM3 stronger: the upper side is reported} -body {
    set figures [figures [post twotone.tcl [list {*}$options high_worse.dat]]]
    set low [expr {-30 + 10 * log10($a1_line / 5e-5)}]
    set high [expr {-30 + 10 * log10($a2_line / 2e-4)}]
    list [near $figures iip3_low_dbm $low 0.1] [near $figures iip3_high_dbm $high 0.1] \
            [near $figures iip3_dbm $high 0.1]
} -result {ok ok ok}

test twotone-2.3 {gain is the mean of the tone powers less pin} -body {
    set figures [figures [post twotone.tcl [list {*}$options low_worse.dat]]]
    near $figures gain_db [expr {([dbm $a1_line] + [dbm $a2_line]) / 2 + 30}] 0.02
} -result ok

test twotone-2.4 {rload scales the output powers} -body {
    set arguments [string map {{--rload 50} {--rload 25}} $options]
    set figures [figures [post twotone.tcl [list {*}$arguments low_worse.dat]]]
    near $figures gain_db [expr {([dbm $a1_line] + [dbm $a2_line]) / 2 + 30 + 10 * log10(2)}] 0.02
} -result ok

# Settling between the windows

# The lower IM3 line grows between the windows. Its IIP3 moves by half its
# change in dB, so 1.4 dB of IM3 is 0.7 dB of IIP3 and 0.2 dB of IM3 is 0.1 dB.
set im3 2e-4
proc grown {db} {
    global im3
    expr {$im3 * 10 ** ($db / 20.0)}
}
write_table drift_large.dat {time vout vce2} \
        [list $times [lines_vout $a1_line $a2_line $im3 5e-5 [grown 1.4] 5e-5] $vce]
write_table drift_small.dat {time vout vce2} \
        [list $times [lines_vout $a1_line $a2_line $im3 5e-5 [grown 0.2] 5e-5] $vce]
write_table drift_falling.dat {time vout vce2} \
        [list $times [lines_vout $a1_line $a2_line $im3 5e-5 [grown -1.4] 5e-5] $vce]

test twotone-4.1 {IM3 still growing by 0.7 dB of IIP3: refused} -body {
    failed [post twotone.tcl [list {*}$options drift_large.dat]] "*not settled*"
} -result ok

test twotone-4.2 {IM3 still falling by 0.7 dB of IIP3: refused} -body {
    failed [post twotone.tcl [list {*}$options drift_falling.dat]] "*not settled*"
} -result ok

test twotone-4.3 {a drift of 0.1 dB passes, and the first window is reported} -body {
    set figures [figures [post twotone.tcl [list {*}$options drift_small.dat]]]
    set first [expr {-30 + 10 * log10($a1_line / $im3)}]
    list [near $figures iip3_dbm $first 0.02] [near $figures iip3_next_dbm [expr {$first - 0.1}] 0.02]
} -result {ok ok}

test twotone-4.4 {the drift bound is an option: 0.05 dB refuses the 0.1 dB drift} -body {
    set arguments [string map {{--drift 0.2} {--drift 0.05}} $options]
    failed [post twotone.tcl [list {*}$arguments drift_small.dat]] "*not settled*"
} -result ok

test twotone-4.5 {missing drift bound} -body {
    set arguments [string map {{--drift 0.2} {}} $options]
    failed [post twotone.tcl [list {*}$arguments cubic.dat]] "*missing option --drift*"
} -result ok

# Refused inputs

write_refused_inputs
write_text short_row.dat " time vout vce2\n 0 0 1\n 1e-9 0.1\n 300e-9 0 1\n"
write_text no_header.dat " 0 0 1\n 300e-9 0 1\n"
write_text reversed.dat " time vout vce2\n 300e-9 0 1\n 0 0 1\n"

test twotone-3.1 {missing file} -body {
    failed [post twotone.tcl [list {*}$options absent.dat]] "*no data file*"
} -result ok

test twotone-3.2 {missing column} -body {
    failed [post twotone.tcl [list {*}$options no_vce.dat]] "*no column 'vce2'*"
} -result ok

test twotone-3.3 {garbled number} -body {
    failed [post twotone.tcl [list {*}$options garbled.dat]] "*line 3*not a finite number*"
} -result ok

test twotone-3.4 {row with a missing field} -body {
    failed [post twotone.tcl [list {*}$options short_row.dat]] "*line 3*fields*"
} -result ok

test twotone-3.5 {nan written by ngspice} -body {
    failed [post twotone.tcl [list {*}$options nan.dat]] "*not a finite number*"
} -result ok

test twotone-3.6 {file without column names} -body {
    failed [post twotone.tcl [list {*}$options no_header.dat]] "*column names*"
} -result ok

test twotone-3.7 {window beyond the data} -body {
    failed [post twotone.tcl [list {*}$options short.dat]] "*do not cover*"
} -result ok

test twotone-3.8 {window not a whole number of cycles} -body {
    set arguments [string map {250e-9 249e-9} $options]
    failed [post twotone.tcl [list {*}$arguments sparse.dat]] "*whole number*"
} -result ok

test twotone-3.9 {too few samples} -body {
    failed [post twotone.tcl [list {*}$options sparse.dat]] "*samples*"
} -result ok

test twotone-3.10 {time out of order} -body {
    failed [post twotone.tcl [list {*}$options reversed.dat]] "*increasing order*"
} -result ok

test twotone-3.11 {missing option} -body {
    failed [post twotone.tcl {--f1 2.436e9 --f2 2.444e9 --start 20e-9 --window 250e-9 --drift 0.2 cubic.dat}] \
            "*missing option --pin*"
} -result ok

test twotone-3.12 {second window past the end by 1 ns} -body {
    set arguments [string map {20e-9 31e-9} $options]
    failed [post twotone.tcl [list {*}$arguments cubic.dat]] "*do not cover*"
} -result ok

# Uneven steps

# Steps of 10 ps on average that swing by half with the beat. Straight pieces
# between the points read the lower side 1.2 dB high and the gain 0.025 dB low
# here, the cubic resampling within 0.015 dB and 0.001 dB.
set beat_times [beat_grid 10e-12 0.5]
proc beat_vout {a1 a2 low high} {
    global beat_times pi f1 f2
    set w1 [expr {2 * $pi * $f1}]
    set w2 [expr {2 * $pi * $f2}]
    set wl [expr {2 * $pi * (2 * $f1 - $f2)}]
    set wh [expr {2 * $pi * (2 * $f2 - $f1)}]
    lmap time $beat_times {
        expr {$a1 * cos($w1 * $time + 0.3) + $a2 * cos($w2 * $time + 1.1)
                + $low * cos($wl * $time + 0.7) + $high * cos($wh * $time + 2.1)}
    }
}
write_table beat.dat {time vout vce2} [list $beat_times [beat_vout $a1_line $a2_line 2e-4 5e-5] \
        [lmap time $beat_times {expr {1.5}}]]

test twotone-5.1 {steps that follow the beat: both IM3 sides and the gain} -body {
    set figures [figures [post twotone.tcl [list {*}$options beat.dat]]]
    list [near $figures iip3_low_dbm [expr {-30 + 10 * log10($a1_line / 2e-4)}] 0.03] \
            [near $figures iip3_high_dbm [expr {-30 + 10 * log10($a2_line / 5e-5)}] 0.03] \
            [near $figures gain_db [expr {([dbm $a1_line] + [dbm $a2_line]) / 2 + 30}] 0.005]
} -result {ok ok ok}

# Operating point

write_op_point op_typical.txt 3.37 0.30
write_op_point op_ic1_low.txt 3.05 0.30
write_op_point op_vcb_high.txt 3.37 0.46

test twotone-6.1 {operating point inside its windows} -body {
    set figures [figures [post twotone.tcl [list {*}$options --op op_typical.txt {*}$op_windows \
            cubic.dat]]]
    near $figures iip3_dbm 0.0 0.1
} -result ok

test twotone-6.2 {Ic1 below its window} -body {
    failed [post twotone.tcl [list {*}$options --op op_ic1_low.txt {*}$op_windows cubic.dat]] \
            "*outside its window: ic1_ma = 3.05 mA*"
} -result ok

test twotone-6.3 {VCB above its window} -body {
    failed [post twotone.tcl [list {*}$options --op op_vcb_high.txt {*}$op_windows cubic.dat]] \
            "*outside its window: vcb_v = 0.46 V*"
} -result ok

test twotone-6.4 {missing operating-point file} -body {
    failed [post twotone.tcl [list {*}$options --op absent.txt {*}$op_windows cubic.dat]] \
            "*no operating-point file*"
} -result ok

file delete -force $work
cleanupTests
