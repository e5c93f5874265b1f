# Tests of benches/post/stability.tcl

set suite stability
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set names {frequency s11r s11i s21r s21i s12r s12i s22r s22i}
set options {--from 1e8 --to 6e10}

# One column a name from rows of {frequency s11 s21 s12 s22} with real parameters
proc sweep {rows} {
    set columns {}
    foreach row $rows {
        lassign $row f s11 s21 s12 s22
        lappend columns [list $f $s11 0 $s21 0 $s12 0 $s22 0]
    }
    set result {}
    for {set index 0} {$index < 9} {incr index} {
        lappend result [lmap row $columns {lindex $row $index}]
    }
    return $result
}

proc stability {rows {arguments {}}} {
    global names options
    write_table stability.dat $names [sweep $rows]
    if {$arguments eq ""} {
        set arguments $options
    }
    figures [post stability.tcl [list {*}$arguments stability.dat]]
}

test stability-1.1 {matched attenuator of 0.5: mu = 1/a^2} -body {
    set figures [stability {{1e8 0 0.5 0.5 0} {6e10 0 0.5 0.5 0}}]
    list [near $figures mu_min 4.0 1e-5] [near $figures mu_source_min 4.0 1e-5]
} -result {ok ok}

test stability-1.2 {mismatched input: mu 2.5 and mu' 1/0.7} -body {
    set figures [stability {{1e8 0.5 2 0.1 0} {6e10 0.5 2 0.1 0}}]
    list [near $figures mu_min 2.5 1e-5] [near $figures mu_source_min [expr {1 / 0.7}] 1e-5]
} -result {ok ok}

test stability-1.3 {ports swapped: the two figures swap} -body {
    set figures [stability {{1e8 0 2 0.1 0.5} {6e10 0 2 0.1 0.5}}]
    list [near $figures mu_min [expr {1 / 0.7}] 1e-5] [near $figures mu_source_min 2.5 1e-5]
} -result {ok ok}

test stability-1.4 {least mu and its frequency, least first} -body {
    set figures [stability {{1e8 0.5 2 0.1 0} {1e9 0 0.5 0.5 0} {6e10 0 0.5 0.5 0}}]
    list [near $figures mu_min 2.5 1e-5] [near $figures mu_min_freq 1e8 1]
} -result {ok ok}

test stability-1.5 {least mu and its frequency, least last} -body {
    set figures [stability {{1e8 0 0.5 0.5 0} {1e9 0 0.5 0.5 0} {6e10 0.5 2 0.1 0}}]
    list [near $figures mu_min 2.5 1e-5] [near $figures mu_min_freq 6e10 1]
} -result {ok ok}

test stability-1.6 {K and delta of the attenuator} -body {
    set figures [stability {{1e8 0 0.5 0.5 0} {6e10 0 0.5 0.5 0}}]
    list [near $figures k_min [expr {(1 + 0.0625) / (2 * 0.25)}] 1e-5] [near $figures delta_max 0.25 1e-5]
} -result {ok ok}

test stability-1.7 {an active point reads mu under 1} -body {
    set figures [stability {{1e8 0.9 5 0.5 0.9} {6e10 0 0.5 0.5 0}}]
    expr {[dict get $figures mu_min] < 1}
} -result 1

test stability-2.1 {a sweep that stops short of 60 GHz fails} -body {
    write_table stability.dat $names [sweep {{1e8 0 0.5 0.5 0} {2e10 0 0.5 0.5 0}}]
    failed [post stability.tcl [list {*}$options stability.dat]] "*spans*not*"
} -result ok

test stability-2.2 {a sweep that starts late fails} -body {
    write_table stability.dat $names [sweep {{1e9 0 0.5 0.5 0} {6e10 0 0.5 0.5 0}}]
    failed [post stability.tcl [list {*}$options stability.dat]] "*spans*not*"
} -result ok

test stability-2.3 {a garbled point fails} -body {
    write_text stability.dat " frequency s11r s11i s21r s21i s12r s12i s22r s22i\n1e8 0 0 nan 0 0.5 0 0 0\n"
    failed [post stability.tcl [list {*}$options stability.dat]] "*not a finite number*"
} -result ok

test stability-2.4 {a missing file fails} -body {
    file delete [file join $work stability.dat]
    failed [post stability.tcl [list {*}$options stability.dat]] "*no data file*"
} -result ok

cleanupTests
