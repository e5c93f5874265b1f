#!/usr/bin/env tclsh
# Tone gain and cascode VCE peak from twotone.dat, without the IM3 lines

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc tone_window {times vout vce f1 f2 pin start window rload} {
    set stop [expr {$start + $window}]
    lassign [measure::clip $times $vout $start $stop vout] window_times window_vout
    lassign [measure::clip $times $vce $start $stop vce2] - window_vce

    foreach {line frequency} [list f1 $f1 f2 $f2] {
        set cycles [expr {$frequency * $window}]
        if {abs($cycles - round($cycles)) > 1e-6} {
            error "window holds [format %.6g $cycles] cycles of $line, it must hold a whole number"
        }
    }
    set needed [expr {int(ceil(20 * $window * $f2))}]
    if {[llength $window_times] < $needed} {
        error "only [llength $window_times] samples in the window from $start, need at least $needed"
    }

    set p1 [measure::dbm [measure::line_amplitude $window_times $window_vout $f1] $rload "vout at f1"]
    set p2 [measure::dbm [measure::line_amplitude $window_times $window_vout $f2] $rload "vout at f2"]
    return [dict create gain_db [expr {($p1 + $p2) / 2 - $pin}] \
            vce_peak_v [tcl::mathfunc::max {*}$window_vce]]
}

# The gain of the window from start is checked against the window after it,
# the same two windows that the two-tone post script reads.
proc run {arguments} {
    set options [measure::options $arguments \
            {f1 {} f2 {} pin {} start {} window {} rload 50 drift {}} 1]
    foreach key {f1 f2 pin start window rload drift} {
        set $key [measure::option $options $key]
    }
    if {$window <= 0 || $rload <= 0 || $drift <= 0} {
        error "window, rload and drift must be positive"
    }
    if {$f1 <= 0 || $f2 <= $f1} {
        error "tones must satisfy 0 < f1 < f2 (f1 $f1, f2 $f2)"
    }

    set table [measure::read_table [lindex [dict get $options files] 0]]
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set vce [measure::column $table vce2]
    measure::require_points $times 2 "time"
    measure::check_sorted $times "time"

    set first [tone_window $times $vout $vce $f1 $f2 $pin $start $window $rload]
    set next [tone_window $times $vout $vce $f1 $f2 $pin [expr {$start + $window}] $window $rload]
    set moved [expr {[dict get $next gain_db] - [dict get $first gain_db]}]
    if {abs($moved) > $drift} {
        error [format "tone gain moved by %.3f dB from the window at %g s to the next,\
                more than %g dB, so the response has not settled" $moved $start $drift]
    }
    return [dict create gain_db [dict get $first gain_db] \
            gain_next_db [dict get $next gain_db] \
            vce_peak_v [expr {max([dict get $first vce_peak_v], [dict get $next vce_peak_v])}]]
}

measure::main tone_gain run $argv
