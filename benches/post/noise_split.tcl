#!/usr/bin/env tclsh
# Output noise of one .noise point split into groups of devices, as shares of F - 1

package require csv
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval split {}

# Contribution table

# Reads what `print all` writes in a noise plot with a summary, one
# "name = value" a line. The names of OSDI generators hold spaces.
proc split::read_contributions {file} {
    set lines [split [measure::read_text $file "contribution table"] \n]

    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set at [string last " = " $line]
        if {$at < 0} {
            error "$file line $number: expected 'name = value'"
        }
        set name [string tolower [string trim [string range $line 0 $at-1]]]
        set value [measure::number [string trim [string range $line $at+3 end]] \
                "$file line $number"]
        dict set values $name $value
    }
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $values $name]} {
            error "$file: no $name, so it is not a noise plot"
        }
    }
    return $values
}

# A generator's total is the vector whose name no other vector extends with
# "_" (onoise_rsrc against onoise_rsrc_thermal). Returns name -> V^2/Hz.
proc split::generator_totals {values} {
    set names {}
    dict for {name value} $values {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            lappend names $name
        }
    }
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set totals [dict create]
    foreach name $names {
        set part 0
        set start 7
        while {[set at [string first _ $name $start]] >= 0} {
            if {[dict exists $known [string range $name 0 $at-1]]} {
                set part 1
                break
            }
            set start [expr {$at + 1}]
        }
        if {!$part} {
            dict set totals [string range $name 7 end] [expr {[dict get $values $name] ** 2}]
        }
    }
    if {![dict size $totals]} {
        error "no generator contributions, run .noise with a summary (pts_per_summary)"
    }
    return $totals
}

# Netlist

# Lines of a deck and its relative includes, lower case, continuations joined.
# The first line of the top deck is its title. Kit files (absolute paths) are
# not read, because no group reaches inside a kit device.
proc split::deck_lines {file {top 1}} {
    set raw [split [string tolower [measure::read_text $file "netlist"]] \n]
    if {$top} {
        set raw [lrange $raw 1 end]
    }

    set lines {}
    set control 0
    foreach line $raw {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        lappend lines $line
    }

    set result {}
    foreach line $lines {
        if {[regexp {^\.control} $line]} {
            set control 1
        } elseif {[regexp {^\.endc} $line]} {
            set control 0
        } elseif {$control || $line eq "" || [string index $line 0] eq "*"} {
            continue
        } elseif {[regexp {^\.inc(lude)?\s+"?([^"\s]+)} $line -> - name]} {
            if {[file pathtype $name] eq "relative"} {
                lappend result {*}[deck_lines [file join [file dirname $file] $name] 0]
            }
        } else {
            lappend result $line
        }
    }
    return $result
}

# Returns a dict from each subcircuit name ("" for the top level) to a dict
# from instance name to {model nodes}. Elements other than X carry no model.
proc split::read_netlist {file} {
    set blocks [dict create {} {}]
    set block {}
    foreach line [deck_lines $file] {
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set block [lindex $fields 1]
            dict set blocks $block {}
            continue
        }
        if {$first eq ".ends"} {
            set block {}
            continue
        }
        if {[string index $first 0] eq "." || ![string is alpha [string index $first 0]]} {
            continue
        }
        set positional {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} {
                break
            }
            lappend positional $field
        }
        if {[string index $first 0] eq "x"} {
            set model [lindex $positional end]
            set nodes [lrange $positional 0 end-1]
        } else {
            set model {}
            set nodes [lrange $positional 0 1]
        }
        dict set blocks $block $first [list $model $nodes]
    }
    return $blocks
}

# Walks a generator's name (q.xdut.xamp.x62.qnpn13g2, or rsrc at the top)
# down the project's subcircuits. Returns {path instance model nodes} of the
# instance that holds it, path being the dotted instance path of its block.
proc split::locate {generator blocks} {
    set segments [split $generator .]
    if {[llength $segments] > 1} {
        set segments [lrange $segments 1 end]
    }
    set block {}
    set path {}
    foreach segment $segments {
        if {![dict exists $blocks $block $segment]} {
            set where [expr {$block eq "" ? "the top level" : "subcircuit $block"}]
            error "generator $generator: no instance $segment in $where"
        }
        lassign [dict get $blocks $block $segment] model nodes
        if {$model eq "" || ![dict exists $blocks $model]} {
            return [list [join $path .] $segment $model $nodes]
        }
        lappend path $segment
        set block $model
    }
    error "generator $generator ends at subcircuit $block, not at a device"
}

# Groups

# Reads the group file: name, label and matchers on each line.
proc split::read_groups {file} {
    set lines [split [measure::read_text $file "group file"] \n]
    set groups {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 3} {
            error "$file line $number: expected a name, a label and matchers"
        }
        set matchers [lrange $line 2 end]
        foreach matcher $matchers {
            if {[catch {dict size $matcher}] || ![dict exists $matcher path]} {
                error "$file line $number: matcher '$matcher' needs a path"
            }
            foreach key [dict keys $matcher] {
                if {$key ni {path instance model nodes}} {
                    error "$file line $number: unknown key '$key'"
                }
            }
        }
        set name [lindex $line 0]
        if {[dict exists $groups $name]} {
            error "$file line $number: group $name appears twice"
        }
        dict set groups $name [dict create label [lindex $line 1] matchers $matchers]
    }
    if {![dict exists $groups source]} {
        error "$file: no group named source"
    }
    return $groups
}

