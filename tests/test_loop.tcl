# Tests of benches/post/loop.tcl

set suite loop
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set pi [expr {acos(-1.0)}]

# Loop gains

# T(f) = A0 / prod(1 + j f / p) sampled at points_per_decade from low to high.
# A0 is chosen so that |T| = 1 at crossover, which makes the phase margin
# 180 - sum(atan(crossover / p)) exactly.
proc loop_gain {poles crossover low high points_per_decade {sign 1}} {
    set gain 1.0
    foreach pole $poles {
        set gain [expr {$gain * hypot(1, $crossover / $pole)}]
    }
    set gain [expr {$sign * $gain}]
    set count [expr {int(round(log10($high / $low) * $points_per_decade))}]
    set frequencies {}
    set reals {}
    set imags {}
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$low * 10 ** (double($index) / $points_per_decade)}]
        set real 1.0
        set imag 0.0
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            lassign [list [expr {$real - $imag * $ratio}] [expr {$imag + $real * $ratio}]] real imag
        }
        set magnitude [expr {$real ** 2 + $imag ** 2}]
        lappend frequencies $frequency
        lappend reals [expr {$gain * $real / $magnitude}]
        lappend imags [expr {-$gain * $imag / $magnitude}]
    }
    list $frequencies $reals $imags
}

proc margin {poles crossover} {
    global pi
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($crossover / $pole) * 180 / $pi}]
    }
    return $margin
}

proc write_loop {name poles crossover low high points_per_decade {sign 1}} {
    write_table $name {frequency tr ti} \
            [loop_gain $poles $crossover $low $high $points_per_decade $sign]
}

set two_pole {1e3 1e6}
set three_pole {1e2 1e6 5e6}
write_loop two_pole.dat $two_pole 0.5e6 1 1e9 20
write_loop three_pole.dat $three_pole 1e6 1 1e10 20
write_loop unstable.dat $three_pole 1e7 1 1e10 20
write_loop negated.dat $two_pole 0.5e6 1 1e9 20 -1
write_loop late_start.dat $two_pole 0.5e6 1e6 1e9 20
write_loop early_stop.dat $two_pole 0.5e6 1 1e5 20

# Margins

test loop-1.1 {two-pole margin, crossover and DC gain} -body {
    set figures [figures [post loop.tcl two_pole.dat]]
    set dc [lindex [loop_gain $two_pole 0.5e6 1 1 1] 1]
    list [near $figures pm_deg [margin $two_pole 0.5e6] 0.5] \
            [near $figures fc_hz 0.5e6 5e3] [near $figures dc_gain_db [expr {20 * log10($dc)}] 1e-4]
} -result {ok ok ok}

test loop-1.2 {three-pole margin, phase past -180 above crossover} -body {
    set figures [figures [post loop.tcl three_pole.dat]]
    list [near $figures pm_deg [margin $three_pole 1e6] 0.5] [near $figures fc_hz 1e6 1e4]
} -result {ok ok}

# The phase at crossover is near -238 deg, so atan2 alone would report a
# margin near +122 deg.
test loop-1.3 {negative margin needs the phase unwrapped across -180} -body {
    set figures [figures [post loop.tcl unstable.dat]]
    list [near $figures pm_deg [margin $three_pole 1e7] 0.5] [near $figures fc_hz 1e7 1e5]
} -result {ok ok}

test loop-1.4 {coarse sweep of 5 points per decade} -body {
    write_loop coarse.dat $three_pole 1e6 1 1e10 5
    set figures [figures [post loop.tcl coarse.dat]]
    near $figures pm_deg [margin $three_pole 1e6] 0.5
} -result ok

# Refused inputs

write_text no_ti.dat " frequency tr\n 1 100\n 1e9 0.01\n"
write_text garbled.dat " frequency tr ti\n 1 100 0\n 1e3 50 -1 2\n 1e9 0.01 0\n"
write_text zero_frequency.dat " frequency tr ti\n 0 100 0\n 1e9 0.01 0\n"

test loop-2.1 {negated T is refused, not given a margin} -body {
    failed [post loop.tcl negated.dat] "*not near positive real*"
} -result ok

test loop-2.2 {|T| below 1 at the first point} -body {
    failed [post loop.tcl late_start.dat] "*not above 1*"
} -result ok

test loop-2.3 {|T| never falls below 1} -body {
    failed [post loop.tcl early_stop.dat] "*never falls below 1*"
} -result ok

test loop-2.4 {missing file} -body {
    failed [post loop.tcl absent.dat] "*no data file*"
} -result ok

test loop-2.5 {missing column} -body {
    failed [post loop.tcl no_ti.dat] "*no column 'ti'*"
} -result ok

test loop-2.6 {garbled line} -body {
    failed [post loop.tcl garbled.dat] "*line 3*fields*"
} -result ok

test loop-2.7 {zero frequency} -body {
    failed [post loop.tcl zero_frequency.dat] "*positive*"
} -result ok

test loop-2.8 {unknown option} -body {
    failed [post loop.tcl {--freq 1e6 two_pole.dat}] "*unknown option --freq*"
} -result ok

# ngspice log reading

source [file join $root benches post measure.tcl]
set singular "Warning: singular matrix:  check nodes q.x1#base and q.x1#emitter"
set stepping "Note: Starting dynamic gmin stepping"
set completed "Note: Dynamic gmin stepping completed"

test loop-3.1 {a clean log gives no error} -body {
    measure::ngspice_errors "Circuit: loop\nplot = tran1\nNote: vcc: dc value used for op"
} -result {}

test loop-3.2 {a singular matrix cleared by gmin stepping is no error} -body {
    measure::ngspice_errors [join [list $singular $stepping $singular $completed "plot = op1"] \n]
} -result {}

test loop-3.3 {a singular matrix with no completed stepping is an error} -body {
    measure::ngspice_errors [join [list "plot = tran1" $singular $stepping] \n]
} -result [list $singular]

test loop-3.4 {a later singular matrix after a cleared one is an error} -body {
    llength [measure::ngspice_errors [join [list $singular $completed $singular] \n]]
} -result 1

test loop-3.5 {two warnings, each cleared by its own stepping} -body {
    measure::ngspice_errors [join [list $singular $completed "plot = op1" $singular $completed] \n]
} -result {}

test loop-3.6 {a warning inside a model's debug line is read too} -body {
    set line "OSDI(debug) n.x1.nr1: WARNING: V(i2,c) vo$singular"
    list [measure::ngspice_errors $line] [measure::ngspice_errors [join [list $line $completed] \n]]
} -result [list [list "OSDI(debug) n.x1.nr1: WARNING: V(i2,c) vo$singular"] {}]

test loop-3.7 {errors, time-step failures and failed stepping are kept} -body {
    measure::ngspice_errors [join [list "Error: no such vector vin" \
            "doAnalyses: TRAN:  Timestep too small" "Note: Dynamic gmin stepping failed" $completed] \n]
} -result {{Error: no such vector vin} {doAnalyses: TRAN:  Timestep too small} {Note: Dynamic gmin stepping failed}}

file delete -force $work
cleanupTests
