#!/usr/bin/env tclsh
# Settling of the tone gain and Ic1 after each control edge of settle.dat

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Bands of the mode rows, and the sampling of a window
namespace eval settle {
    variable gain_band_db 1.0
    variable ic1_band 0.02
    variable samples_per_period 32
    variable points_per_period 16
}

# Segments

# NAME:START:END,... in time order. Segments may touch but not overlap.
proc settle::segments {text} {
    set segments {}
    set names {}
    set previous_end {}
    foreach item [split $text ,] {
        set fields [split $item :]
        if {[llength $fields] != 3} {
            error "option --segments: expected NAME:START:END, got '$item'"
        }
        lassign $fields name start end
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "option --segments: '$name' is not a lower-case name"
        }
        if {$name in $names} {
            error "option --segments: segment $name is given twice"
        }
        set start [measure::number $start "segment $name start"]
        set end [measure::number $end "segment $name end"]
        if {$end <= $start} {
            error [format "segment %s ends at %g s, not after its start at %g s" $name $end $start]
        }
        if {$previous_end ne "" && $start < $previous_end * (1 - 1e-9)} {
            error [format "segment %s starts at %g s, before segment %s ends at %g s\
                    (segments out of order)" $name $start [lindex $names end] $previous_end]
        }
        lappend names $name
        lappend segments [list $name $start $end]
        set previous_end $end
    }
    if {![llength $segments]} {
        error "missing option --segments"
    }
    return $segments
}

proc settle::judged_segments {text segments} {
    set names [lmap segment $segments {lindex $segment 0}]
    set judged [lmap name [split $text ,] {string trim $name}]
    foreach name $judged {
        if {$name ni $names} {
            error "option --ic1: no segment named '$name' (segments: [join $names {, }])"
        }
    }
    return $judged
}

# Windows

# Evenly resampled values of each column in the window from start. Only the
# data around the window go to measure::resample, which walks its input from
# the first point: on the whole run of a few million points every window
# would cost a full pass.
proc settle::window_samples {times columns start window periods} {
    variable samples_per_period
    variable points_per_period
    set stop [expr {$start + $window}]
    set first [lsearch -real -sorted -bisect $times $start]
    set last [lsearch -real -sorted -bisect $times $stop]
    set needed [expr {$points_per_period * $periods}]
    if {$last - $first < $needed} {
        error [format "only %d time points in the window from %g s, need at least %d" \
                [expr {$last - $first}] $start $needed]
    }

    set low [expr {max($first - 2, 0)}]
    set high [expr {min($last + 3, [llength $times] - 1)}]
    set slice [lrange $times $low $high]
    set count [expr {$samples_per_period * $periods}]
    set step [expr {$window / $count}]
    lmap column $columns {
        measure::resample $slice [lrange $column $low $high] $start $step $count
    }
}

proc settle::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Tone gain (dB) and Ic1 (A) of each whole window of a segment. The tone
# amplitude is floored at 1e-15 V rather than refused, so that a window in
# which the amplifier is still off reads far outside the band.
proc settle::read_windows {times vout current start end window periods frequency rload pin ic1} {
    set count [expr {int(floor(($end - $start) / $window * (1 + 1e-9)))}]
    set gains {}
    set currents {}
    for {set index 0} {$index < $count} {incr index} {
        set at [expr {$start + $index * $window}]
        set columns [list $vout]
        if {$ic1} {
            lappend columns $current
        }
        set samples [window_samples $times $columns $at $window $periods]
        set step [expr {$window / [llength [lindex $samples 0]]}]
        set amplitude [measure::line_amplitude [lindex $samples 0] $at $step $frequency]
        set amplitude [expr {max($amplitude, 1e-15)}]
        lappend gains [expr {[measure::dbm $amplitude $rload "window at $at s"] - $pin}]
        if {$ic1} {
            lappend currents [mean [lindex $samples 1]]
        }
    }
    return [list $gains $currents]
}

# Settling of one figure

# Final value of a segment: the mean of its last two windows, which must agree
# within a tenth of the band.
proc settle::final {name what values band unit} {
    lassign [lrange $values end-1 end] before last
    set final [expr {($before + $last) / 2}]
    set moved [expr {$last - $before}]
    if {abs($moved) > $band / 10} {
        error [format "segment %s: %s moved by %.4g %s over its last two windows, more\
                than %.4g %s, so it has not settled" $name $what $moved $unit [expr {$band / 10}] $unit]
    }
    return $final
}

