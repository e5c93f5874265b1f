# Tests of benches/post/op.tcl

set suite op
source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc vce_log {pairs} {
    set text "Circuit: Rolna operating point from a supply ramp\n"
    foreach {name value} $pairs {
        append text "vce_${name}_v = $value\n"
    }
    return $text
}

test op-1.1 {largest VCE of three groups, largest last} -body {
    write_text run.log [vce_log {q1 0.957 q3 0.956 q2 1.5378}]
    near [figures [post op.tcl {--groups 3 run.log}]] vce_dc_max_v 1.5378 1e-6
} -result ok

test op-1.2 {largest VCE first} -body {
    write_text run.log [vce_log {q2 1.5378 q1 0.957 q3 0.956}]
    near [figures [post op.tcl {--groups 3 run.log}]] vce_dc_max_v 1.5378 1e-6
} -result ok

test op-1.3 {the worst group is named} -body {
    write_text run.log [vce_log {q1 0.957 q4 1.94 q2 1.65}]
    dict get [post op.tcl {--groups 3 run.log}] err
} -result {op: largest VCE on q4}

test op-1.4 {other lines and meas results are left alone} -body {
    write_text run.log "dc_q1               =  9.57e-01 from=  5.5e-06 to=  6e-06\n[vce_log {q1 0.957}]vcb_v = 0.3\n"
    near [figures [post op.tcl {--groups 1 run.log}]] vce_dc_max_v 0.957 1e-6
} -result ok

test op-2.1 {a missing group fails} -body {
    write_text run.log [vce_log {q1 0.957 q2 1.5}]
    failed [post op.tcl {--groups 3 run.log}] "*2 HBT groups in the log, expected 3*"
} -result ok

test op-2.2 {a group printed twice fails} -body {
    write_text run.log [vce_log {q1 0.957 q1 1.5}]
    failed [post op.tcl {--groups 2 run.log}] "*printed twice*"
} -result ok

test op-2.3 {a garbled value fails} -body {
    write_text run.log [vce_log {q1 0.957 q2 {1.5 from= 5e-6}}]
    failed [post op.tcl {--groups 2 run.log}] "*not a number*"
} -result ok

test op-2.4 {an empty value fails} -body {
    write_text run.log "vce_q1_v = \n"
    failed [post op.tcl {--groups 1 run.log}] "*not a number*"
} -result ok

test op-2.5 {a missing log fails} -body {
    file delete [file join $work run.log]
    failed [post op.tcl {--groups 1 run.log}] "*no ngspice log*"
} -result ok

test op-3.1 {a peak under its own name, from a checked operating point} -body {
    write_text run.log "[vce_log {q2 1.82 q1 0.95}]vce_q2 = 1.82 from= 2.9e-06\n"
    write_text op_point.txt "ic1_ma = 3.3\nvcb_v = 0.28\n"
    set result [figures [post op.tcl {--groups 2 --name vce_peak_v --op op_point.txt --ic1 3.06,3.74 --vcb 0.15,0.45 run.log}]]
    list [dict keys $result] [near $result vce_peak_v 1.82 1e-6]
} -result {vce_peak_v ok}

test op-3.2 {a run from a wrong operating point is refused} -body {
    write_text run.log [vce_log {q2 1.82 q1 0.95}]
    write_text op_point.txt "ic1_ma = 0.0004\nvcb_v = 0.28\n"
    failed [post op.tcl {--groups 2 --op op_point.txt --ic1 3.06,3.74 --vcb 0.15,0.45 run.log}] \
            "*operating point outside its window: ic1_ma*"
} -result ok

test op-3.3 {a figure name that is no VCE fails} -body {
    write_text run.log [vce_log {q2 1.82}]
    failed [post op.tcl {--groups 1 --name peak run.log}] "*option --name*"
} -result ok

cleanupTests
