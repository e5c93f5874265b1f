# Shared procs for the Rolna post-processing scripts

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable kelvin 273.15
    variable reference_temp 290.0
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1.0)}]
}

# Entry point and arguments

# Runs an entry script's command and prints its figures. Figures are only
# printed once all of them have been computed, so a failure leaves stdout empty.
proc measure::main {name command arguments} {
    if {[catch {uplevel #0 [list $command $arguments]} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    set lines {}
    dict for {figure value} $figures {
        if {![finite $value]} {
            puts stderr "$name: $figure is not a finite number ($value)"
            exit 1
        }
        lappend lines [format "%s = %.6g" $figure $value]
    }
    puts [join $lines \n]
    exit 0
}

proc measure::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} result]} {
        return 0
    }
    return $result
}

proc measure::options {arguments defaults count} {
    set options $defaults
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {![dict exists $defaults $key]} {
                error "unknown option $word"
            }
            if {![llength $arguments]} {
                error "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $key $value
        } else {
            lappend files [path $word]
        }
    }
    if {[llength $files] != $count} {
        error "expected $count data file(s), got [llength $files]"
    }
    dict set options files $files
    return $options
}

proc measure::number {value what} {
    variable number_pattern
    if {![regexp $number_pattern $value] || ![finite $value]} {
        error "$what: '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc measure::option {options key} {
    set value [dict get $options $key]
    if {$value eq ""} {
        error "missing option --$key"
    }
    return [number $value "option --$key"]
}

proc measure::path {name} {
    if {[file pathtype $name] eq "relative" && [info exists ::env(SIGNOFF_DIR)]
            && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

# Text files

# Whole text of a file. A file that is not there fails as "no WHAT FILE".
proc measure::read_text {file {what {}}} {
    if {![file isfile $file]} {
        error "[expr {$what eq "" ? "no" : "no $what"}] $file"
    }
    if {[catch {open $file r} channel]} {
        error "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc measure::write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Operating point

# Options of a post script whose deck wrote its operating point: the file and
# the windows of Ic1 and of VCB of Q1.
proc measure::operating_point_options {} {
    return {op {} ic1 {} vcb {}}
}

# Reads the "name = number" lines that a deck echoes into a file.
proc measure::read_figures {file what} {
    set figures [dict create]
    set number 0
    foreach line [split [read_text $file $what] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$file line $number: expected name = number, got '[string trim $line]'"
        }
        dict set figures $name [number $value "$file line $number"]
    }
    return $figures
}

proc measure::range_option {options key} {
    set text [dict get $options $key]
    set bounds [split $text ,]
    if {[llength $bounds] != 2} {
        error "option --$key: expected low,high, got '$text'"
    }
    lassign $bounds low high
    set low [number $low "option --$key"]
    set high [number $high "option --$key"]
    if {$low > $high} {
        error "option --$key: $low is above $high"
    }
    return [list $low $high]
}

# Refuses a run whose operating point lies outside the Ic1 or VCB window. The
# bias can hold a second state in which the small-signal figures still look
# plausible, so the state is checked before any figure is taken. Without any
# of the three options nothing is checked (decks that write no operating point).
proc measure::check_operating_point {options} {
    if {[dict get $options op] eq "" && [dict get $options ic1] eq ""
            && [dict get $options vcb] eq ""} {
        return
    }
    foreach key {op ic1 vcb} {
        if {[dict get $options $key] eq ""} {
            error "missing option --$key"
        }
    }
    set file [path [dict get $options op]]
    set figures [read_figures $file "operating-point file"]
    foreach {key figure unit} {ic1 ic1_ma mA vcb vcb_v V} {
        lassign [range_option $options $key] low high
        if {![dict exists $figures $figure]} {
            error "$file: no line '$figure = number'"
        }
        set value [dict get $figures $figure]
        if {$value < $low || $value > $high} {
            error [format "operating point outside its window: %s = %.4g %s, window %g to %g %s" \
                    $figure $value $unit $low $high $unit]
        }
    }
}

# Data files

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Every field must be a plain decimal number, which also rejects the nan and
# inf that ngspice writes for a failed point.
proc measure::read_table {file} {
    variable number_pattern
    if {![file isfile $file]} {
        error "no data file $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} {
        error "$file: first line is empty, expected column names"
    }
    if {[regexp $number_pattern [lindex $names 0]]} {
        error "$file: first line holds numbers, not column names (set wr_vecnames)"
    }

    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$file line $number: [llength $fields] fields, the header names $width"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field] || abs($field) == Inf} {
                error "$file line $number: '$field' is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$file: no data rows"
    }
    return [dict create file $file names $names rows $rows]
}

# A complex vector is written as two columns under one name, so a repeated
# name is refused rather than guessed at.
proc measure::column {table name} {
    set file [dict get $table file]
    set names [dict get $table names]
    set found [lsearch -all -exact $names $name]
    if {![llength $found]} {
        error "$file: no column '$name' (columns: $names)"
    }
    if {[llength $found] > 1} {
        error "$file: column '$name' appears [llength $found] times, write complex\
                vectors as separate real and imaginary vectors"
    }
    set index [lindex $found 0]
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

proc measure::require_points {values count what} {
    if {[llength $values] < $count} {
        error "$what: [llength $values] point(s), need at least $count"
    }
}

proc measure::check_sorted {values what} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $previous} {
            error "$what is not in increasing order ($value after $previous)"
        }
        set previous $value
    }
}

# Interpolation

# Linear interpolation in sorted xs. A point within 1e-9 of the data range
# counts as inside, because the data hold only nine significant digits.
proc measure::interpolate {xs ys x what} {
    set low [lindex $xs 0]
    set high [lindex $xs end]
    set tolerance [expr {1e-9 * max(abs($low), abs($high))}]
    if {$x < $low - $tolerance || $x > $high + $tolerance} {
        error "$what: $x lies outside the data ($low to $high)"
    }
    set index [lsearch -real -sorted -bisect $xs $x]
    if {$index < 0} {
        return [lindex $ys 0]
    }
    if {$index >= [llength $xs] - 1} {
        return [lindex $ys end]
    }
    lassign [lrange $xs $index $index+1] x0 x1
    lassign [lrange $ys $index $index+1] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Cuts a piecewise-linear signal to [start, stop], with interpolated end points.
proc measure::clip {times values start stop what} {
    set tolerance [expr {1e-9 * max(abs($start), abs($stop))}]
    if {$start < [lindex $times 0] - $tolerance || $stop > [lindex $times end] + $tolerance} {
        error "$what: data from [lindex $times 0] to [lindex $times end] do not cover\
                the window $start to $stop"
    }
    set first [lsearch -real -sorted -bisect $times $start]
    set last [lsearch -real -sorted -bisect $times $stop]
    set clipped_times [list $start {*}[lrange $times $first+1 $last] $stop]
    set clipped_values [list [interpolate $times $values $start $what] \
            {*}[lrange $values $first+1 $last] [interpolate $times $values $stop $what]]
    return [list $clipped_times $clipped_values]
}

# Spectra

# Values of a sampled signal at count even steps from start, each from the
# cubic through the four data points around it (two at either end of the data).
# A repeated time point is dropped, because the cubic needs distinct times.
proc measure::resample {times values start step count} {
    set xs {}
    set ys {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne "" && $t <= $previous} {
            continue
        }
        lappend xs $t
        lappend ys $v
        set previous $t
    }
    set last [expr {[llength $xs] - 1}]
    if {$last < 3} {
        error "[llength $xs] distinct time points, need at least 4"
    }

    set samples {}
    set index 0
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $xs $index+1] <= $x} {
            incr index
        }
        set first [expr {min(max($index - 1, 0), $last - 3)}]
        lassign [lrange $xs $first $first+3] x0 x1 x2 x3
        lassign [lrange $ys $first $first+3] y0 y1 y2 y3
        set d0 [expr {$x - $x0}]
        set d1 [expr {$x - $x1}]
        set d2 [expr {$x - $x2}]
        set d3 [expr {$x - $x3}]
        lappend samples [expr {
                $y0 * $d1 * $d2 * $d3 / (($x0 - $x1) * ($x0 - $x2) * ($x0 - $x3))
                + $y1 * $d0 * $d2 * $d3 / (($x1 - $x0) * ($x1 - $x2) * ($x1 - $x3))
                + $y2 * $d0 * $d1 * $d3 / (($x2 - $x0) * ($x2 - $x1) * ($x2 - $x3))
                + $y3 * $d0 * $d1 * $d2 / (($x3 - $x0) * ($x3 - $x1) * ($x3 - $x2))}]
    }
    return $samples
}

