# Tests of benches/post/compression.tcl

set suite compression
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set pi [expr {acos(-1.0)}]
set frequency 2.44e9
set options {--freq 2.44e9 --start 100e-9 --window 50e-9 --drift 0.1 --rload 50}

# Uneven grid from 50 to 150 ns, steps of 2 to 8 ps
expr {srand(7)}
set times {}
for {set time 50e-9} {$time < 150e-9} {set time [expr {$time + 2e-12 + 6e-12 * rand()}]} {
    lappend times $time
}
lappend times 150e-9

# One level: a tone at pin + gain dBm into 50 ohm (scaled by later from
# 100 ns on), and a VCE whose peak is peak
proc level_file {name pin gain peak {later 1.0}} {
    global times pi frequency
    set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** (($pin + $gain) / 10.0))}]
    set w [expr {2 * $pi * $frequency}]
    set vout [lmap time $times {
        expr {($time >= 100e-9 ? $later : 1.0) * $amplitude * cos($w * $time + 0.4)}
    }]
    set vce [lmap time $times {expr {1.2 + ($peak - 1.2) * cos($w * $time + 0.4)}}]
    set pins [lmap time $times {set pin}]
    write_table $name {time vout vce2 pin_dbm} [list $times $vout $vce $pins]
}

# Gain 14.5, 14.3, 13.8 and 13.0 dB at -30, -10, -6 and -2 dBm: 1 dB down
# at -4.5 dBm in and 9.0 dBm out. VCE reaches 2 V at -4.667 dBm.
level_file l1.dat -30 14.5 1.5
level_file l2.dat -10 14.3 1.8
level_file l3.dat -6 13.8 1.95
level_file l4.dat -2 13.0 2.1

proc compression {files {arguments {}}} {
    global options
    if {$arguments eq ""} {
        set arguments $options
    }
    post compression.tcl [list {*}$arguments {*}$files]
}

test compression-1.1 {known compression points} -body {
    set figures [figures [compression {l1.dat l2.dat l3.dat l4.dat}]]
    list [near $figures gain_db 14.5 0.02] [near $figures ip1db_dbm -4.5 0.02] \
            [near $figures op1db_dbm 9.0 0.02] [near $figures vce_2v_dbm -4.6667 0.02]
} -result {ok ok ok ok}

test compression-1.2 {files in the other order} -body {
    set figures [figures [compression {l4.dat l2.dat l3.dat l1.dat}]]
    list [near $figures ip1db_dbm -4.5 0.02] [near $figures gain_db 14.5 0.02]
} -result {ok ok}

test compression-1.3 {twice the output at the top level is no compression} -body {
    level_file up.dat -2 19.0 2.1
    set result [compression {l1.dat l2.dat l3.dat up.dat}]
    list [dict exists [figures $result] ip1db_dbm] [near [figures $result] compression_db 0.7 0.02] \
            [string match "*1 dB compression is not reached*" [dict get $result err]]
} -result {0 ok 1}

test compression-1.5 {the largest drop is taken, whichever level holds it} -body {
    level_file m1.dat -20 13.6 1.5
    level_file m2.dat -10 14.2 1.6
    set first [figures [compression {l1.dat m1.dat m2.dat}]]
    level_file n1.dat -20 14.2 1.5
    level_file n2.dat -10 13.6 1.6
    set second [figures [compression {l1.dat n1.dat n2.dat}]]
    list [near $first compression_db 0.9 0.02] [near $second compression_db 0.9 0.02]
} -result {ok ok}

test compression-1.6 {a drop of 1.5 dB at the top level} -body {
    set figures [figures [compression {l1.dat l2.dat l4.dat}]]
    near $figures compression_db 1.5 0.02
} -result ok

test compression-1.4 {VCE under 2 V leaves out its figure} -body {
    level_file low.dat -2 13.0 1.99
    dict exists [figures [compression {l1.dat l2.dat l3.dat low.dat}]] vce_2v_dbm
} -result 0

test compression-2.1 {output still moving between windows} -body {
    level_file moving.dat -6 13.8 1.95 1.03
    failed [compression {l1.dat l2.dat moving.dat l4.dat}] "*moving.dat: output moves 0.257 dB*"
} -result ok

test compression-2.2 {two files of one level} -body {
    failed [compression {l1.dat l2.dat l2.dat l4.dat}] "*same tone level*"
} -result ok

test compression-2.3 {too few levels} -body {
    failed [compression {l1.dat l4.dat}] "*at least three*"
} -result ok

test compression-2.4 {a missing file} -body {
    failed [compression {l1.dat l2.dat gone.dat}] "*no data file*"
} -result ok

test compression-2.5 {a garbled file} -body {
    write_text garbled.dat " time vout vce2 pin_dbm\n 0 0 1x -30\n"
    failed [compression {l1.dat l2.dat garbled.dat}] "*not a finite number*"
} -result ok

cleanupTests
