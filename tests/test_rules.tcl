# Tests of tools/rule_margins.py on small GDS cases built here

set suite rules
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
exec $python [file join $root tests cases rule_cases.py] $work

proc margins {name args} {
    global python root work
    set status 0
    if {[catch {exec $python [file join $root tools rule_margins.py] {*}$args \
            [file join $work $name] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set rules {}
    foreach line [split $output \n] {
        if {[regexp {^\S+ (.+): margin (\S+) (?:um|mA) \(limit [^)]+\), .*, (ok|VIOLATION|n/a)$} \
                $line -> rule margin verdict]} {
            dict set rules $rule [list $margin $verdict]
        }
    }
    dict create status $status rules $rules out $output
}

proc verdict {result rule} {
    lindex [dict get $result rules $rule] 1
}

proc margin {result rule} {
    lindex [dict get $result rules $rule] 0
}

# Latch-up ties

test rules-1.1 {far side of an N+ area 19.9 um from a tie passes} -body {
    set result [margins tie_19p9.gds]
    list [dict get $result status] [verdict $result LU.b] [expr {abs([margin $result LU.b] - 0.065) < 0.002}]
} -result {0 ok 1}

test rules-1.2 {far side 20.1 um from a tie fails} -body {
    set result [margins tie_20p1.gds]
    list [dict get $result status] [verdict $result LU.b]
} -result {1 VIOLATION}

test rules-1.3 {40 um strip with a tie 1 um past one end fails at its far end} -body {
    set result [margins strip_40.gds]
    list [dict get $result status] [verdict $result LU.b] [string match "*is 41.000 um*" [dict get $result out]]
} -result {1 VIOLATION 1}

test rules-1.4 {p+ Activ without a contact is no tie} -body {
    set result [margins tie_uncontacted.gds]
    list [dict get $result status] [verdict $result LU.b]
} -result {1 VIOLATION}

test rules-1.5 {the farther of two N+ areas sets the margin, listed last} -body {
    margin [margins tie_two_near_first.gds] LU.b
} -result 0.965

test rules-1.6 {the farther of two N+ areas sets the margin, listed first} -body {
    margin [margins tie_two_far_first.gds] LU.b
} -result 0.965

# Wide-metal spacing

test rules-2.1 {0.21 um beside a wide Metal1 line fails} -body {
    set result [margins m1_wide_0p21.gds]
    list [dict get $result status] [verdict $result {Metal1 wide}] [margin $result {Metal1 wide}]
} -result {1 VIOLATION -0.010}

test rules-2.2 {0.22 um beside a wide Metal1 line passes} -body {
    set result [margins m1_wide_0p22.gds]
    list [dict get $result status] [verdict $result {Metal1 wide}] [margin $result {Metal1 wide}]
} -result {0 ok 0.000}

test rules-2.3 {0.23 um beside a wide Metal2 line fails} -body {
    set result [margins m2_wide_0p23.gds]
    list [dict get $result status] [verdict $result {Metal2 wide}]
} -result {1 VIOLATION}

test rules-2.4 {0.24 um beside a wide Metal2 line passes} -body {
    set result [margins m2_wide_0p24.gds]
    list [dict get $result status] [verdict $result {Metal2 wide}]
} -result {0 ok}

test rules-2.5 {0.5 um beside a line 12 um wide over 12 um fails the 0.6 um rule only} -body {
    set result [margins m1_very_wide_0p5.gds]
    list [dict get $result status] [verdict $result {Metal1 very wide}] [verdict $result {Metal1 wide}]
} -result {1 VIOLATION ok}

test rules-2.6 {0.6 um beside a line 12 um wide passes} -body {
    set result [margins m1_very_wide_0p6.gds]
    list [dict get $result status] [verdict $result {Metal1 very wide}]
} -result {0 ok}

test rules-2.7 {4.9 um beside a wide TopMetal2 line over 60 um fails} -body {
    set result [margins tm2_wide_4p9.gds]
    list [dict get $result status] [verdict $result {TopMetal2 wide}]
} -result {1 VIOLATION}

test rules-2.8 {5 um beside a wide TopMetal2 line passes} -body {
    set result [margins tm2_wide_5p0.gds]
    list [dict get $result status] [verdict $result {TopMetal2 wide}]
} -result {0 ok}

test rules-2.9 {narrow lines are not held to the wide rule} -body {
    set result [margins m1_narrow.gds]
    list [dict get $result status] [verdict $result {Metal1 wide}]
} -result {0 n/a}

test rules-2.10 {a run of 0.8 um beside a wide line is not held to it} -body {
    set result [margins m1_short_run.gds]
    list [dict get $result status] [verdict $result {Metal1 wide}]
} -result {0 ok}

test rules-2.11 {nearer neighbour on the left sets the margin} -body {
    margin [margins m1_two_near_left.gds] {Metal1 wide}
} -result 0.030

test rules-2.12 {nearer neighbour on the right sets the margin} -body {
    margin [margins m1_two_near_right.gds] {Metal1 wide}
} -result 0.030

# Current density of straps

proc strap {name current {net vx} {layer Metal2}} {
    margins $name.gds --strap $name:$net:$current:$layer
}

test rules-4.1 {a 2 um Metal2 strap carries 3 mA within its 4 mA} -body {
    set result [strap strap_2um 3.0]
    list [dict get $result status] [verdict $result {vx current on Metal2}] \
        [margin $result {vx current on Metal2}] [string match "*narrowest width 2.000 um*" [dict get $result out]]
} -result {0 ok 1.000 1}

test rules-4.2 {twice the current on the same strap fails} -body {
    set result [strap strap_2um 6.0]
    list [dict get $result status] [verdict $result {vx current on Metal2}] [margin $result {vx current on Metal2}]
} -result {1 VIOLATION -2.000}

test rules-4.3 {taps under the strap do not narrow it} -body {
    margin [strap strap_taps 3.0] {vx current on Metal2}
} -result 1.000

test rules-4.4 {the narrower of two necks sets the width, listed last} -body {
    set result [strap strap_necks_wide_first 3.0]
    list [dict get $result status] [margin $result {vx current on Metal2}] \
        [string match "*narrowest width 1.000 um at (31.000*" [dict get $result out]]
} -result {1 -1.000 1}

test rules-4.5 {the narrower of two necks sets the width, listed first} -body {
    set result [strap strap_necks_narrow_first 3.0]
    list [dict get $result status] [margin $result {vx current on Metal2}] \
        [string match "*narrowest width 1.000 um at (11.000*" [dict get $result out]]
} -result {1 -1.000 1}

test rules-4.6 {an upright strap is measured across its height} -body {
    set result [strap strap_upright 3.0 vy TopMetal2]
    list [dict get $result status] [margin $result {vy current on TopMetal2}] \
        [string match "*narrowest width 6.000 um*" [dict get $result out]]
} -result {0 93.000 1}

test rules-4.7 {a net with no label fails} -body {
    set result [strap strap_2um 3.0 nonet]
    list [dict get $result status] [string match "*no net labelled nonet*" [dict get $result out]]
} -result {1 1}

test rules-4.8 {a strap layer that the net does not draw fails} -body {
    set result [strap strap_2um 3.0 vx Metal3]
    list [dict get $result status] [string match "*net vx has no Metal3*" [dict get $result out]]
} -result {1 1}

test rules-4.9 {straps of a cell that is not checked fail} -body {
    set result [margins strap_2um.gds --strap nocell:vx:3.0:Metal2]
    list [dict get $result status] [string match "*straps given for nocell*" [dict get $result out]]
} -result {1 1}

test rules-4.10 {a strap with a garbled current fails} -body {
    set result [margins strap_2um.gds --strap strap_2um:vx:three:Metal2]
    list [dict get $result status] [string match "*not a number*" [dict get $result out]]
} -result {1 1}

# Metal layers present

test rules-5.1 {Metal1 written under another number fails instead of reading n/a} -body {
    set result [margins metal1_misnumbered.gds]
    list [dict get $result status] [string match "*lacks Metal1 (8/0) around via 19/0*" [dict get $result out]] \
        [dict size [dict get $result rules]]
} -result {1 1 0}

test rules-5.2 {a labelled metal that is absent fails} -body {
    set result [margins metal2_absent.gds]
    list [dict get $result status] [string match "*lacks Metal2 (10/0) under its labels*" [dict get $result out]]
} -result {1 1}

# Refused inputs

test rules-3.1 {missing GDS} -body {
    set result [margins absent.gds]
    list [dict get $result status] [string match "*no such file*" [dict get $result out]]
} -result {1 1}

test rules-3.2 {garbled GDS} -body {
    set result [margins garbled.gds]
    list [dict get $result status] [string match "*not readable as GDS*" [dict get $result out]]
} -result {1 1}

file delete -force $work
cleanupTests