# Amplitude of the line at frequency in count even samples from start. The
# window must hold a whole number of its cycles, so the plain sum over the
# samples leaks nothing from the other lines.
proc measure::line_amplitude {samples start step frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set real 0.0
    set imag 0.0
    set k 0
    foreach v $samples {
        set phase [expr {$omega * ($start + $k * $step)}]
        set real [expr {$real + $v * cos($phase)}]
        set imag [expr {$imag - $v * sin($phase)}]
        incr k
    }
    return [expr {2 * hypot($real, $imag) / [llength $samples]}]
}

proc measure::dbm {amplitude rload what} {
    if {$amplitude <= 0} {
        error "$what: no signal"
    }
    return [expr {10 * log10($amplitude * $amplitude / (2 * $rload) / 1e-3)}]
}

# Two-tone test

# Output power in dBm of each line (name -> frequency) in the window from
# start, and the VCE peak there. The window must hold a whole number of cycles
# of every line, else the tones leak into the IM3 bins. We also ask for 20
# samples per cycle of the highest line on average. The output is resampled
# evenly, as many samples as the window holds, because straight pieces between
# ngspice's uneven points put an error of the strong tones into the IM3 bins.
proc measure::tone_lines {times vout vce lines start window rload} {
    set stop [expr {$start + $window}]
    lassign [clip $times $vout $start $stop vout] window_times
    lassign [clip $times $vce $start $stop vce2] - window_vce

    dict for {line frequency} $lines {
        set cycles [expr {$frequency * $window}]
        if {abs($cycles - round($cycles)) > 1e-6} {
            error "window holds [format %.6g $cycles] cycles of $line, it must hold a whole number"
        }
    }
    set needed [expr {int(ceil(20 * $window * [tcl::mathfunc::max {*}[dict values $lines]]))}]
    set count [llength $window_times]
    if {$count < $needed} {
        error "only $count samples in the window from $start, need at least $needed"
    }

    set step [expr {$window / $count}]
    set samples [resample $times $vout $start $step $count]
    set power [dict create]
    dict for {line frequency} $lines {
        set amplitude [line_amplitude $samples $start $step $frequency]
        dict set power $line [dbm $amplitude $rload "vout at $line"]
    }
    return [list $power [tcl::mathfunc::max {*}$window_vce]]
}

