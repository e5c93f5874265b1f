#!/usr/bin/env tclsh
# Edwards-Sinsky mu at both ports, Rollett K and |delta| over a wide S-parameter sweep

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# mu of the load side and mu' of the source side at one point
proc mu_pair {s11r s11i s21r s21i s12r s12i s22r s22i} {
    set dr [expr {$s11r * $s22r - $s11i * $s22i - ($s12r * $s21r - $s12i * $s21i)}]
    set di [expr {$s11r * $s22i + $s11i * $s22r - ($s12r * $s21i + $s12i * $s21r)}]
    set product [expr {hypot($s12r, $s12i) * hypot($s21r, $s21i)}]

    # delta times the conjugate of S11, and of S22
    set a11r [expr {$dr * $s11r + $di * $s11i}]
    set a11i [expr {$di * $s11r - $dr * $s11i}]
    set a22r [expr {$dr * $s22r + $di * $s22i}]
    set a22i [expr {$di * $s22r - $dr * $s22i}]

    set load [expr {(1 - $s11r**2 - $s11i**2) / (hypot($s22r - $a11r, $s22i - $a11i) + $product)}]
    set source [expr {(1 - $s22r**2 - $s22i**2) / (hypot($s11r - $a22r, $s11i - $a22i) + $product)}]
    return [list $load $source]
}

proc run {arguments} {
    set options [measure::options $arguments {from {} to {}} 1]
    set from [measure::option $options from]
    set to [measure::option $options to]
    set file [lindex [dict get $options files] 0]
    lassign [measure::read_sparameters $file] fs r11s i11s r21s i21s r12s i12s r22s i22s

    set tolerance 1e-6
    if {[lindex $fs 0] > $from * (1 + $tolerance) || [lindex $fs end] < $to * (1 - $tolerance)} {
        error "$file spans [lindex $fs 0] to [lindex $fs end] Hz, not $from to $to Hz"
    }

    set worst {}
    foreach f $fs r11 $r11s i11 $i11s r21 $r21s i21 $i21s r12 $r12s i12 $i12s r22 $r22s i22 $i22s {
        lassign [mu_pair $r11 $i11 $r21 $i21 $r12 $i12 $r22 $i22] mu mu_source
        lassign [measure::rollett $r11 $i11 $r21 $i21 $r12 $i12 $r22 $i22] k delta
        foreach {name value sense} [list mu_min $mu -1 mu_source_min $mu_source -1 \
                k_min $k -1 delta_max $delta 1] {
            if {![dict exists $worst $name] || $sense * ($value - [dict get $worst $name]) > 0} {
                dict set worst $name $value
                dict set worst ${name}_freq $f
            }
        }
    }
    return $worst
}

measure::main stability run $argv
