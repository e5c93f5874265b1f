# Tests of benches/post/kick.tcl and the kick deck

set suite kick
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set options {--ic1 3.06,3.74 --vcb 0.15,0.45 --after vbm,vb1,ig,vcas,dip}

proc kick_log {before afters {vcb 0.3}} {
    set text "ic1_before_ma = $before\nvcb_before_v = $vcb\n"
    foreach name {vbm vb1 ig vcas dip} value $afters {
        if {$value ne ""} {
            append text "ic1_${name}_ma = $value\n"
        }
    }
    return $text
}

proc kick_pct {text} {
    global options
    write_text run.log $text
    dict get [figures [post kick.tcl [list {*}$options run.log]]] kick_return_pct
}

test kick-1.1 {every return exact} -body {
    kick_pct [kick_log 3.4 {3.4 3.4 3.4 3.4 3.4}]
} -result 0

test kick-1.2 {worst of a 2% rise and a 1% fall, rise first} -body {
    format %.4f [kick_pct [kick_log 3.4 {3.468 3.366 3.4 3.4 3.4}]]
} -result 2.0000

test kick-1.3 {worst of a 3% fall and a 2% rise, fall last} -body {
    format %.4f [kick_pct [kick_log 3.4 {3.468 3.4 3.4 3.4 3.298}]]
} -result 3.0000

test kick-1.4 {Ic1 locked at twice its value} -body {
    format %.1f [kick_pct [kick_log 3.4 {3.4 3.4 6.8 3.4 3.4}]]
} -result 100.0

test kick-1.5 {the worst disturbance is named} -body {
    write_text run.log [kick_log 3.4 {3.4 3.4 3.4 3.5 3.4}]
    dict get [post kick.tcl [list {*}$options run.log]] err
} -result {kick: Ic1 returns worst after vcas}

test kick-2.1 {a missing disturbance fails} -body {
    write_text run.log [kick_log 3.4 {3.4 3.4 3.4 3.4 {}}]
    failed [post kick.tcl [list {*}$options run.log]] "*no ic1_dip_ma*"
} -result ok

test kick-2.2 {a start outside the Ic1 window fails} -body {
    write_text run.log [kick_log 49.3 {49.3 49.3 49.3 49.3 49.3}]
    failed [post kick.tcl [list {*}$options run.log]] "*Ic1 of 49.3 mA before*"
} -result ok

test kick-2.3 {a start outside the VCB window fails} -body {
    write_text run.log [kick_log 3.4 {3.4 3.4 3.4 3.4 3.4} 0.9]
    failed [post kick.tcl [list {*}$options run.log]] "*VCB of 0.9 V before*"
} -result ok

test kick-2.4 {a garbled figure fails} -body {
    write_text run.log [kick_log 3.4 {3.4 3.4 nan 3.4 3.4}]
    failed [post kick.tcl [list {*}$options run.log]] "*not a number*"
} -result ok

test kick-2.5 {a figure printed twice fails} -body {
    write_text run.log "[kick_log 3.4 {3.4 3.4 3.4 3.4 3.4}]ic1_ig_ma = 3.4\n"
    failed [post kick.tcl [list {*}$options run.log]] "*printed twice*"
} -result ok

test kick-2.6 {a missing log fails} -body {
    file delete [file join $work run.log]
    failed [post kick.tcl [list {*}$options run.log]] "*no ngspice log*"
} -result ok

# The kick deck on the bias as it stood before its repair, at the case that
# locked it: fast_hot, 2.65 V, 70 C, 50 uA into vbm for 1 us. The lock lasts
# until the dip, where ngspice stops, so only the vbm return is read.
proc kick_deck {folder leaves amplitude} {
    global root env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [join [list \
            "* fast_hot, 2.65 V, 70 C" \
            ".lib $models/cornerMOSlv.lib mos_ff" \
            ".lib $models/cornerMOShv.lib mos_ff" \
            ".lib $models/cornerRES.lib res_bcs" \
            ".lib $models/cornerCAP.lib cap_bcs" \
            ".lib $models/cornerHBT.lib hbt_bcs" \
            ".temp 70" \
            ".param vdd=2.65 vdd_lv=1.32"] \n]
    set channel [open [file join $root benches kick.sp]]
    set deck [read $channel]
    close $channel
    set includes ""
    foreach cell {rolna_amp rolna_mirror rolna_vcb rolna_ctrl rolna_lowgain rolna} {
        if {[file exists [file join $leaves $cell.sp]]} {
            append includes ".include [file join $leaves $cell.sp]\n"
        }
    }

    # the circuit before its repair had no mode inputs
    if {![file exists [file join $leaves rolna_ctrl.sp]]
            && ![regsub -line {^xdut rfin rfout vcc 0 iref .* rolna$} $deck "xdut rfin rfout vcc 0 iref rolna" deck]} {
        error "kick.sp has no xdut line"
    }
    if {![regsub -line {^\.include ip/rolna\.sp$} $deck "$header\n$includes" deck]
            || ![regsub -line {^\.include benches/} $deck ".include $root/benches/" deck]
            || ![regsub -line {^(ikbm .*)100u 9u 100u(.*)$} $deck "\\1$amplitude 9u $amplitude\\2" deck]} {
        error "kick.sp has no ip/rolna.sp include, load include or ikbm source"
    }
    file mkdir $folder
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi $osdi/$module.osdi"
    }
    close $channel
    set channel [open [file join $folder kick.sp] w]
    puts -nonewline $channel $deck
    close $channel
    catch {run_ngspice $folder kick.sp}
    file copy -force [file join $folder ngspice.log] [file join $folder run.log]
}

test kick-2.7 {a late reference is judged under its own name} -body {
    write_text run.log "ic1_before_ma = 3.4\nvcb_before_v = 0.3\nic1_late_ma = 3.332\n"
    set result [figures [post kick.tcl {--ic1 3.06,3.74 --vcb 0.15,0.45 --after late --name late_reference_pct run.log}]]
    list [dict keys $result] [format %.4f [dict get $result late_reference_pct]]
} -result {late_reference_pct 2.0000}

test kick-2.8 {a figure name without its unit fails} -body {
    write_text run.log "ic1_before_ma = 3.4\nvcb_before_v = 0.3\nic1_late_ma = 3.4\n"
    failed [post kick.tcl {--ic1 3.06,3.74 --vcb 0.15,0.45 --after late --name late run.log}] "*option --name*"
} -result ok

test kick-3.1 {the bias before its repair locks after 50 uA into vbm} -body {
    kick_deck [file join $work prerepair] [file join $root tests cases prerepair] 50u
    set result [post kick.tcl {--ic1 3.06,3.74 --vcb 0.15,0.45 --after vbm prerepair/run.log}]
    expr {[dict get [figures $result] kick_return_pct] > 1000}
} -result 1

test kick-3.2 {the repaired bias returns from the same case} -body {
    kick_deck [file join $work repaired] [file join $root ip] 50u
    set result [post kick.tcl [list {*}$options repaired/run.log]]
    expr {[dict get [figures $result] kick_return_pct] < 2}
} -result 1

cleanupTests