proc measure::check_tones {times f1 f2 window rload drift} {
    if {$window <= 0 || $rload <= 0 || $drift <= 0} {
        error "window, rload and drift must be positive"
    }
    if {$f1 <= 0 || $f2 <= $f1} {
        error "tones must satisfy 0 < f1 < f2 (f1 $f1, f2 $f2)"
    }
    require_points $times 2 "time"
    check_sorted $times "time"
}

proc measure::two_tone_window {times vout vce f1 f2 pin start window rload} {
    set lines [dict create f1 $f1 f2 $f2 im3_low [expr {2 * $f1 - $f2}] \
            im3_high [expr {2 * $f2 - $f1}]]
    lassign [tone_lines $times $vout $vce $lines $start $window $rload] power vce_peak
    set p1 [dict get $power f1]
    set p2 [dict get $power f2]
    set iip3_low [expr {$pin + ($p1 - [dict get $power im3_low]) / 2}]
    set iip3_high [expr {$pin + ($p2 - [dict get $power im3_high]) / 2}]
    return [dict create \
            gain_db [expr {($p1 + $p2) / 2 - $pin}] \
            iip3_dbm [expr {min($iip3_low, $iip3_high)}] \
            iip3_low_dbm $iip3_low \
            iip3_high_dbm $iip3_high \
            vce_peak_v $vce_peak]
}

