# Tests of benches/post/settle.tcl

set suite settle
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set pi [expr {acos(-1.0)}]
set frequency 2.44e9
set window 25e-9
set pin -40
set header {time v(rfout) @r.xdut.xle.r1[i]}
set options {--freq 2.44e9 --window 25e-9 --pin -40 --rload 50}

# Signals

# Random steps of 0.2 to 1.8 times 12 ps from 0 to stop, with the control
# edges as points of their own, as ngspice's breakpoints give them.
proc time_grid {seed stop edges} {
    expr {srand($seed)}
    set times {}
    set time 0.0
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + 12e-12 * (0.2 + 1.6 * rand())}]
    }
    lappend times $stop
    lsort -real -unique [concat $times $edges]
}

proc settling {from to tau elapsed} {
    expr {$to + ($from - $to) * exp(-$elapsed / $tau)}
}

# Level that starts at initial and, at each edge {time target tau}, moves from
# where it stands toward target with time constant tau.
proc envelope {times initial edges} {
    set from $initial
    set to $initial
    set tau 1.0
    set since 0.0
    lmap time $times {
        while {[llength $edges] && [lindex $edges 0 0] <= $time} {
            set edges [lassign $edges edge]
            lassign $edge at target next_tau
            set from [settling $from $to $tau [expr {$at - $since}]]
            set to $target
            set tau $next_tau
            set since $at
        }
        settling $from $to $tau [expr {$time - $since}]
    }
}

# Tone amplitude into 50 ohm for a gain in dB at -40 dBm in
proc amplitude {gain} {
    global pin
    expr {sqrt(2 * 50 * 1e-3 * 10 ** (($pin + $gain) / 10.0))}
}

# Settle file: a tone whose amplitude follows gain edges {time dB tau} and a
# Le current that follows current edges {time A tau} under an RF ripple of
# half its value. Gains of -300 dB and below stand for no tone at all.
proc write_settle {name stop initial_gain gain_edges initial_current current_edges {names {}}} {
    global pi frequency header
    if {![llength $names]} {
        set names $header
    }
    set edges [lmap edge [concat $gain_edges $current_edges] {lindex $edge 0}]
    set times [time_grid [string length $name] $stop $edges]
    set to_amplitude {{gain} {expr {$gain <= -300 ? 0.0 : [amplitude $gain]}}}
    set gain_edges [lmap edge $gain_edges {
        lassign $edge at gain tau
        list $at [apply $to_amplitude $gain] $tau
    }]
    set amplitudes [envelope $times [apply $to_amplitude $initial_gain] $gain_edges]
    set currents [envelope $times $initial_current $current_edges]
    set omega [expr {2 * $pi * $frequency}]
    set vout [lmap time $times a $amplitudes {expr {$a * sin($omega * $time + 0.4)}}]
    set le [lmap time $times i $currents {expr {$i * (1 + 0.5 * cos($omega * $time + 1.0))}}]
    write_table $name $names [list $times $vout $le]
}

# Time after an edge at which a level from -> to stays within the band of the
# rows: 1 dB of the tone amplitude, 2% of Ic1.
proc gain_crossing {from_db to_db tau} {
    set from [expr {$from_db <= -300 ? 0.0 : 10 ** ($from_db / 20.0)}]
    set to [expr {10 ** ($to_db / 20.0)}]
    set band [expr {$from < $to ? $to * (1 - 10 ** (-1 / 20.0)) : $to * (10 ** (1 / 20.0) - 1)}]
    expr {$tau * log(abs($from - $to) / $band)}
}

proc ic1_crossing {from to tau} {
    expr {$tau * log(abs($from - $to) / (0.02 * $to))}
}

# Level at the middle of the last two windows of a segment, which their mean
# follows to well within the tolerances here.
proc final_gain {from_db to_db tau length} {
    global window
    set from [expr {$from_db <= -300 ? 0.0 : 10 ** ($from_db / 20.0)}]
    set to [expr {10 ** ($to_db / 20.0)}]
    expr {20 * log10([settling $from $to $tau [expr {$length - $window}]])}
}

proc final_ic1 {from to tau length} {
    global window
    expr {1e3 * [settling $from $to $tau [expr {$length - $window}]]}
}

