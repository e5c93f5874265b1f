#!/usr/bin/env tclsh
# Records of the Rolna model (power, vcb, ct or split), from the control files in benches/control

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post measure.tcl]
source [file join $root tools runs.tcl]
set config tools/datasheet.toml
set osdi [file join $root build rolna.osdi]
# ngspice runs at once, each on one thread
set max_runs [expr {[info exists env(RECORD_RUNS)] ? $env(RECORD_RUNS) : 3}]
if {![string is integer -strict $max_runs] || $max_runs < 1} {
    puts stderr "RECORD_RUNS must be a whole number of runs, not '$max_runs'"
    exit 1
}
set tones {f1 2.436e9 f2 2.444e9 start 270e-9 window 250e-9 rload 50 drift 0.2}

# exponential only: avalanche off and Cbc linearised at the operating point
set variants {
    all {}
    exponential_only {avalanche 0 cbc_charge 0}
    no_avalanche {avalanche 0}
    no_cbc {cbc_charge 0}
    ideal_bias {bias_network 0}
    ideal_bias_exponential_only {bias_network 0 avalanche 0 cbc_charge 0}
}

set records {
    power {
        deck model_power.sp reltol 1e-7 step 1p each_point 1
        points {-40 -37.5 -35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15 -12.5 -10}
        cards {{tt 27}} variants {all}
    }
    vcb {
        deck model_vcb.sp reltol 1e-5 step 5p each_point 0
        points {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
        cards {{tt 0} {tt 27} {tt 70}}
        variants {all exponential_only no_avalanche no_cbc}
    }
    vcb_schematic {
        deck model_vcb.sp reltol 1e-5 step 5p each_point 0 schematic 1
        points {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
        cards {{tt 0} {tt 27} {tt 70}}
        variants {all}
    }
    ct {
        deck model_ct.sp reltol 1e-5 step 5p each_point 0
        points {0.5e-12 0.75e-12 1.0e-12 1.25e-12 1.5e-12 1.75e-12 2.0e-12 2.5e-12 3.0e-12}
        cards {{tt 27}} variants {all}
    }
    split {
        deck model_power.sp reltol 1e-5 step 5p each_point 0
        points {-30}
        cards {{tt 27} {slow_cold 0} {fast_hot 70}}
        variants {all exponential_only ideal_bias ideal_bias_exponential_only}
    }
}

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

# Model cards

# Characterises the blocks at one corner and temperature through the model
# bench and returns the folder that holds the card, its header and the
# start-up file that signoff wrote for that run.
proc model_card {record corner temp schematic} {
    global root config
    set out [file join build records $record card_${corner}_$temp]
    file delete -force [file join $root $out]
    set command [list signoff sim $config model_card --corner $corner --at temp=$temp \
            --samples 0 --out $out -j 1]
    if {$schematic} {
        lappend command --schematic
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "model card at $corner, $temp C: $output"
    }
    set folders [glob -nocomplain -type d [file join $root $out spec model_card *]]
    if {[llength $folders] != 1} {
        fail "model card at $corner, $temp C: expected one run folder, found [llength $folders]\n$output"
    }
    set folder [lindex $folders 0]
    foreach file {rolna_card.lib header.spice} {
        if {![file isfile [file join $folder $file]]} {
            fail "model card at $corner, $temp C: no $file in $folder"
        }
    }
    set figures [dict create]
    foreach name {ic1_ma vcb1_v vcb2_v} {
        if {![regexp "\\m$name=(\[-+0-9.eE\]+)" $output -> value]} {
            fail "model card at $corner, $temp C: no $name in\n$output"
        }
        dict set figures $name $value
    }
    dict create folder $folder spice [file join $root $out spice] figures $figures
}

# Decks

proc deck_text {record card variant points} {
    global root osdi variants
    set folder [dict get $card folder]
    set switches {}
    dict for {name value} [dict get $variants $variant] {
        append switches "altermod rolna_card $name = $value\n"
    }
    set fixture [string map [list @HEADER@ [file join $folder header.spice] \
            @CARD@ [file join $folder rolna_card.lib] @ROOT@ $root \
            @RELTOL@ [dict get $record reltol]] \
            [measure::read_text [file join $root benches control model_twotone.inc]]]
    set deck [string map [list @OSDI@ $osdi @SWITCHES@ $switches @STEP@ [dict get $record step] \
            @POINTS@ [join $points]] \
            [measure::read_text [file join $root benches control [dict get $record deck]]]]
    list $fixture $deck
}

# Parallel runs, at most max_runs ngspice processes at once

# The deck's log goes beside it, and the run's status is the first error that
# ngspice wrote, or "" where there is none.
proc deck_finished {job text failed finished total} {
    set folder [dict get $job folder]
    measure::write_text [file join $folder deck.log] $text
    set errors [measure::ngspice_errors $text]
    set status [expr {$failed || [llength $errors] ?
            [lindex [concat $errors {{ngspice exited non-zero}}] 0] : ""}]
    puts "  [file tail $folder]: [expr {$status eq "" ? "ok" : $status}]"
    flush stdout
    return $status
}

# Two-tone figures of one point, or the reason there are none

proc point_figures {file pin} {
    global tones
    if {[catch {
        set table [measure::read_table $file]
        dict with tones {
            measure::two_tone [measure::column $table time] [measure::column $table vout] \
                    [measure::column $table vce2] $f1 $f2 $pin $start $window $rload $drift
        }
    } result]} {
        return [dict create error $result]
    }
    return $result
}


proc format_value {value digits} {
    if {$value eq ""} {
        return ""
    }
    format %.${digits}f $value
}

# Record

if {[llength $argv] != 1 || ![dict exists $records [lindex $argv 0]]} {
    fail "usage: model_records.tcl [join [dict keys $records] |]"
}
set name [lindex $argv 0]
set record [dict get $records $name]
set schematic [expr {[dict exists $record schematic] && [dict get $record schematic]}]
set source [expr {$schematic ? "the schematic" : "the extracted core"}]
if {![file isfile $osdi]} {
    fail "no compiled model $osdi (make model)"
}
set state [runs::tree_state $root {models ip layout benches signoff tools}]
set started [clock seconds]
file delete -force [file join $root build records $name]

puts "model cards"
set cards [dict create]
foreach pair [dict get $record cards] {
    lassign $pair corner temp
    dict set cards $pair [model_card $name $corner $temp $schematic]
    puts "  $corner, $temp C: [dict get $cards $pair figures]"
}

# The long runs of the power record go one point a deck, so that they share
# the cores.
set jobs {}
foreach pair [dict get $record cards] {
    lassign $pair corner temp
    foreach variant [dict get $record variants] {
        set groups [expr {[dict get $record each_point] ?
                [lmap point [dict get $record points] {list $point}] :
                [list [dict get $record points]]}]
        foreach points $groups {
            set label ${corner}_${temp}_$variant
            if {[dict get $record each_point]} {
                append label _$points
            }
            set folder [file join $root build records $name $label]
            file mkdir $folder
            lassign [deck_text $record [dict get $cards $pair] $variant $points] fixture deck
            measure::write_text [file join $folder fixture.sp] $fixture
            measure::write_text [file join $folder deck.sp] [string map [list @FIXTURE@ [file join $folder fixture.sp]] $deck]
            lappend jobs [dict create key $folder folder $folder command {ngspice -b deck.sp} \
                    environment [list SPICE_USERINIT_DIR [dict get $cards $pair spice]] \
                    corner $corner temp $temp variant $variant points $points]
        }
    }
}
puts "control files: [llength $jobs] decks"
set statuses [runs::run_all $jobs $max_runs deck_finished]

set rows {}
foreach job $jobs {
    dict with job {}
    set deck_error [dict get $statuses $folder]
    foreach point $points {
        set pin [expr {$name eq "power" || $name eq "split" ? $point : -30}]
        set file [file join $folder point_$point]
        if {$deck_error ne "" && ![file isfile $file]} {
            set figures [dict create error "ngspice: $deck_error"]
        } else {
            set figures [point_figures $file $pin]
        }
        lappend rows [list $corner $temp $variant $point $pin $figures]
    }
}

# CSV

set header {corner temp_c variant point pin_dbm iip3_dbm iip3_low_dbm iip3_high_dbm
    iip3_next_dbm gain_db im3_low_dbm im3_high_dbm vce_peak_v status}
set lines {}
foreach row $rows {
    lassign $row corner temp variant point pin figures
    if {[dict exists $figures error]} {
        lappend lines [csv::join [list $corner $temp $variant $point $pin {} {} {} {} {} {} {} {} \
                "failed: [string map {\n { }} [dict get $figures error]]"]]
        continue
    }
    set output [expr {$pin + [dict get $figures gain_db]}]
    set im3_low [expr {$output - 2 * ([dict get $figures iip3_low_dbm] - $pin)}]
    set im3_high [expr {$output - 2 * ([dict get $figures iip3_high_dbm] - $pin)}]
    lappend lines [csv::join [list $corner $temp $variant $point $pin \
            [format_value [dict get $figures iip3_dbm] 3] \
            [format_value [dict get $figures iip3_low_dbm] 3] \
            [format_value [dict get $figures iip3_high_dbm] 3] \
            [format_value [dict get $figures iip3_next_dbm] 3] \
            [format_value [dict get $figures gain_db] 3] \
            [format_value $im3_low 2] [format_value $im3_high 2] \
            [format_value [dict get $figures vce_peak_v] 4] ok]]
}
set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
set cards_text [join [lmap pair [dict get $record cards] {
    lassign $pair corner temp
    set figures [dict get $cards $pair figures]
    format "%s at %s C (Ic1 %s mA, VCB1 %s V, VCB2 %s V)" $corner $temp \
            [dict get $figures ic1_ma] [dict get $figures vcb1_v] [dict get $figures vcb2_v]
}] "; "]
file mkdir [file join $root doc records]
set output [file join $root doc records model_$name.csv]
measure::write_text $output "# make model_$name (tclsh tools/model_records.tcl $name), started $state,\
        figures from the model (models/rolna.va) with its card from $source by\
        signoff sim of the model bench with --card, at reltol [dict get $record reltol] with\
        a step of at most [dict get $record step], [llength $rows] points in $minutes min.\
        Cards: $cards_text\n[csv::join $header]\n[join $lines \n]\n"
puts "wrote $output"
set failed [llength [lsearch -all -glob $lines {*,failed:*}]]
if {$failed} {
    puts "$failed of [llength $lines] points failed, see the status column"
}
