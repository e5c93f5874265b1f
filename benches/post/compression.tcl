#!/usr/bin/env tclsh
# Input and output 1 dB compression points from one transient file a tone level

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Gain and VCE peak of one level, with the gain of the window before as a settling check
proc level {file frequency start window rload} {
    set table [measure::read_table $file]
    set times [measure::column $table time]
    set pins [lsort -unique -real [measure::column $table pin_dbm]]
    if {[llength $pins] != 1} {
        error "$file: more than one tone level"
    }
    set pin [lindex $pins 0]
    set vout [measure::column $table vout]
    set vce [measure::column $table vce2]
    set lines [dict create tone $frequency]
    lassign [measure::tone_lines $times $vout $vce $lines $start $window $rload] power peak
    lassign [measure::tone_lines $times $vout $vce $lines [expr {$start - $window}] $window $rload] before
    set pout [dict get $power tone]
    return [dict create pin $pin gain [expr {$pout - $pin}] \
            drift [expr {abs($pout - [dict get $before tone])}] vce $peak]
}

# Input level where the curve first reaches the target, linear between levels
proc crossing {pins values target rising what} {
    for {set index 1} {$index < [llength $pins]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        set reached [expr {$rising ? $v1 >= $target : $v1 <= $target}]
        if {$reached} {
            set p0 [lindex $pins $index-1]
            set p1 [lindex $pins $index]
            if {$v1 == $v0} {
                return $p1
            }
            return [expr {$p0 + ($p1 - $p0) * ($target - $v0) / ($v1 - $v0)}]
        }
    }
    error "$what is not reached up to [lindex $pins end] dBm"
}

proc run {arguments} {
    set options [measure::options $arguments {freq {} start {} window {} drift {} rload {}} \
            [expr {[llength $arguments] - 2 * [llength [lsearch -all -glob $arguments --*]]}]]
    foreach key {freq start window drift rload} {
        set $key [measure::option $options $key]
    }
    if {[llength [dict get $options files]] < 3} {
        error "need at least three tone levels, got [llength [dict get $options files]]"
    }

    set levels {}
    foreach file [dict get $options files] {
        set point [level $file $freq $start $window $rload]
        if {[dict get $point drift] > $drift} {
            error "$file: output moves [format %.3f [dict get $point drift]] dB between windows"
        }
        lappend levels $point
    }
    set levels [lsort -real -command {apply {{a b} {
        expr {[dict get $a pin] < [dict get $b pin] ? -1 : [dict get $a pin] > [dict get $b pin]}
    }}} $levels]
    set pins [lmap point $levels {dict get $point pin}]
    if {[llength [lsort -unique -real $pins]] != [llength $pins]} {
        error "two files hold the same tone level"
    }
    set gains [lmap point $levels {dict get $point gain}]
    set peaks [lmap point $levels {dict get $point vce}]

    # small-signal gain from the weakest level, and the most that it drops
    set gain [lindex $gains 0]
    set drop [tcl::mathfunc::max {*}[lmap value $gains {expr {$gain - $value}}]]
    set figures [dict create gain_db $gain compression_db $drop]
    if {[catch {crossing $pins $gains [expr {$gain - 1}] 0 "1 dB compression"} input]} {
        puts stderr "compression: $input"
    } else {
        dict set figures ip1db_dbm $input
        dict set figures op1db_dbm [expr {$input + $gain - 1}]
    }
    if {[catch {crossing $pins $peaks 2.0 1 "VCE2 of 2 V"} vce_limit]} {
        puts stderr "compression: VCE2 stays under 2 V up to [lindex $pins end] dBm"
    } else {
        dict set figures vce_2v_dbm $vce_limit
    }
    return $figures
}

measure::main compression run $argv
