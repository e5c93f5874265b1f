#!/usr/bin/env tclsh
# Two-tone gain, IIP3 and cascode VCE peak from twotone.dat

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc run {arguments} {
    set options [measure::options $arguments \
            {f1 {} f2 {} pin {} start {} window {} rload 50 drift {}} 1]
    foreach key {f1 f2 pin start window rload drift} {
        set $key [measure::option $options $key]
    }

    set table [measure::read_table [lindex [dict get $options files] 0]]
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set vce [measure::column $table vce2]

    measure::two_tone $times $vout $vce $f1 $f2 $pin $start $window $rload $drift
}

measure::main twotone run $argv
