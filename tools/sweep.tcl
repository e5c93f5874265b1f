#!/usr/bin/env tclsh
# Recorded sweeps of the whole LNA on patched copies of the tree (vcb, cex, convergence or blocker)

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools runs.tcl]
set config signoff/rolna.toml
# ngspice runs at once, each on one thread
set max_runs [expr {[info exists env(RECORD_RUNS)] ? $env(RECORD_RUNS) : 3}]
if {![string is integer -strict $max_runs] || $max_runs < 1} {
    puts stderr "RECORD_RUNS must be a whole number of runs, not '$max_runs'"
    exit 1
}
set layout_cells {rolna_amp rolna_mirror rolna_vcb}

# Tree copies

proc copy_tree {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach entry [glob -nocomplain -tails -directory $::root * .*] {
        if {$entry in {. .. .git build}} {
            continue
        }
        file copy [file join $::root $entry] [file join $folder $entry]
    }
}

# Replaces text that must occur exactly once in a file of the copy.
proc rewrite_text {folder file old new} {
    set path [file join $folder $file]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set count 0
    set index 0
    while {[set index [string first $old $text $index]] >= 0} {
        incr count
        incr index [string length $old]
    }
    if {$count != 1} {
        error "$file holds '$old' $count times, expected once"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
}

# Rewrites the parameters of the one instance line that starts with name.
proc rewrite_device {folder file name values} {
    set path [file join $folder $file]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set hits [lsearch -all -regexp $lines "^[string tolower $name]\\s"]
    if {[llength $hits] != 1} {
        error "$file holds [llength $hits] lines for $name, expected one"
    }
    set index [lindex $hits 0]
    set line [lindex $lines $index]
    dict for {key value} $values {
        if {![regsub "\\m$key=\\S+" $line "$key=$value" line]} {
            error "$name in $file has no $key"
        }
    }
    lset lines $index $line

    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# Parallel runs

# Runs every job, at most max_runs at once, and returns a dict from each job's
# key to its figures (BENCH.NAME) and errors.
proc run_jobs {jobs} {
    set jobs [lmap job $jobs {
        # A sweep that rewrites the schematic reaches the benches only with
        # --schematic once the core has a layout. Bench-only changes run extracted.
        set corner [expr {[dict exists $job corner] ? [dict get $job corner] : "tt"}]
        set command [list signoff sim $::config {*}[dict get $job benches] \
                --corner $corner --at temp=[dict get $job temp] \
                --at vdd=[dict get $job vdd] --samples 0 \
                --out build/[dict get $job label] -j 1]
        if {![dict exists $job schematic] || [dict get $job schematic]} {
            lappend command --schematic
        }
        dict set job command $command
    }]
    runs::run_all $jobs $::max_runs run_finished
}

proc run_finished {job text failed finished total} {
    set log [open [file join [dict get $job folder] [dict get $job label].log] w]
    puts -nonewline $log $text
    close $log

    set result [parse_summaries $text [dict get $job benches]]
    set state [expr {[llength [dict get $result errors]] ? "failed" : "ok"}]
    puts "\[$finished/$total\] [dict get $job key] [dict get $job benches]\
            (vdd [dict get $job vdd], [dict get $job temp] C): $state"
    flush stdout
    return $result
}

# Each bench prints one summary line per run, "BENCH WHERE: name=value, ...",
# or the reason in place of its figures when the run failed. signoff cuts a
# long line short with "and N more", and the figures before that still count.
proc parse_summaries {text benches} {
    set figures [dict create]
    set errors {}
    foreach bench $benches {
        set found 0
        foreach line [split $text \n] {
            if {![regexp "^$bench \[a-z_\]+\[^:\]*: (.*)\$" $line -> payload]} {
                continue
            }
            set found 1
            regsub { and [0-9]+ more$} $payload {} payload
            set pairs [split [string map {", " \x1f} $payload] \x1f]
            set good 1
            foreach pair $pairs {
                if {![regexp {^([A-Za-z0-9_]+)=(\S+)$} $pair -> name value]
                        || ![string is double -strict $value]} {
                    set good 0
                    break
                }
            }
            if {!$good} {
                lappend errors "$bench: [string trim $payload]"
                continue
            }
            foreach pair $pairs {
                regexp {^([A-Za-z0-9_]+)=(\S+)$} $pair -> name value
                dict set figures $bench.$name $value
            }
        }
        if {!$found} {
            set last [lindex [lsearch -all -inline -not -exact [split $text \n] ""] end]
            lappend errors "$bench: no summary line ([string trim $last])"
        }
    }
    dict create figures $figures errors $errors
}

proc figure {result name} {
    set figures [dict get $result figures]
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return ""
}

# Record files


proc provenance {sweep state points seconds} {
    set minutes [format %.1f [expr {$seconds / 60.0}]]
    set sources [dict create \
            vcb "the schematic by signoff sim at process tt" \
            cex "the schematic by signoff sim at process tt" \
            convergence "the schematic by signoff sim at the corner of each row"]
    if {[info exists ::layout_built]} {
        dict set sources blocker "the extracted core (build/layout built $::layout_built)\
                by signoff sim at the corner of each row"
    }
    return "# make ${sweep}_sweep (tclsh tools/sweep.tcl $sweep), started $state,\
            figures from [dict get $sources $sweep] with --samples 0,\
            $points points in $minutes min"
}

proc layout_state {} {
    set stamps [lmap cell $::layout_cells {
        file mtime [file join $::root build layout $cell.gds]
    }]
    clock format [tcl::mathfunc::max {*}$stamps] -format "%Y-%m-%d %H:%M %Z"
}

# Rows with status limit carry a result, not a run, and are not counted.
proc write_record {sweep state header rows seconds} {
    set folder [file join $::root doc records]
    file mkdir $folder
    set points [llength [lsearch -all -not -index end-1 -exact $rows limit]]
    set handle [open [file join $folder ${sweep}_sweep.csv] w]
    puts $handle [provenance $sweep $state $points $seconds]
    puts $handle [csv::join $header]
    foreach row $rows {
        puts $handle [csv::join $row]
    }
    close $handle
}

proc round {value digits} {
    if {$value eq ""} {
        return ""
    }
    format %.${digits}f $value
}

proc rounded {result digits names} {
    lmap name $names {round [figure $result $name] $digits}
}

# VCB sweep

# Rset is rppd at w = 1 um, about 260 ohm per um of length plus 67 ohm, and
# VCB is about 100 uA times Rset. VCB near zero takes a short wide rppd.
proc rset_size {target} {
    if {$target < 0.01} {
        return {10 0.5}
    }
    set length [expr {($target / 100e-6 - 67.0) / 260.0}]
    list 1 [format %.2f $length]
}

proc vcb_sweep {} {
    set temps {0 27 70}
    set targets {0.00 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50
        0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.50}
    set nominal_vdd 2.5
    set reference 0.30
    set tolerance 0.005
    set base [file join $::root build sweeps vcb_sweep]

    # point copies
    set points {}
    foreach temp $temps {
        foreach target $targets {
            set name temp${temp}_vcb$target
            set folder [file join $base $name]
            lassign [rset_size $target] width length
            copy_tree $folder
            rewrite_device $folder ip/rolna_vcb.sp xrset \
                    [dict create w ${width}u l ${length}u]
            # the two-tone run refuses a VCB outside its window, which moves
            # with the target, as wide as the specification's
            rewrite_text $folder signoff/rolna.toml "--vcb 0.15,0.45 twotone.dat" \
                    [format "--vcb %.2f,%.2f twotone.dat" [expr {$target - 0.15}] [expr {$target + 0.15}]]
            dict set points $name [dict create folder $folder temp $temp \
                    target $target width $width length $length]
        }
    }

    # first operating points, and every twotone at the nominal supply
    set jobs {}
    set deferred {}
    dict for {name point} $points {
        set target [dict get $point target]
        if {$target > $reference} {
            set vdd [format %.3f [expr {$nominal_vdd + $target - $reference}]]
            lappend deferred $name
        } else {
            set vdd $nominal_vdd
        }
        dict set points $name vdd $vdd
        lappend jobs [dict create key $name/op1 folder [dict get $point folder] \
                benches op temp [dict get $point temp] vdd $vdd label op1]
    }
    dict for {name point} $points {
        if {[dict get $point target] <= $reference} {
            lappend jobs [dict create key $name/twotone \
                    folder [dict get $point folder] benches twotone \
                    temp [dict get $point temp] vdd $nominal_vdd label twotone]
        }
    }
    set results [run_jobs $jobs]

    # headroom at the reference point of each temperature
    set headroom [dict create]
    foreach temp $temps {
        set value [figure [dict get $results temp${temp}_vcb$reference/op1] op.headroom_v]
        dict set headroom $temp $value
        puts "headroom at VCB $reference V, $nominal_vdd V, $temp C: $value V"
    }

    # raised supplies, so that vcc - vcas stays at the reference headroom
    set jobs {}
    foreach name $deferred {
        set point [dict get $points $name]
        set first [dict get $results $name/op1]
        set vcas [figure $first op.vcas]
        set target_headroom [dict get $headroom [dict get $point temp]]
        if {$vcas eq "" || $target_headroom eq ""} {
            dict set points $name vdd ""
            continue
        }
        set vdd [format %.3f [expr {$vcas + $target_headroom}]]
        if {abs($vdd - [dict get $point vdd]) > $tolerance} {
            dict set points $name vdd $vdd
            lappend jobs [dict create key $name/op2 folder [dict get $point folder] \
                    benches op temp [dict get $point temp] vdd $vdd label op2]
        }
    }
    set results [dict merge $results [run_jobs $jobs]]

    set jobs {}
    foreach name $deferred {
        set point [dict get $points $name]
        if {[dict get $point vdd] ne ""} {
            lappend jobs [dict create key $name/twotone folder [dict get $point folder] \
                    benches twotone temp [dict get $point temp] \
                    vdd [dict get $point vdd] label twotone]
        }
    }
    set results [dict merge $results [run_jobs $jobs]]

    # one row per point
    set rows {}
    dict for {name point} $points {
        set op [dict get $results $name/op1]
        if {[dict exists $results $name/op2]} {
            set op [dict get $results $name/op2]
        }
        set errors [dict get $op errors]
        set notes {}
        if {[dict exists $results $name/twotone]} {
            set twotone [dict get $results $name/twotone]
            lappend errors {*}[dict get $twotone errors]
        } else {
            set twotone {figures {} errors {}}
            lappend errors "twotone not run: no supply, because the\
                    operating point or the reference headroom is missing"
        }

        set target_headroom [dict get $headroom [dict get $point temp]]
        set measured_headroom [figure $op op.headroom_v]
        if {[dict get $point target] > $reference && $measured_headroom ne ""
                && $target_headroom ne ""
                && abs($measured_headroom - $target_headroom) > 0.02} {
            lappend notes "headroom [round $measured_headroom 3] V, not held at\
                    [round $target_headroom 3] V"
        }
        set current [figure $op op.ic1_ma]
        if {$current ne "" && ($current < 3.06 || $current > 3.74)} {
            lappend notes "Ic1 [round $current 2] mA, bias not held"
        }

        lappend rows [list [dict get $point temp] [dict get $point target] \
                [dict get $point width] [dict get $point length] \
                [dict get $point vdd] \
                [round [figure $op op.vcb_v] 4] [round [figure $op op.vcas] 4] \
                [round $measured_headroom 4] [round $current 3] \
                [round [figure $op op.power_mw] 3] \
                {*}[rounded $twotone 3 {twotone.iip3_dbm twotone.iip3_low_dbm
                    twotone.iip3_high_dbm twotone.gain_db}] \
                [round [figure $twotone twotone.vce_peak_v] 4] \
                [expr {[llength $errors] ? "failed" : "ok"}] \
                [join [concat $errors $notes] "; "]]
    }
    return [list {temp_c vcb_target_v rset_w_um rset_l_um vdd_v vcb_v vcas_v
        headroom_v ic1_ma power_mw iip3_dbm iip3_low_dbm iip3_high_dbm gain_db
        vce_peak_v status notes} $rows]
}

# Cex sweep

# cap_cmim at typical: 1.5 fF/um2 of area and 40 aF/um of perimeter.
proc cmim_pf {side} {
    expr {(1.5e-3 * $side * $side + 4 * 0.04e-3 * $side)}
}

proc cmim_side {pf} {
    set a 1.5e-3
    set b 0.16e-3
    expr {(-$b + sqrt($b * $b + 4 * $a * $pf)) / (2 * $a)}
}

proc cex_sweep {} {
    set targets {0.50 0.75 1.00 1.355 1.75 2.00 2.50 3.00}
    set base [file join $::root build sweeps cex_sweep]

    set points {}
    set jobs {}
    foreach target $targets {
        set side [format %.2f [cmim_side $target]]
        set name cex${target}p
        set folder [file join $base $name]
        copy_tree $folder
        rewrite_device $folder ip/rolna_amp.sp xcex [dict create w ${side}u l ${side}u]
        dict set points $name [dict create side $side]
        lappend jobs [dict create key $name folder $folder \
                benches {sp noise twotone} temp 27 vdd 2.5 label run]
    }
    set results [run_jobs $jobs]

    set rows {}
    dict for {name point} $points {
        set result [dict get $results $name]
        set errors [dict get $result errors]
        set side [dict get $point side]
        lappend rows [list $side [round [cmim_pf $side] 3] \
                {*}[rounded $result 3 {noise.nf_db twotone.iip3_dbm
                    twotone.iip3_low_dbm twotone.iip3_high_dbm twotone.gain_db
                    sp.s21_db sp.s11_db}] \
                [expr {[llength $errors] ? "failed" : "ok"}] \
                [join $errors "; "]]
    }
    return [list {cex_side_um cex_pf nf_db iip3_dbm iip3_low_dbm iip3_high_dbm
        gain_db s21_db s11_db status notes} $rows]
}

# Two-tone convergence

# Every point changes one or two settings of the bench from trapezoidal
# integration, reltol 1e-5, a 5 ps step and -30 dBm per tone. The drift bound is lifted in the copies so that an
# unsettled point still reports both windows. Window starts are read again
# from the data of the base point.
proc tone_emf {pin} {
    format %.4gm [expr {20.0 * 10 ** (($pin + 30) / 20.0)}]
}

proc convergence_sweep {} {
    set corners {tt {temp 27 vdd 2.5} fast_hot {temp 70 vdd 2.65}}
    set settings {
        base              {reltol 1e-5 step 5 pin -30 method trap}
        reltol1e4         {reltol 1e-4 step 5 pin -30 method trap}
        reltol1e6         {reltol 1e-6 step 5 pin -30 method trap}
        step2p5           {reltol 1e-5 step 2.5 pin -30 method trap}
        step1             {reltol 1e-5 step 1 pin -30 method trap}
        reltol1e6_step2p5 {reltol 1e-6 step 2.5 pin -30 method trap}
        reltol1e6_step1   {reltol 1e-6 step 1 pin -30 method trap}
        gear              {reltol 1e-5 step 5 pin -30 method gear}
        pin35             {reltol 1e-5 step 5 pin -35 method trap}
        pin25             {reltol 1e-5 step 5 pin -25 method trap}
        pin20             {reltol 1e-5 step 5 pin -20 method trap}
    }
    set starts {20e-9 145e-9}
    set base_folder [file join $::root build sweeps convergence_sweep]

    set points {}
    set jobs {}
    dict for {corner conditions} $corners {
        dict for {setting values} $settings {
            dict with values {}
            set name ${corner}_$setting
            set folder [file join $base_folder $name]
            copy_tree $folder
            rewrite_text $folder benches/twotone.sp ".option reltol=1e-5" ".option reltol=$reltol method=$method"
            rewrite_text $folder benches/twotone.sp "tran 5p 770n 0 5p" "tran ${step}p 770n 0 ${step}p"
            set emf [tone_emf $pin]
            rewrite_text $folder benches/twotone.sp "sin(0 20m 2.436e9)" "sin(0 $emf 2.436e9)"
            rewrite_text $folder benches/twotone.sp "sin(0 20m 2.444e9)" "sin(0 $emf 2.444e9)"
            rewrite_text $folder signoff/rolna.toml "--pin -30 " "--pin $pin "
            rewrite_text $folder signoff/rolna.toml "--drift 0.2 " "--drift 100 "
            dict set points $name [dict create folder $folder corner $corner \
                    reltol $reltol step $step pin $pin method $method]
            lappend jobs [dict create key $name folder $folder corner $corner \
                    benches twotone temp [dict get $conditions temp] \
                    vdd [dict get $conditions vdd] label twotone]
        }
    }
    set results [run_jobs $jobs]

    set rows {}
    dict for {name point} $points {
        set result [dict get $results $name]
        set errors [dict get $result errors]
        lappend rows [list [dict get $point corner] [dict get $point method] \
                [dict get $point reltol] [dict get $point step] [dict get $point pin] 270 \
                {*}[rounded $result 3 {twotone.iip3_dbm twotone.iip3_next_dbm
                    twotone.iip3_low_dbm twotone.iip3_high_dbm twotone.gain_db}] \
                [round [figure $result twotone.vce_peak_v] 4] \
                [expr {[llength $errors] ? "failed" : "ok"}] [join $errors "; "]]

        if {![string match *_base $name] || [llength $errors]} {
            continue
        }
        set data [lindex [glob -nocomplain [file join [dict get $point folder] build twotone \
                spec twotone * twotone.dat]] 0]
        foreach start $starts {
            set figures {}
            set errors {}
            if {$data eq ""} {
                lappend errors "no twotone.dat in the run folder"
            } elseif {[catch {exec [info nameofexecutable] \
                    [file join $::root benches post twotone.tcl] --f1 2.436e9 --f2 2.444e9 \
                    --pin -30 --start $start --window 250e-9 --drift 100 --rload 50 \
                    $data 2>@1} text]} {
                lappend errors [string trim $text]
            } else {
                foreach line [split $text \n] {
                    if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                        dict set figures twotone.$key $value
                    }
                }
            }
            set reread [dict create figures $figures errors $errors]
            lappend rows [list [dict get $point corner] [dict get $point method] \
                    [dict get $point reltol] [dict get $point step] [dict get $point pin] \
                    [format %.0f [expr {$start * 1e9}]] \
                    {*}[rounded $reread 3 {twotone.iip3_dbm twotone.iip3_next_dbm
                        twotone.iip3_low_dbm twotone.iip3_high_dbm twotone.gain_db}] \
                    [round [figure $reread twotone.vce_peak_v] 4] \
                    [expr {[llength $errors] ? "failed" : "ok"}] [join $errors "; "]]
        }
    }
    return [list {corner method reltol step_ps pin_dbm window_start_ns iip3_dbm
        iip3_next_window_dbm iip3_low_dbm iip3_high_dbm gain_db vce_peak_v status
        notes} $rows]
}

# Blocker

# Largest tone power that keeps the VCE peak below limit, by linear
# interpolation between the recorded points on either side of the first
# crossing. Points without a peak (failed runs) are passed over and named.
proc vce_limit {powers peaks limit} {
    if {[llength $powers] != [llength $peaks] || ![llength $powers]} {
        error "need one VCE peak for each tone power"
    }
    set points {}
    set missing {}
    foreach power $powers peak $peaks {
        if {![string is double -strict $power]} {
            error "tone power '$power' is not a number"
        }
        if {$peak eq ""} {
            lappend missing $power
            continue
        }
        if {![string is double -strict $peak]} {
            error "VCE peak '$peak' at $power dBm is not a number"
        }
        lappend points [list $power $peak]
    }
    if {![llength $points]} {
        error "no VCE peak recorded"
    }
    set points [lsort -real -index 0 $points]

    lassign [lindex $points 0] low_power low_peak
    if {$low_peak >= $limit} {
        return [dict create kind below power $low_power \
                text "VCE2 peak [format %.3f $low_peak] V at $low_power dBm, already at\
                    or above $limit V at the lowest recorded power"]
    }
    foreach point [lrange $points 1 end] {
        lassign $point power peak
        if {$peak >= $limit} {
            set crossing [expr {$low_power + ($power - $low_power)
                    * ($limit - $low_peak) / ($peak - $low_peak)}]
            set gap {}
            foreach value $missing {
                if {$value > $low_power && $value < $power} {
                    lappend gap $value
                }
            }
            set text "[format %.1f $crossing] dBm per tone, interpolated between\
                    [format %.3f $low_peak] V at $low_power dBm and\
                    [format %.3f $peak] V at $power dBm"
            if {[llength $gap]} {
                append text ", across the failed point(s) at [join $gap {, }] dBm"
            }
            return [dict create kind crossing power $crossing text $text]
        }
        set low_power $power
        set low_peak $peak
    }
    return [dict create kind above power $low_power \
            text "above $low_power dBm per tone, the highest recorded power, where the\
                VCE2 peak is [format %.3f $low_peak] V"]
}

# Two-tone runs on the extracted core at rising tone power. Only the bench
# changes, so the copies carry the built layout and run without --schematic.
# The post script keeps its drift bound, and where it refuses a run the tone
# gain and VCE peak are read again by benches/post/tone_gain.tcl.
proc blocker_sweep {} {
    set corners {tt {temp 27 vdd 2.5} fast_hot {temp 70 vdd 2.65}}
    set powers {-30 -25 -20 -15 -10}
    set limit 2.0
    set base [file join $::root build sweeps blocker_sweep]
    set layout [file join $::root build layout]
    foreach cell $::layout_cells {
        if {![file isfile [file join $layout $cell.gds]]} {
            error "no build/layout/$cell.gds, the blocker sweep needs a built core (make layout)"
        }
    }
    set ::layout_built [layout_state]

    # point copies
    set points {}
    set jobs {}
    dict for {corner conditions} $corners {
        foreach power $powers {
            set name ${corner}_pin[string map {- m} $power]
            set folder [file join $base $name]
            copy_tree $folder
            file mkdir [file join $folder build]
            file copy $layout [file join $folder build layout]
            set emf [tone_emf $power]
            rewrite_text $folder benches/twotone.sp "at -30 dBm per tone" "at $power dBm per tone"
            rewrite_text $folder benches/twotone.sp "sin(0 20m 2.436e9)" "sin(0 $emf 2.436e9)"
            rewrite_text $folder benches/twotone.sp "sin(0 20m 2.444e9)" "sin(0 $emf 2.444e9)"
            rewrite_text $folder signoff/rolna.toml "--pin -30 " "--pin $power "
            dict set points $name [dict create folder $folder corner $corner power $power \
                    emf $emf {*}$conditions]
            lappend jobs [dict create key $name folder $folder corner $corner \
                    benches twotone temp [dict get $conditions temp] \
                    vdd [dict get $conditions vdd] label twotone schematic 0]
        }
    }
    set results [run_jobs $jobs]

    # figures, read again without IM3 where the post script refused
    set rows {}
    set peaks [dict create]
    dict for {name point} $points {
        set result [dict get $results $name]
        set errors [dict get $result errors]
        set source "twotone post"
        if {[figure $result twotone.gain_db] eq ""} {
            set data [lindex [glob -nocomplain [file join [dict get $point folder] build \
                    twotone spec twotone * twotone.dat]] 0]
            set figures {}
            if {$data eq ""} {
                set source ""
            } elseif {[catch {exec [info nameofexecutable] \
                    [file join $::root benches post tone_gain.tcl] --f1 2.436e9 --f2 2.444e9 \
                    --pin [dict get $point power] --start 270e-9 --window 250e-9 \
                    --drift 0.2 --rload 50 $data 2>@1} text]} {
                set source ""
                lappend errors "tone_gain: [string trim $text]"
            } else {
                set source "tone_gain"
                foreach line [split $text \n] {
                    if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                        dict set figures twotone.$key $value
                    }
                }
            }
            dict set result figures [dict merge [dict get $result figures] $figures]
        }

        if {$source eq ""} {
            set status failed
        } elseif {[figure $result twotone.iip3_dbm] eq ""} {
            set status iip3_refused
        } else {
            set status ok
        }
        set peak [round [figure $result twotone.vce_peak_v] 4]
        dict lappend peaks [dict get $point corner] [dict get $point power] $peak
        lappend rows [list [dict get $point corner] [dict get $point temp] \
                [dict get $point vdd] [dict get $point power] \
                [format %.2f [string trimright [dict get $point emf] m]] \
                $peak {*}[rounded $result 3 {twotone.gain_db twotone.iip3_dbm
                    twotone.iip3_low_dbm twotone.iip3_high_dbm twotone.iip3_next_dbm}] \
                $source $status [join $errors "; "]]
    }

    # largest tone pair under the limit, one row per corner
    dict for {corner conditions} $corners {
        set pairs [dict get $peaks $corner]
        if {[catch {vce_limit [dict keys $pairs] [dict values $pairs] $limit} found]} {
            set power ""
            set text "no limit found: $found"
        } else {
            set power ""
            if {[dict get $found kind] eq "crossing"} {
                set power [format %.1f [dict get $found power]]
            }
            set text "largest tone power per tone with VCE2 under $limit V:\
                    [dict get $found text]"
        }
        puts "$corner: $text"
        lappend rows [list $corner [dict get $conditions temp] [dict get $conditions vdd] \
                $power "" $limit "" "" "" "" "" "" limit $text]
    }
    return [list {corner temp_c vdd_v pin_dbm tone_emf_mv vce_peak_v gain_db iip3_dbm
        iip3_low_dbm iip3_high_dbm iip3_next_dbm figures_from status notes} $rows]
}

# Entry

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set sweep [lindex $argv 0]
    if {[llength $argv] != 1 || $sweep ni {vcb cex convergence blocker}} {
        puts stderr "usage: tclsh tools/sweep.tcl vcb|cex|convergence|blocker"
        exit 2
    }
    cd $root
    set state [runs::tree_state $root {ip layout benches signoff tools}]
    set start [clock seconds]
    lassign [${sweep}_sweep] header rows
    set seconds [expr {[clock seconds] - $start}]
    write_record $sweep $state $header $rows $seconds
    set failed [llength [lsearch -all -index end-1 -exact $rows failed]]
    puts "${sweep}_sweep: [llength $rows] rows, $failed failed,\
            [format %.1f [expr {$seconds / 60.0}]] min, doc/records/${sweep}_sweep.csv"
}