# Figures of the window from start, checked against the window after it. The
# response at the difference frequency builds up slowly at the base of Q1, so
# an IIP3 that still moves by more than drift dB is refused as unsettled. The
# VCE peak is the larger of the two windows.
proc measure::two_tone {times vout vce f1 f2 pin start window rload drift} {
    check_tones $times $f1 $f2 $window $rload $drift
    if {2 * $f1 - $f2 <= 0} {
        error "lower IM3 frequency 2*f1-f2 is not positive"
    }

    set first [two_tone_window $times $vout $vce $f1 $f2 $pin $start $window $rload]
    set next [two_tone_window $times $vout $vce $f1 $f2 $pin \
            [expr {$start + $window}] $window $rload]
    set moved [expr {[dict get $next iip3_dbm] - [dict get $first iip3_dbm]}]
    if {abs($moved) > $drift} {
        error [format "IIP3 moved by %.3f dB from the window at %g s to the next\
                (%.3f to %.3f dBm), more than %g dB, so the response has not settled" \
                $moved $start [dict get $first iip3_dbm] [dict get $next iip3_dbm] $drift]
    }
    dict set first iip3_next_dbm [dict get $next iip3_dbm]
    dict set first vce_peak_v [expr {max([dict get $first vce_peak_v], [dict get $next vce_peak_v])}]
    return $first
}

# Tone gain and VCE peak without the IM3 lines, for tone powers at which IM3
# has not settled. The gain is checked against the window after it in the same
# way as IIP3 is in two_tone.
proc measure::tone_gain {times vout vce f1 f2 pin start window rload drift} {
    check_tones $times $f1 $f2 $window $rload $drift

    set gains {}
    set peaks {}
    foreach at [list $start [expr {$start + $window}]] {
        lassign [tone_lines $times $vout $vce [dict create f1 $f1 f2 $f2] $at $window $rload] \
                power peak
        lappend gains [expr {([dict get $power f1] + [dict get $power f2]) / 2 - $pin}]
        lappend peaks $peak
    }
    lassign $gains first next
    set moved [expr {$next - $first}]
    if {abs($moved) > $drift} {
        error [format "tone gain moved by %.3f dB from the window at %g s to the next,\
                more than %g dB, so the response has not settled" $moved $start $drift]
    }
    return [dict create gain_db $first gain_next_db $next \
            vce_peak_v [tcl::mathfunc::max {*}$peaks]]
}

# Entry of the two-tone post scripts: options, then figure (two_tone or
# tone_gain) of the time, vout and vce2 columns of the one data file.
proc measure::two_tone_entry {figure arguments} {
    set options [options $arguments [dict merge \
            {f1 {} f2 {} pin {} start {} window {} rload 50 drift {}} [operating_point_options]] 1]
    check_operating_point $options
    set values {}
    foreach key {f1 f2 pin start window rload drift} {
        lappend values [option $options $key]
    }
    set table [read_table [lindex [dict get $options files] 0]]
    $figure [column $table time] [column $table vout] [column $table vce2] {*}$values
}

# Noise figure

# The input-referred density includes the source resistor at circuit
# temperature. A density below that resistor's own noise means the resistor is
# not at circuit temperature or is noiseless, and is refused.
proc measure::noise_figure {density rs temp} {
    variable boltzmann
    variable kelvin
    variable reference_temp
    set kelvins [expr {$temp + $kelvin}]
    if {$rs <= 0 || $kelvins <= 0} {
        error "rs and the absolute temperature must be positive"
    }
    set source [expr {4 * $boltzmann * $kelvins * $rs}]
    set total [expr {$density * $density}]
    if {$total < $source * (1 - 1e-5)} {
        error "inoise [format %.6g $density] V/sqrt(Hz) is below the noise of the\
                source resistor at $temp C"
    }
    set factor [expr {1 + ($total - $source) / (4 * $boltzmann * $reference_temp * $rs)}]
    return [expr {10 * log10($factor)}]
}

# S-parameters

