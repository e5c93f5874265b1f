# Tests of measure::ngspice_errors, the ngspice log reader of the benches and records

set suite ngspice_log
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root benches post measure.tcl]

set singular "Warning: singular matrix:  check nodes q.x1#base and q.x1#emitter"
set stepping "Note: Starting dynamic gmin stepping"
set completed "Note: Dynamic gmin stepping completed"
set analysis "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
set solver "Using SPARSE 1.3 as Direct Linear Solver"

proc log {args} {
    join $args \n
}

# One analysis

test ngspice_log-1.1 {warning and completed stepping in the same analysis} -body {
    measure::ngspice_errors [log $analysis $solver $singular $stepping $completed "No. of Data Rows : 1"]
} -result {}

test ngspice_log-1.2 {warning with no completed stepping before the data rows} -body {
    measure::ngspice_errors [log $analysis $singular $stepping "No. of Data Rows : 1"]
} -result [list $singular]

test ngspice_log-1.3 {two analyses, each warning cleared by its own stepping} -body {
    measure::ngspice_errors [log $analysis $singular $stepping $completed "No. of Data Rows : 1" \
            $analysis $singular $stepping $completed "No. of Data Rows : 81"]
} -result {}

# Across analyses

test ngspice_log-2.1 {warning in one analysis, completed stepping in the next} -body {
    measure::ngspice_errors [log $analysis $singular $stepping "No. of Data Rows : 1" \
            $analysis $singular $stepping $completed "No. of Data Rows : 81"]
} -result [list $singular]

test ngspice_log-2.2 {warning before a new analysis starts, stepping after it} -body {
    measure::ngspice_errors [log $analysis $singular $analysis $completed]
} -result [list $singular]

test ngspice_log-2.3 {warning before a plot line, stepping after it} -body {
    measure::ngspice_errors [log $singular "plot = op1" $completed "plot = ac1"]
} -result [list $singular]

test ngspice_log-2.4 {the second of two analyses is the one left open} -body {
    measure::ngspice_errors [log $analysis $singular $completed "No. of Data Rows : 1" \
            $analysis $singular $stepping]
} -result [list $singular]

test ngspice_log-2.5 {open warnings and errors are given in the order of the log} -body {
    set first "Warning: singular matrix:  check nodes a and b"
    measure::ngspice_errors [log $analysis $first "No. of Data Rows : 1" \
            "Error: no such vector vin" $analysis $completed]
} -result {{Warning: singular matrix:  check nodes a and b} {Error: no such vector vin}}

# A log of benches/sp.sp on the extracted core at tt, 2.5 V and 27 C (shortened)

set sp_log [log "Circuit: * run at tt, 2.5 v, 27 c" $analysis $solver \
        "Warning: singular matrix:  check nodes q.xdut.xmirror.x13.qnpn13g2#collCI and q.xdut.xmirror.x13.qnpn13g2#emitter" \
        $stepping $completed "No. of Data Rows : 1" "ic1_ma = 3.37236" "vcb_v = 0.306368" \
        $analysis $solver \
        "Warning: singular matrix:  check nodes q.xdut.xmirror.x13.qnpn13g2#collCI and q.xdut.xmirror.x13.qnpn13g2#emitter" \
        $stepping $completed "No. of Data Rows : 81" \
        "Note: Simulation executed from .control section"]

test ngspice_log-3.1 {sp bench log passes} -body {
    measure::ngspice_errors $sp_log
} -result {}

test ngspice_log-3.2 {sp bench log with the stepping of its first analysis lost fails} -body {
    llength [measure::ngspice_errors [regsub $completed $sp_log {}]]
} -result 1

# Transient fallback

set gmin_failed "Warning: Dynamic gmin stepping failed"
set true_failed "Warning: True gmin stepping failed"
set source_failed "Warning: source stepping failed"
set fallback {"Note: Transient op started" "Note: Ramptime enabled" "Note: Transient op finished successfully"}

test ngspice_log-4.1 {failed steppings cleared by a finished transient op} -body {
    measure::ngspice_errors [log $analysis $stepping $gmin_failed $true_failed $source_failed \
            {*}$fallback "No. of Data Rows : 1"]
} -result {}

test ngspice_log-4.2 {failed steppings with no transient op before the data rows} -body {
    measure::ngspice_errors [log $analysis $stepping $gmin_failed $source_failed "No. of Data Rows : 1"]
} -result [list $gmin_failed $source_failed]

test ngspice_log-4.3 {failed stepping in one analysis, transient op in the next} -body {
    measure::ngspice_errors [log $analysis $gmin_failed "No. of Data Rows : 1" \
            $analysis {*}$fallback "No. of Data Rows : 81"]
} -result [list $gmin_failed]

test ngspice_log-4.4 {a failed transient op is an error} -body {
    lsort [measure::ngspice_errors [log $analysis $gmin_failed "Note: Transient op started" \
            "Warning: Transient op failed" "No. of Data Rows : 1"]]
} -result [lsort [list $gmin_failed "Warning: Transient op failed"]]

file delete -force $work
cleanupTests
