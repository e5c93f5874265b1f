#!/usr/bin/env tclsh
# Noise figure referred to 290 K from noise.dat

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc run {arguments} {
    set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : ""}]
    set options [measure::options $arguments [dict merge [list freq {} rs {} temp $temp] \
            [measure::operating_point_options]] 1]
    measure::check_operating_point $options
    if {[dict get $options temp] eq ""} {
        error "no --temp given and SIGNOFF_TEMP is not set"
    }
    foreach key {freq rs temp} {
        set $key [measure::option $options $key]
    }

    set file [lindex [dict get $options files] 0]
    set table [measure::read_table $file]
    set frequencies [measure::column $table frequency]
    set densities [measure::column $table inoise]
    measure::check_sorted $frequencies "$file: frequency"
    set density [measure::interpolate $frequencies $densities $freq "$file: --freq"]

    dict create nf_db [measure::noise_figure $density $rs $temp]
}

measure::main noise run $argv