proc measure::read_sparameters {file} {
    read_sparameter_columns $file {s11r s11i s21r s21i s12r s12i s22r s22i}
}

proc measure::read_sparameter_columns {file names} {
    set table [read_table $file]
    set columns [list [column $table frequency]]
    foreach name $names {
        lappend columns [column $table $name]
    }
    set frequencies [lindex $columns 0]
    check_sorted $frequencies "$file: frequency"
    return $columns
}

# Magnitudes are floored at 1e-15 so an ideal zero reads as -300 dB.
proc measure::db {real imag} {
    expr {20 * log10(max(hypot($real, $imag), 1e-15))}
}

# Rollett K and |D| of one point. K is limited to 1e12 in magnitude, which is
# what a unilateral point (S12 or S21 zero) reports.
proc measure::rollett {s11r s11i s21r s21i s12r s12i s22r s22i} {
    set dr [expr {$s11r * $s22r - $s11i * $s22i - ($s12r * $s21r - $s12i * $s21i)}]
    set di [expr {$s11r * $s22i + $s11i * $s22r - ($s12r * $s21i + $s12i * $s21r)}]
    set delta [expr {hypot($dr, $di)}]
    set numerator [expr {1 - $s11r**2 - $s11i**2 - $s22r**2 - $s22i**2 + $delta**2}]
    set denominator [expr {2 * hypot($s12r, $s12i) * hypot($s21r, $s21i)}]
    if {$denominator <= 1e-12 * abs($numerator)} {
        set k [expr {$numerator < 0 ? -1e12 : 1e12}]
    } else {
        set k [expr {$numerator / $denominator}]
    }
    return [list $k $delta]
}

# A wide sweep that stops short of span (low high) is refused, because K and
# |D| are judged over the whole span.
proc measure::sparameter_figures {band_file wide_file frequency band_low band_high {span {}}} {
    if {$band_low > $band_high} {
        error "band $band_low to $band_high is empty"
    }
    set band [read_sparameters $band_file]
    set wide [read_sparameters $wide_file]
    if {[llength $span]} {
        lassign $span span_low span_high
        set frequencies [lindex $wide 0]
        set first [lindex $frequencies 0]
        set last [lindex $frequencies end]
        set tolerance [expr {1e-9 * $span_high}]
        if {$first > $span_low + $tolerance || $last < $span_high - $tolerance} {
            error "$wide_file: sweep from [format %g $first] to [format %g $last] Hz does not\
                    span [format %g $span_low] to [format %g $span_high] Hz"
        }
    }

    lassign $band frequencies s11r s11i s21r s21i s12r s12i s22r s22i
    set s21_db [lmap real $s21r imag $s21i {db $real $imag}]
    set s21 [interpolate $frequencies $s21_db $frequency "$band_file: --freq"]

    set tolerance [expr {1e-9 * $band_high}]
    set s11_worst {}
    set s22_worst {}
    foreach f $frequencies r11 $s11r i11 $s11i r22 $s22r i22 $s22i {
        if {$f >= $band_low - $tolerance && $f <= $band_high + $tolerance} {
            lappend s11_worst [db $r11 $i11]
            lappend s22_worst [db $r22 $i22]
        }
    }
    if {![llength $s11_worst]} {
        error "$band_file: no point inside the band $band_low to $band_high"
    }

    set k_min {}
    set delta_max {}
    foreach columns [list $band $wide] {
        lassign $columns fs r11s i11s r21s i21s r12s i12s r22s i22s
        foreach f $fs r11 $r11s i11 $i11s r21 $r21s i21 $i21s r12 $r12s i12 $i12s r22 $r22s i22 $i22s {
            lassign [rollett $r11 $i11 $r21 $i21 $r12 $i12 $r22 $i22] k delta
            if {$k_min eq "" || $k < $k_min} {
                set k_min $k
                set k_min_freq $f
            }
            if {$delta_max eq "" || $delta > $delta_max} {
                set delta_max $delta
                set delta_max_freq $f
            }
        }
    }

    return [dict create \
            s21_db $s21 \
            s11_db [tcl::mathfunc::max {*}$s11_worst] \
            s22_db [tcl::mathfunc::max {*}$s22_worst] \
            k_min $k_min \
            k_min_freq $k_min_freq \
            delta_max $delta_max \
            delta_max_freq $delta_max_freq]
}

