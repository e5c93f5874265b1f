#!/usr/bin/env tclsh
# Largest VCE over the HBT groups that a deck prints

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# vce_NAME_v lines of an ngspice log, as a dict NAME -> volts
proc vce_lines {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^vce_(\w+)_v\s*=\s*(.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "vce_${name}_v is printed twice"
        }
        dict set found $name [measure::number [string trim $value] "vce_${name}_v"]
    }
    return $found
}

proc largest {values} {
    set worst {}
    dict for {name value} $values {
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $name
        }
    }
    return $worst
}

proc run {arguments} {
    set options [measure::options $arguments \
            [dict merge {groups {} name vce_dc_max_v} [measure::operating_point_options]] 1]
    measure::check_operating_point $options
    set groups [measure::option $options groups]
    set figure [dict get $options name]
    if {![regexp {^vce_\w+_v$} $figure]} {
        error "option --name: expected vce_..._v, got '$figure'"
    }
    set values [vce_lines [measure::read_text [lindex [dict get $options files] 0] "ngspice log"]]
    if {[dict size $values] != $groups} {
        error "[dict size $values] HBT groups in the log, expected $groups"
    }
    set worst [largest $values]
    puts stderr "op: largest VCE on $worst"
    return [dict create $figure [dict get $values $worst]]
}

measure::main op run $argv
