#!/usr/bin/env tclsh
# Loop gain of a Rolna bias loop through a Tian probe inside its block

# Each loop is broken where the npn13G2 bases of its block leave a named
# node. The bases move to loop_in and the probe joins loop_in back to that node.
set loops {
    vcb    {cell rolna_vcb    node ig   count 4}
    mirror {cell rolna_mirror node iref count 6}
}
set model npn13G2
set base 1
set sweep {start 100 stop 20e9}
set tolerance {vcas_v 5e-3 vcb_v 5e-3 ve1_v 50e-6}
# analyses of the deck in their order
set plots {op ac ac tran}

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here .. post measure.tcl]
source [file join $here .. model netlist.tcl]

proc fail {message} {
    puts stderr "loop_gain: $message"
    exit 1
}

proc slurp {file} {
    if {[catch {measure::read_text $file} text]} {
        fail $text
    }
    return $text
}

# SPICE lines with their + continuations joined
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc subckt_range {lines cell} {
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$start >= 0} {
                fail "$cell is defined twice in the netlist"
            }
            set start $index
        } elseif {$keyword eq ".ends" && $start >= 0 && ![info exists stop]} {
            set stop $index
        }
    }
    if {$start < 0 || ![info exists stop]} {
        fail "no complete .subckt $cell in the netlist"
    }
    return [list $start $stop]
}

# Moves the loop's HBT bases off the node and closes the wire with the probe
proc insert_probe {lines loop} {
    global model base
    dict with loop {}
    lassign [subckt_range $lines $cell] start stop
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]

    set seen [expr {[lsearch -nocase -exact $ports $node] >= 0}]
    set moved {}
    for {set index [expr {$start + 1}]} {$index < $stop} {incr index} {
        set line [lindex $lines $index]
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -nocase -regexp $words {^(loop_in|vloop|iloop)$}] >= 0} {
            fail "$cell already uses one of the probe names loop_in, vloop, iloop"
        }
        set device [netlist::instance $line]
        if {$device eq ""} {
            continue
        }
        set nodes [dict get $device nodes]
        if {[lsearch -nocase -exact $nodes $node] >= 0} {
            set seen 1
        }
        if {[string equal -nocase [dict get $device model] $model]
                && [string equal -nocase [lindex $nodes $base] $node]} {
            lset words $base+1 loop_in
            lset lines $index [join $words]
            lappend moved [lindex $words 0]
        }
    }
    if {!$seen} {
        fail "$cell has no node $node"
    }
    if {[llength $moved] != $count} {
        fail "$cell: expected $count $model bases on $node, found\
                [llength $moved] ([join $moved {, }])"
    }

    set probe [list \
            "vloop loop_in $node dc 0 ac 1" \
            "iloop 0 $node dc 0 ac 0"]
    return [list [linsert $lines $stop {*}$probe] $moved]
}

# Hierarchical name of the block's one instance in the top cell rolna
proc instance_path {top cell} {
    set lines [logical_lines [slurp $top]]
    lassign [subckt_range $lines rolna] start stop
    set found {}
    foreach line [lrange $lines $start+1 $stop-1] {
        set device [netlist::instance $line]
        if {$device ne "" && [string equal -nocase [dict get $device model] $cell]} {
            lappend found [lindex [regexp -all -inline {\S+} $line] 0]
        }
    }
    if {[llength $found] != 1} {
        fail "$top: expected one instance of $cell in rolna, found [llength $found]"
    }
    return xdut.[string tolower [lindex $found 0]]
}

proc printed_values {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+) = (\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Arguments and environment

if {[llength $argv] != 1 || ![dict exists $loops [lindex $argv 0]]} {
    fail "usage: loop_gain.tcl [join [dict keys $loops] |]"
}
set name [lindex $argv 0]
set loop [dict get $loops $name]
foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        fail "$variable is not set"
    }
}
set work $env(SIGNOFF_DIR)

# Probed copy of the netlist

lassign [insert_probe [logical_lines [slurp $env(SIGNOFF_NETLIST)]] $loop] lines moved
set cells [file join $work loop_cells.spice]
measure::write_text $cells [join $lines \n]\n
set path [instance_path [file join $root ip rolna.sp] [dict get $loop cell]]
puts stderr "loop_gain: $name loop probed at [dict get $loop node] of $path, bases of [join $moved {, }]"

# Deck and simulation

set deck [file join $work loop_gain.sp]
set log [file join $work loop_gain.log]
measure::write_text $deck [string map [list \
        @HEADER@ $env(SIGNOFF_HEADER) \
        @CELLS@ $cells \
        @ROOT@ $root \
        @PATH@ $path \
        @START@ [dict get $sweep start] \
        @STOP@ [dict get $sweep stop]] [slurp [file join $here loop_gain.sp]]]
file delete -force [file join $work loop.dat]

cd $work
set status [measure::run_ngspice $deck $log]

# ngspice goes on after a failed analysis, and later lines can then read the
# vectors of an older plot. Every error line and every plot name are checked.
set text [slurp $log]
set errors [measure::ngspice_errors $text]
if {$status || [llength $errors]} {
    fail "ngspice: [string trim [lindex [concat $errors {{exited non-zero}}] 0]] (see $log)"
}
set ran [lmap {- plot} [regexp -all -inline -line {^plot = ([a-z]+)\d+\s*$} $text] {set plot}]
if {$ran ne $plots} {
    fail "analyses [join $ran {, }] ran instead of [join $plots {, }] (see $log)"
}
if {[regexp {Transient op started} $text]} {
    puts stderr "loop_gain: ngspice reached the operating point by its transient fallback"
}
set values [printed_values $text]

# Operating point against the power-up transient

foreach {figure limit} $tolerance {
    foreach kind {op ramp} {
        if {![dict exists $values ${kind}_$figure]
                || ![string is double -strict [dict get $values ${kind}_$figure]]} {
            fail "no ${kind}_$figure in $log"
        }
    }
    set op [dict get $values op_$figure]
    set ramp [dict get $values ramp_$figure]
    if {abs($op - $ramp) > $limit} {
        fail "operating point has $figure = $op, the power-up transient $ramp"
    }
}
puts stderr [format "loop_gain: operating point vcas %.4f V, VCB %.4f V" \
        [dict get $values op_vcas_v] [dict get $values op_vcb_v]]

# Phase margin

set status 0
if {[catch {exec [info nameofexecutable] [file join $root benches post loop.tcl] loop.dat \
        >@ stdout 2>@ stderr} message options]} {
    lassign [dict get $options -errorcode] kind - status
    if {$kind ne "CHILDSTATUS"} {
        fail $message
    }
}
exit $status