# Loop stability

# T follows closed loop = A / (1 + T), so T must start near positive real. A
# start more than 90 degrees away is refused, because a flipped sign would
# otherwise give a margin above 180 degrees that passes a lower limit.
proc measure::phase_margin {frequencies real imag} {
    variable pi
    require_points $frequencies 2 "frequency"
    check_sorted $frequencies "frequency"
    if {[lindex $frequencies 0] <= 0} {
        error "frequencies must be positive"
    }

    set magnitudes [lmap r $real i $imag {expr {hypot($r, $i)}}]
    set phases {}
    set previous 0.0
    foreach r $real i $imag {
        set phase [expr {atan2($i, $r)}]
        if {[llength $phases]} {
            set phase [expr {$phase - 2 * $pi * round(($phase - $previous) / (2 * $pi))}]
        }
        lappend phases $phase
        set previous $phase
    }

    set dc [lindex $magnitudes 0]
    if {$dc <= 1} {
        error "|T| at the lowest frequency is [format %.6g $dc], not above 1"
    }
    set start_phase [expr {[lindex $phases 0] * 180 / $pi}]
    if {abs($start_phase) > 90} {
        error "T at the lowest frequency has phase [format %.1f $start_phase] deg, not\
                near positive real (check the sign of T or start the sweep lower)"
    }

    for {set index 0} {$index < [llength $magnitudes] - 1} {incr index} {
        set m1 [lindex $magnitudes $index+1]
        if {$m1 < 1} {
            break
        }
    }
    if {$index == [llength $magnitudes] - 1} {
        error "|T| never falls below 1 (last point [format %.6g [lindex $magnitudes end]])"
    }
    if {$m1 <= 0} {
        error "|T| is zero at [lindex $frequencies $index+1] Hz"
    }

    set m0 [lindex $magnitudes $index]
    set fraction [expr {log($m0) / (log($m0) - log($m1))}]
    lassign [lrange $frequencies $index $index+1] f0 f1
    lassign [lrange $phases $index $index+1] p0 p1
    set crossover [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
    set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
    return [dict create \
            pm_deg [expr {180 + $phase * 180 / $pi}] \
            fc_hz $crossover \
            dc_gain_db [expr {20 * log10($dc)}]]
}

# ngspice logs

# Runs ngspice in batch mode on deck into log and returns its exit status.
# stdout is line-buffered, so that the notes on stderr stay in order with the
# analyses, which measure::ngspice_errors needs.
proc measure::run_ngspice {deck log} {
    catch {exec stdbuf -oL ngspice -b $deck > $log 2>@1}
}

# Lines of an ngspice log that void a run. ngspice only warns of a singular
# matrix or a failed stepping and then tries the next way to the operating
# point (gmin stepping, source stepping, its transient fallback). A warning
# is cleared by a completed stepping or a finished transient op of the same
# analysis only, because the caller still checks the operating point that
# analysis reached. An analysis ends at its
# data rows, and a new one starts at "Doing analysis" or at a "plot = NAME"
# line that a deck echoes, so a warning that is still open there voids the run.
# The warning can land inside another line, because ngspice and the device
# models write to the log unsynchronised.
proc measure::ngspice_errors {text} {
    set errors {}
    set unresolved {}
    foreach line [split $text \n] {
        if {[regexp -nocase {doing analysis at|no\. of data rows|^\s*plot = } $line]} {
            lappend errors {*}$unresolved
            set unresolved {}
        }
        if {[regexp -nocase {stepping completed|transient op finished successfully} $line]} {
            set unresolved {}
        } elseif {[regexp -nocase {warning: singular matrix|warning: [a-z ]*stepping failed} $line]} {
            lappend unresolved [string trim $line]
        } elseif {[regexp -nocase {error|abort|too small|singular|failed} $line]} {
            lappend errors [string trim $line]
        }
    }
    concat $errors $unresolved
}
