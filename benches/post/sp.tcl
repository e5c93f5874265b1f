#!/usr/bin/env tclsh
# S21, input and output match and stability from sp_band.dat and sp_wide.dat,
# and the S21 peak from sp_peak.dat

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc run {arguments} {
    set options [measure::options $arguments [dict merge {freq {} band {} span {} peak {}} \
            [measure::operating_point_options]] 2]
    measure::check_operating_point $options
    set freq [measure::option $options freq]
    lassign [measure::range_option $options band] low high
    set span {}
    if {[dict get $options span] ne ""} {
        set span [measure::range_option $options span]
    }

    lassign [dict get $options files] band_file wide_file
    set figures [measure::sparameter_figures $band_file $wide_file $freq $low $high $span]
    if {[dict get $options peak] ne ""} {
        dict set figures s21_peak_ghz [s21_peak [measure::path [dict get $options peak]]]
    }
    return $figures
}

# Frequency in GHz of the largest S21. A sweep that spans only the band always
# has its maximum inside it, so a maximum on either end point is refused: the
# peak then lies outside the sweep.
proc s21_peak {file} {
    lassign [measure::read_sparameter_columns $file {s21r s21i}] frequencies real imag
    measure::require_points $frequencies 3 "$file: frequency"
    set magnitudes [lmap r $real i $imag {expr {hypot($r, $i)}}]
    set best [lindex $magnitudes 0]
    set index 0
    set at 0
    foreach magnitude $magnitudes {
        if {$magnitude > $best} {
            set best $magnitude
            set at $index
        }
        incr index
    }
    if {$at == 0 || $at == [llength $magnitudes] - 1} {
        error [format "%s: S21 is largest at the end of the sweep (%.4g GHz), so its peak lies\
                outside %.4g to %.4g GHz" $file [expr {[lindex $frequencies $at] / 1e9}] \
                [expr {[lindex $frequencies 0] / 1e9}] [expr {[lindex $frequencies end] / 1e9}]]
    }
    expr {[lindex $frequencies $at] / 1e9}
}

measure::main sp run $argv
