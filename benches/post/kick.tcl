#!/usr/bin/env tclsh
# Worst return of Ic1 after the kicks and the supply dip of the kick deck

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# NAME = number lines of an ngspice log; each named one must be there once
proc log_figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+)\s*=\s*(\S+)\s*$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        dict set found $name [measure::number $value $name]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the log"
        }
    }
    return $found
}

proc run {arguments} {
    set options [measure::options $arguments {ic1 {} vcb {} after {} name kick_return_pct} 1]
    lassign [split [dict get $options ic1] ,] ic1_low ic1_high
    lassign [split [dict get $options vcb] ,] vcb_low vcb_high
    set ic1_low [measure::number $ic1_low "option --ic1"]
    set ic1_high [measure::number $ic1_high "option --ic1"]
    set vcb_low [measure::number $vcb_low "option --vcb"]
    set vcb_high [measure::number $vcb_high "option --vcb"]
    set after [split [dict get $options after] ,]
    if {![llength $after] || "" in $after} {
        error "option --after: expected a list of disturbances"
    }

    set names [concat ic1_before_ma vcb_before_v [lmap name $after {string cat ic1_ ${name} _ma}]]
    set text [measure::read_text [lindex [dict get $options files] 0] "ngspice log"]
    set figures [log_figures $text $names]

    # the operating point the kicks start from
    set before [dict get $figures ic1_before_ma]
    set vcb [dict get $figures vcb_before_v]
    if {$before < $ic1_low || $before > $ic1_high} {
        error "Ic1 of $before mA before the kicks is outside $ic1_low to $ic1_high mA"
    }
    if {$vcb < $vcb_low || $vcb > $vcb_high} {
        error "VCB of $vcb V before the kicks is outside $vcb_low to $vcb_high V"
    }

    set worst {}
    set worst_pct -1.0
    foreach name $after {
        set pct [expr {100.0 * abs([dict get $figures ic1_${name}_ma] / $before - 1.0)}]
        if {$pct > $worst_pct} {
            set worst $name
            set worst_pct $pct
        }
    }
    set figure [dict get $options name]
    if {![regexp {^\w+_pct$} $figure]} {
        error "option --name: expected a figure name ending in _pct, got '$figure'"
    }
    puts stderr "kick: Ic1 returns worst after $worst"
    return [dict create $figure $worst_pct]
}

measure::main kick run $argv
