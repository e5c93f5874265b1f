# Tests of the blocker figures in tools/sweep.tcl

set suite sweep
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root tools sweep.tcl]

set powers {-30 -25 -20 -15 -10}

proc limit {peaks {powers {}}} {
    if {$powers eq ""} {
        set powers $::powers
    }
    set found [vce_limit $powers $peaks 2.0]
    list [dict get $found kind] [format %.3f [dict get $found power]]
}

# Tone EMF

test sweep-1.1 {tone EMF: 20 mV at -30 dBm, 10 dB is a factor of sqrt(10)} -body {
    list [tone_emf -30] [tone_emf -20] [tone_emf -10]
} -result {20m 63.25m 200m}

# Crossing of 2 V

test sweep-2.1 {crossing interpolated between the points either side} -body {
    limit {1.6 1.8 2.2 2.5 2.8}
} -result {crossing -22.500}

test sweep-2.2 {points given out of order} -body {
    limit {2.8 2.2 1.6 2.5 1.8} {-10 -20 -30 -15 -25}
} -result {crossing -22.500}

test sweep-2.3 {interpolation is linear in the peak, not its square} -body {
    limit {1.6 1.8 1.9 2.3 2.8}
} -result {crossing -18.750}

test sweep-2.4 {first crossing wins, early peak over the limit} -body {
    limit {1.6 2.1 1.9 2.3 2.4}
} -result {crossing -26.000}

test sweep-2.5 {first crossing wins, later peak over the limit} -body {
    limit {1.6 1.9 2.1 1.95 2.4}
} -result {crossing -22.500}

test sweep-2.6 {a peak of exactly 2 V counts as reached} -body {
    limit {1.6 1.8 2.0 2.5 2.8}
} -result {crossing -20.000}

test sweep-2.7 {every peak under 2 V: the highest power is a lower bound} -body {
    limit {1.5 1.6 1.7 1.8 1.9}
} -result {above -10.000}

test sweep-2.8 {lowest power already over 2 V} -body {
    limit {2.1 2.2 2.3 2.4 2.5}
} -result {below -30.000}

test sweep-2.9 {a failed point inside the crossing is passed over and named} -body {
    set found [vce_limit $powers {1.6 1.8 {} 2.2 2.5} 2.0]
    list [format %.3f [dict get $found power]] \
            [string match "*failed point(s) at -20 dBm*" [dict get $found text]]
} -result {-20.000 1}

# Refused inputs

test sweep-3.1 {garbled peak} -body {
    vce_limit $powers {1.6 1.8 2.2x 2.5 2.8} 2.0
} -returnCodes error -match glob -result "*'2.2x' at -20 dBm is not a number*"

test sweep-3.2 {garbled power} -body {
    vce_limit {-30 -25 -2O -15 -10} {1.6 1.8 2.2 2.5 2.8} 2.0
} -returnCodes error -match glob -result "*'-2O' is not a number*"

test sweep-3.3 {one peak short} -body {
    vce_limit $powers {1.6 1.8 2.2 2.5} 2.0
} -returnCodes error -match glob -result "*one VCE peak for each*"

test sweep-3.4 {no peak recorded at all} -body {
    vce_limit $powers {{} {} {} {} {}} 2.0
} -returnCodes error -match glob -result "*no VCE peak recorded*"

file delete -force $work
# Summary lines of signoff sim

test sweep-3.1 {figures of a whole line} -body {
    set result [parse_summaries "op tt temp=27.0 vdd=2.5: vcb_v=0.29221, ic1_ma=3.3569" op]
    list [figure $result op.vcb_v] [figure $result op.ic1_ma] [dict get $result errors]
} -result {0.29221 3.3569 {}}

test sweep-3.2 {a line cut short by signoff keeps the figures before the cut} -body {
    set result [parse_summaries "op tt temp=27.0 vdd=2.5: vcb_v=0.29221, vce_qdf_v=0.7971 and 13 more" op]
    list [figure $result op.vcb_v] [figure $result op.vce_qdf_v] [figure $result op.ic1_ma] \
            [dict get $result errors]
} -result {0.29221 0.7971 {} {}}

test sweep-3.3 {a garbled figure fails the run} -body {
    set result [parse_summaries "op tt temp=27.0 vdd=2.5: vcb_v=0.29x, ic1_ma=3.3569" op]
    llength [dict get $result errors]
} -result 1

test sweep-3.4 {a failed run in place of the figures fails} -body {
    set result [parse_summaries "op tt temp=27.0 vdd=2.5: the command of bench op exited with 1" op]
    llength [dict get $result errors]
} -result 1

test sweep-3.5 {a bench without a summary line fails} -body {
    set result [parse_summaries "twotone tt: gain_db=14.5" op]
    dict get $result errors
} -result {{op: no summary line (twotone tt: gain_db=14.5)}}

cleanupTests