# Figures of a run that passes, kept for the tests that read the same run
proc settle {arguments} {
    global options runs
    if {![info exists runs($arguments)]} {
        set runs($arguments) [figures [post settle.tcl [concat $options $arguments]]]
    }
    return $runs($arguments)
}

proc microseconds {seconds} {
    expr {$seconds * 1e6}
}

# A window is 0.025 us: the settle time is read to within one window
set resolution 0.025

# Known time constants

set ic1 3.4e-3
write_settle rise.dat 550e-9 -40 {{50e-9 -20 40e-9}} $ic1 {}
write_settle up_down.dat 1.1e-6 -40 {{50e-9 -20 30e-9} {550e-9 -40 60e-9}} $ic1 {}
write_settle down_up.dat 1.1e-6 -20 {{50e-9 -40 60e-9} {550e-9 -20 30e-9}} $ic1 {}
set both_ways {--stop 1.1e-6 --segments first:50e-9:550e-9,second:550e-9:1.1e-6}

test settle-1.1 {gain step from -40 to -20 dB with a 40 ns time constant} -body {
    set figures [settle {--stop 550e-9 --segments rise:50e-9:550e-9 rise.dat}]
    list [near $figures rise_settle_us [microseconds [gain_crossing -40 -20 40e-9]] $resolution] \
            [near $figures rise_gain_db -20 0.01]
} -result {ok ok}

test settle-1.2 {only the figures of the segment are printed} -body {
    dict keys [settle {--stop 550e-9 --segments rise:50e-9:550e-9 rise.dat}]
} -result {rise_settle_us rise_gain_db}

test settle-1.3 {gain rise, then gain fall} -body {
    set figures [settle [list {*}$both_ways up_down.dat]]
    list [near $figures first_gain_db -20 0.01] \
            [near $figures first_settle_us [microseconds [gain_crossing -40 -20 30e-9]] $resolution] \
            [near $figures second_gain_db [final_gain -20 -40 60e-9 550e-9] 0.002] \
            [near $figures second_settle_us [microseconds [gain_crossing -20 -40 60e-9]] $resolution]
} -result {ok ok ok ok}

test settle-1.4 {gain fall, then gain rise} -body {
    set figures [settle [list {*}$both_ways down_up.dat]]
    list [near $figures first_gain_db [final_gain -20 -40 60e-9 500e-9] 0.002] \
            [near $figures first_settle_us [microseconds [gain_crossing -20 -40 60e-9]] $resolution] \
            [near $figures second_gain_db -20 0.01] \
            [near $figures second_settle_us [microseconds [gain_crossing -40 -20 30e-9]] $resolution]
} -result {ok ok ok ok}

test settle-1.5 {the fall takes longer than the rise at twice the time constant} -body {
    set figures [settle [list {*}$both_ways up_down.dat]]
    expr {[dict get $figures second_settle_us] - [dict get $figures first_settle_us] > 0.15}
} -result 1

# The gain overshoots by 2 dB within 50 ns and leaves the band again, so the
# time counts from its last way into the band, 100 ns after the edge.
write_settle overshoot.dat 550e-9 -40 {{50e-9 -18 10e-9} {150e-9 -20 30e-9}} $ic1 {}

test settle-1.6 {a gain that overshoots and comes back is timed from its return} -body {
    set figures [settle {--stop 550e-9 --segments rise:50e-9:550e-9 overshoot.dat}]
    near $figures rise_settle_us [microseconds [expr {100e-9 + [gain_crossing -18 -20 30e-9]}]] \
            $resolution
} -result ok

# Gain scale

set doubled [expr {-10 + 20 * log10(2)}]
write_settle double.dat 400e-9 -10 [list [list 200e-9 $doubled 1e-15]] $ic1 {}
set halves {--stop 400e-9 --segments one:0:200e-9,two:200e-9:400e-9 double.dat}

test settle-2.1 {a factor of 2 in amplitude reads 6.02 dB} -body {
    set figures [settle $halves]
    format %.3f [expr {[dict get $figures two_gain_db] - [dict get $figures one_gain_db]}]
} -result 6.021

test settle-2.2 {1 mV into 50 ohm is -50 dBm, so -10 dB at -40 dBm in} -body {
    near [settle $halves] one_gain_db -10 0.005
} -result ok

test settle-2.3 {a step between samples settles within the first window} -body {
    near [settle $halves] two_settle_us $resolution 1e-9
} -result ok

