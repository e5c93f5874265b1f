# Tests of tools/runs.tcl, the parallel runner of the record tools

set suite runs
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root tools runs.tcl]

# A job script that prints its folder's name and a variable of its
# environment, sleeps for the given milliseconds and exits with the given code.
write_text job.tcl {
    puts "[file tail [pwd]] [expr {[info exists env(RUNS_TEST)] ? $env(RUNS_TEST) : "unset"}]"
    after [lindex $argv 0]
    exit [lindex $argv 1]
}

proc job {name sleep code {environment {}}} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set job [dict create key $name folder $folder \
            command [list [info nameofexecutable] [file join $work job.tcl] $sleep $code]]
    if {[llength $environment]} {
        dict set job environment $environment
    }
    return $job
}

# Keeps the order in which the jobs end, and returns what finish is given.
proc finished {job text failed finished total} {
    lappend ::order [dict get $job key]
    return [list [string trim $text] $failed $finished $total]
}

test runs-1.1 {each job runs in its folder and its figures are kept by key} -body {
    set ::order {}
    set results [runs::run_all [list [job a 300 0] [job b 10 0] [job c 10 0]] 2 finished]
    list [dict get $results a] [dict get $results b] [lsort [dict keys $results]]
} -result {{{a unset} 0 3 3} {{b unset} 0 1 3} {a b c}}

# With two at once, c starts when b ends and ends before a does.
test runs-1.2 {no more than limit jobs at once} -body {
    set ::order
} -result {b c a}

test runs-1.3 {one at a time runs in order} -body {
    set ::order {}
    runs::run_all [list [job a 200 0] [job b 10 0] [job c 10 0]] 1 finished
    set ::order
} -result {a b c}

test runs-1.4 {a non-zero exit is passed on as failed} -body {
    dict get [runs::run_all [list [job bad 10 3]] 1 finished] bad
} -result {{bad unset} 1 1 1}

test runs-1.5 {a job's environment reaches its command} -body {
    lindex [dict get [runs::run_all [list [job env 10 0 {RUNS_TEST set}]] 1 finished] env] 0
} -result {env set}

test runs-1.6 {no jobs: nothing runs} -body {
    runs::run_all {} 2 finished
} -result {}

test runs-1.7 {a command that cannot start fails} -body {
    set job [dict create key x folder $work command [list [file join $work no_such_program]]]
    runs::run_all [list $job] 1 finished
} -returnCodes error -match glob -result {*no_such_program*}

file delete -force $work
cleanupTests
