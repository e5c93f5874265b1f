# Harness shared by the tests of benches/post

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rolna_${suite}_[pid]]
file mkdir $work
# Harness

# Runs a Tcl script and returns its exit status, stdout and stderr.
proc run_script {script arguments} {
    global work
    set errors [file join $work stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set stderr [read -nonewline $channel]
    close $channel
    return [dict create status $status out $output err $stderr]
}

# Runs an entry script of benches/post with SIGNOFF_DIR pointing at the
# scratch folder.
proc post {script arguments {environment {}}} {
    global env root work
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER} {
        unset -nocomplain env($name)
    }
    set env(SIGNOFF_DIR) $work
    dict for {name value} $environment {
        set env($name) $value
    }
    run_script [file join $root benches post $script] $arguments
}

# Runs an ngspice deck in batch mode in its folder. A missing ngspice or a
# failed run is an error, never a skip.
proc run_ngspice {folder deck} {
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck >& ngspice.log
    } finally {
        cd $here
    }
}

proc figures {result} {
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result err]"
    }
    set figures {}
    foreach line [split [dict get $result out] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "malformed figure line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc near {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$name = $value, expected $expected within $tolerance"
}

proc failed {result pattern} {
    if {[dict get $result status] == 1 && [dict get $result out] eq ""
            && [string match -nocase $pattern [dict get $result err]]} {
        return ok
    }
    return $result
}

# Writes columns the way ngspice wrdata does, nine significant digits.
proc write_table {name names columns} {
    global work
    set channel [open [file join $work $name] w]
    puts $channel " [join [lmap column $names {format %-15s $column}] { }]"
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel [join [lmap column $columns {format {% .8e} [lindex $column $index]}] {  }]
    }
    close $channel
}

# Operating point as the benches echo it, and the windows of signoff/rolna.toml
set op_windows {--ic1 3.06,3.74 --vcb 0.15,0.45}

proc write_op_point {name ic1 vcb} {
    write_text $name "ic1_ma = $ic1\nvcb_v = $vcb\n"
}

proc write_text {name text} {
    global work
    set channel [open [file join $work $name] w]
    puts -nonewline $channel $text
    close $channel
}