test settle-2.4 {rload and pin enter with their signs} -body {
    set figures [settle [list --rload 25 --pin -30 {*}$halves]]
    near $figures one_gain_db [expr {-10 + 10 * log10(2) - 10}] 0.005
} -result ok

# Ic1

# Wake-up: the tone comes up from nothing within 50 ns, Ic1 from 0 to 3.4 mA
# with a 150 ns time constant.
write_settle wake.dat 1.2e-6 -400 {{100e-9 -20 20e-9}} 0.0 [list [list 100e-9 $ic1 150e-9]]
set wake {--stop 1.2e-6 --segments wake:100e-9:1.2e-6}

test settle-3.1 {Ic1 settling slower than the gain sets the time} -body {
    set figures [settle [list --ic1 wake {*}$wake wake.dat]]
    list [near $figures wake_settle_us [microseconds [ic1_crossing 0 $ic1 150e-9]] $resolution] \
            [near $figures wake_ic1_ma [final_ic1 0 $ic1 150e-9 1.1e-6] 1e-4] [near $figures wake_gain_db -20 0.01]
} -result {ok ok ok}

test settle-3.2 {without --ic1 the gain alone sets the time} -body {
    set figures [settle [list {*}$wake wake.dat]]
    list [near $figures wake_settle_us [microseconds [gain_crossing -400 -20 20e-9]] $resolution] \
            [dict exists $figures wake_ic1_ma]
} -result {ok 0}

test settle-3.3 {both times are noted on stderr} -body {
    dict get [post settle.tcl [list {*}$options --ic1 wake {*}$wake wake.dat]] err
} -match glob -result {settle: wake gain 0.0?? us, Ic1 0.??? us}

test settle-3.4 {--ic1 names a segment that is not there} -body {
    failed [post settle.tcl [list {*}$options --ic1 sleep {*}$wake wake.dat]] "*no segment named 'sleep'*"
} -result ok

# Unsettled segments

write_settle slow.dat 450e-9 -40 {{50e-9 -20 300e-9}} $ic1 {}

test settle-4.1 {gain still rising at the end of the segment} -body {
    failed [post settle.tcl [list {*}$options --stop 450e-9 --segments rise:50e-9:450e-9 slow.dat]] \
            "*segment rise: tone gain moved by 0.2*not settled*"
} -result ok

test settle-4.2 {Ic1 still rising at the end of the segment} -body {
    failed [post settle.tcl [list {*}$options --ic1 wake --stop 1.2e-6 --segments wake:100e-9:500e-9 \
            wake.dat]] "*segment wake: Ic1 moved by*not settled*"
} -result ok

# Refused runs

write_settle cut.dat 500e-9 -40 {{50e-9 -20 40e-9}} $ic1 {}
write_settle renamed.dat 550e-9 -40 {{50e-9 -20 40e-9}} $ic1 {} {time vout ile}
set rise {--stop 550e-9 --segments rise:50e-9:550e-9}

# Copy of rise.dat whose line number (the header is line 1) has the fields
# from first on replaced by fields.
proc write_garbled {name number first fields} {
    global work
    set channel [open [file join $work rise.dat]]
    set lines [split [read $channel] \n]
    close $channel
    set line [regexp -all -inline {\S+} [lindex $lines $number-1]]
    lset lines $number-1 " [join [concat [lrange $line 0 $first-1] $fields] {  }]"
    write_text $name [join $lines \n]
}

write_garbled garbled.dat 5001 1 {3.1x62e-04 3.40000000e-03}
write_garbled short_row.dat 5001 2 {}
write_garbled nan.dat 5001 1 {nan 3.40000000e-03}

test settle-5.1 {file cut short of --stop} -body {
    failed [post settle.tcl [list {*}$options {*}$rise cut.dat]] "*data end at 5e-07 s, before --stop*"
} -result ok

test settle-5.2 {garbled number} -body {
    failed [post settle.tcl [list {*}$options {*}$rise garbled.dat]] "*line 5001*not a finite number*"
} -result ok

test settle-5.3 {row with a missing field} -body {
    failed [post settle.tcl [list {*}$options {*}$rise short_row.dat]] "*line 5001: 2 fields*"
} -result ok

test settle-5.4 {nan written by ngspice} -body {
    failed [post settle.tcl [list {*}$options {*}$rise nan.dat]] "*not a finite number*"
} -result ok