proc split::matches {matcher place} {
    lassign $place path instance model nodes
    if {![string match -nocase [dict get $matcher path] $path]} {
        return 0
    }
    foreach key {instance model} {
        if {[dict exists $matcher $key]
                && ![string match -nocase [dict get $matcher $key] [set $key]]} {
            return 0
        }
    }
    if {[dict exists $matcher nodes]} {
        set patterns [dict get $matcher nodes]
        if {[llength $patterns] > [llength $nodes]} {
            return 0
        }
        foreach pattern $patterns node $nodes {
            if {$pattern ne "" && ![string match -nocase $pattern $node]} {
                return 0
            }
        }
    }
    return 1
}

# Every generator must fall in exactly one group.
proc split::assign {totals blocks groups} {
    set powers [dict map {name group} $groups {expr {0.0}}]
    set counts [dict map {name group} $groups {expr {0}}]
    set unclaimed {}
    foreach generator [lsort [dict keys $totals]] {
        set place [locate $generator $blocks]
        set claims {}
        dict for {name group} $groups {
            foreach matcher [dict get $group matchers] {
                if {[matches $matcher $place]} {
                    lappend claims $name
                    break
                }
            }
        }
        if {[llength $claims] > 1} {
            error "generator $generator is claimed by the groups [join $claims {, }]"
        }
        if {![llength $claims]} {
            lappend unclaimed "$generator ([lindex $place 0] [lindex $place 1])"
            continue
        }
        set name [lindex $claims 0]
        dict set powers $name [expr {[dict get $powers $name] + [dict get $totals $generator]}]
        dict incr counts $name
    }
    if {[llength $unclaimed]} {
        error "no group claims [llength $unclaimed] generator(s): [join $unclaimed {, }]"
    }
    return [list $powers $counts]
}

# Arithmetic

# Shares of F - 1, with the source resistor at the circuit temperature and F
# referred to 290 K as in benches/post/noise.tcl.
proc split::shares {powers total temp} {
    set kelvins [expr {$temp + $measure::kelvin}]
    if {$kelvins <= 0} {
        error "the absolute temperature must be positive"
    }
    set source [dict get $powers source]
    if {$source <= 0} {
        error "the source group makes no noise"
    }
    set excess [expr {$total - $source}]
    if {$excess <= 0} {
        error "no output noise beyond the source"
    }
    set scale [expr {$kelvins / $measure::reference_temp / $source}]
    set rows [dict create]
    dict for {name power} $powers {
        set row [dict create power $power output_share [expr {$power / $total}]]
        if {$name ne "source"} {
            dict set row share [expr {$power / $excess}]
            dict set row nf_db [expr {10 * log10(1 + $power * $scale)}]
        }
        dict set rows $name $row
    }
    return [dict create rows $rows nf_db [expr {10 * log10(1 + $excess * $scale)}] \
            factor_minus_one [expr {$excess * $scale}]]
}

# Entry

proc run {arguments} {
    set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : ""}]
    set defaults [list freq {} temp $temp groups {} netlist run.sp csv noise_split.csv]
    set options [measure::options $arguments $defaults 1]
    if {[dict get $options temp] eq ""} {
        error "no --temp given and SIGNOFF_TEMP is not set"
    }
    set freq [measure::option $options freq]
    set temp [measure::option $options temp]
    if {[dict get $options groups] eq ""} {
        error "missing option --groups"
    }

    set file [lindex [dict get $options files] 0]
    set values [split::read_contributions $file]
    set frequency [dict get $values frequency]
    if {abs($frequency - $freq) > 1e-6 * $freq} {
        error [format "%s holds the point at %g Hz, not %g Hz" $file $frequency $freq]
    }
    set totals [split::generator_totals $values]

    # The generators must add up to the total, else a vector was misread.
    set total [expr {[dict get $values onoise_spectrum] ** 2}]
    set sum [tcl::mathop::+ {*}[dict values $totals]]
    if {abs($sum - $total) > 1e-5 * $total} {
        error [format "generators add up to %.6g V^2/Hz, the total is %.6g V^2/Hz" $sum $total]
    }

    set groups [split::read_groups [dict get $options groups]]
    set blocks [split::read_netlist [measure::path [dict get $options netlist]]]
    lassign [split::assign $totals $blocks $groups] powers counts
    set result [split::shares $powers $total $temp]

    set channel [open [measure::path [dict get $options csv]] w]
    puts $channel "group,label,generators,output_v2_hz,share_of_output,share_of_f_minus_1,nf_alone_db"
    dict for {name row} [dict get $result rows] {
        set fields [list $name [dict get $groups $name label] [dict get $counts $name] \
                [format %.6e [dict get $row power]] [format %.6f [dict get $row output_share]]]
        if {$name eq "source"} {
            lappend fields {} {}
        } else {
            lappend fields [format %.6f [dict get $row share]] [format %.4f [dict get $row nf_db]]
        }
        puts $channel [csv::join $fields]
    }
    close $channel

    set figures [dict create nf_db [dict get $result nf_db] \
            factor_minus_one [dict get $result factor_minus_one]]
    dict for {name row} [dict get $result rows] {
        if {$name ne "source"} {
            dict set figures ${name}_share [dict get $row share]
            dict set figures ${name}_nf_db [dict get $row nf_db]
        }
    }
    return $figures
}

measure::main noise_split run $argv