# Time from the start to the end of the last window outside the band. The
# first window counts even when it is inside, because a window is the
# resolution of the reading.
proc settle::settling_time {values final band window} {
    set outside 0
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set outside $index
        }
        incr index
    }
    expr {($outside + 1) * $window}
}

# Entry

proc settle::run {arguments} {
    variable gain_band_db
    variable ic1_band
    set options [measure::options $arguments [dict merge {freq {} window {} pin {} rload 50 segments {}
            ic1 {} stop {} vout v(rfout) le @r.xdut.xle.r1[i]} {op {} op_ic1 {} op_vcb {}}] 1]
    measure::check_operating_point [dict create op [dict get $options op] \
            ic1 [dict get $options op_ic1] vcb [dict get $options op_vcb]]
    set frequency [measure::option $options freq]
    set window [measure::option $options window]
    set pin [measure::option $options pin]
    set rload [measure::option $options rload]
    set stop [measure::option $options stop]
    if {$frequency <= 0 || $window <= 0 || $rload <= 0} {
        error "freq, window and rload must be positive"
    }
    set segments [segments [dict get $options segments]]
    set judged [judged_segments [dict get $options ic1] $segments]

    # whole periods in a window
    set cycles [expr {$frequency * $window}]
    set periods [expr {round($cycles)}]
    if {$periods < 1 || abs($cycles - $periods) > 0.01} {
        error [format "a window of %g s holds %.4g periods of %g Hz, not a whole number\
                within 1%% of a period" $window $cycles $frequency]
    }

    # data
    set table [measure::read_table [lindex [dict get $options files] 0]]
    set times [measure::column $table time]
    set vout [measure::column $table [dict get $options vout]]
    set current [measure::column $table [dict get $options le]]
    measure::check_sorted $times time
    set file [dict get $table file]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$last < $stop * (1 - 1e-9)} {
        error [format "%s: data end at %g s, before --stop %g s (run cut short)" $file $last $stop]
    }
    foreach segment $segments {
        lassign $segment name start end
        if {$start < $first} {
            error [format "segment %s starts at %g s, before the data start at %g s" $name $start $first]
        }
        if {$end > $stop * (1 + 1e-9)} {
            error [format "segment %s ends at %g s, after --stop %g s" $name $end $stop]
        }
        if {($end - $start) < 3 * $window * (1 - 1e-9)} {
            error [format "segment %s is %g s long, too short for three windows of %g s" \
                    $name [expr {$end - $start}] $window]
        }
    }

    # figures of each segment
    set figures [dict create]
    foreach segment $segments {
        lassign $segment name start end
        set ic1 [expr {$name in $judged}]
        lassign [read_windows $times $vout $current $start $end $window $periods \
                $frequency $rload $pin $ic1] gains currents

        set gain [final $name "tone gain" $gains $gain_band_db dB]
        set seconds [settling_time $gains $gain $gain_band_db $window]
        if {$ic1} {
            set ic1_final [mean [lrange $currents end-1 end]]
            if {$ic1_final <= 0} {
                error [format "segment %s: final Ic1 of %.4g mA is not positive (check the\
                        sign of the --le column)" $name [expr {1e3 * $ic1_final}]]
            }
            set relative [lmap value $currents {expr {100 * $value / $ic1_final}}]
            final $name "Ic1" $relative [expr {100 * $ic1_band}] %
            set ic1_seconds [settling_time $relative 100.0 [expr {100 * $ic1_band}] $window]
            puts stderr [format "settle: %s gain %.3f us, Ic1 %.3f us" \
                    $name [expr {1e6 * $seconds}] [expr {1e6 * $ic1_seconds}]]
            set seconds [expr {max($seconds, $ic1_seconds)}]
        }
        dict set figures ${name}_settle_us [expr {1e6 * $seconds}]
        dict set figures ${name}_gain_db $gain
        if {$ic1} {
            dict set figures ${name}_ic1_ma [expr {1e3 * $ic1_final}]
        }
    }
    return $figures
}

measure::main settle settle::run $argv