test settle-5.5 {missing file} -body {
    failed [post settle.tcl [list {*}$options {*}$rise absent.dat]] "*no data file*"
} -result ok

test settle-5.6 {missing column} -body {
    failed [post settle.tcl [list {*}$options {*}$rise renamed.dat]] "*no column 'v(rfout)'*"
} -result ok

test settle-5.7 {columns named by --vout and --le} -body {
    near [settle [list --vout vout --le ile --ic1 rise {*}$rise renamed.dat]] rise_ic1_ma 3.4 0.001
} -result ok

test settle-5.8 {segments out of order} -body {
    failed [post settle.tcl [list {*}$options --stop 1.1e-6 \
            --segments second:550e-9:1.1e-6,first:50e-9:550e-9 up_down.dat]] "*out of order*"
} -result ok

test settle-5.9 {segment past --stop} -body {
    failed [post settle.tcl [list {*}$options --stop 1.1e-6 --segments late:550e-9:1.2e-6 \
            up_down.dat]] "*ends at 1.2e-06 s, after --stop*"
} -result ok

test settle-5.10 {segment before the data} -body {
    failed [post settle.tcl [list {*}$options --stop 550e-9 --segments rise:-50e-9:550e-9 rise.dat]] \
            "*before the data start*"
} -result ok

test settle-5.11 {segment that ends before it starts} -body {
    failed [post settle.tcl [list {*}$options --stop 550e-9 --segments rise:550e-9:50e-9 rise.dat]] \
            "*not after its start*"
} -result ok

test settle-5.12 {window not a whole number of periods} -body {
    failed [post settle.tcl [list {*}[string map {25e-9 25.1e-9} $options] {*}$rise rise.dat]] \
            "*61.24 periods*whole number*"
} -result ok

test settle-5.13 {a window off by 0.3% of a period is taken} -body {
    near [settle [list {*}[string map {25e-9 25.001e-9} $options] {*}$rise rise.dat]] rise_gain_db -20 0.01
} -result ok

test settle-5.14 {segment too short for three windows} -body {
    failed [post settle.tcl [list {*}$options --stop 550e-9 --segments rise:50e-9:120e-9 rise.dat]] \
            "*too short for three windows*"
} -result ok

test settle-5.15 {garbled segment} -body {
    failed [post settle.tcl [list {*}$options --stop 550e-9 --segments rise:50e-9 rise.dat]] \
            "*expected NAME:START:END*"
} -result ok

test settle-5.16 {missing option} -body {
    failed [post settle.tcl [list {*}$options --segments rise:50e-9:550e-9 rise.dat]] \
            "*missing option --stop*"
} -result ok

test settle-5.17 {too few time points in a window} -body {
    write_text sparse.dat " $header\n 0 0 0\n 100e-9 0.1 0\n 200e-9 0 0\n 300e-9 0.1 0\n 400e-9 0 0\n"
    failed [post settle.tcl [list {*}$options --stop 400e-9 --segments rise:0:400e-9 sparse.dat]] \
            "*time points in the window*"
} -result ok

test settle-6.1 {a run that ends in its operating point is read} -body {
    write_text op_point.txt "ic1_ma = 3.4\nvcb_v = 0.3\n"
    set figures [figures [post settle.tcl [concat $options \
            {--op op_point.txt --op_ic1 3.06,3.74 --op_vcb 0.15,0.45 --stop 550e-9 --segments rise:50e-9:550e-9 rise.dat}]]]
    near $figures rise_gain_db -20 0.01
} -result ok

test settle-6.2 {a run from the locked bias state is refused} -body {
    write_text op_point.txt "ic1_ma = 49.3\nvcb_v = 0.3\n"
    failed [post settle.tcl [concat $options \
            {--op op_point.txt --op_ic1 3.06,3.74 --op_vcb 0.15,0.45 --stop 550e-9 --segments rise:50e-9:550e-9 rise.dat}]] \
            "*operating point outside its window*"
} -result ok

test settle-6.3 {a missing operating-point file fails} -body {
    file delete -force [file join $work op_point.txt]
    failed [post settle.tcl [concat $options \
            {--op op_point.txt --op_ic1 3.06,3.74 --op_vcb 0.15,0.45 --stop 550e-9 --segments rise:50e-9:550e-9 rise.dat}]] \
            "*op_point.txt*"
} -result ok

file delete -force $work
cleanupTests
