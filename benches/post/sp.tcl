#!/usr/bin/env tclsh
# S21, input and output match and stability from sp_band.dat and sp_wide.dat

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc run {arguments} {
    set options [measure::options $arguments [dict merge {freq {} band {} span {}} \
            [measure::operating_point_options]] 2]
    measure::check_operating_point $options
    set freq [measure::option $options freq]
    lassign [measure::range_option $options band] low high
    set span {}
    if {[dict get $options span] ne ""} {
        set span [measure::range_option $options span]
    }

    lassign [dict get $options files] band_file wide_file
    measure::sparameter_figures $band_file $wide_file $freq $low $high $span
}

measure::main sp run $argv
