#!/usr/bin/env tclsh
# Specification table of the datasheet, in reStructuredText, from signoff runs' spec/values.csv

package require Tcl 8.6
package require csv

source [file join [file dirname [file dirname [file normalize [info script]]]] benches post measure.tcl]

# Configuration rows

# The few TOML forms that the configurations use: "string", number, boolean,
# and arrays or inline tables kept as text.
proc toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
        return [string map {\\" \" \\\\ \\} $value]
    }
    regsub {\s+#.*$} $text {} text
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[string index $text 0] in {[ \{}} {
        return $text
    }
    error "$where: cannot read the value '$text'"
}

# Reads a configuration and the files that it includes, which come first.
# Returns a dict of rows (name -> fields, in order) and whether [library]
# gives a layout.
proc read_config {file} {
    set lines [split [measure::read_text $file "configuration"] \n]

    set rows [dict create]
    set layout 0
    set section {}
    set row {}
    set number 0
    set own {}
    foreach line [concat $lines [list {[end]}]] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> header]} {
            if {$section eq "spec"} {
                foreach key {name figure} {
                    if {![dict exists $row $key]} {
                        error "$file: a \[\[spec\]\] before line $number has no $key"
                    }
                }
                lappend own $row
            }
            set section $header
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key text]} {
            error "$file line $number: expected key = value"
        }
        set value [toml_value $text "$file line $number"]
        if {$section eq "" && $key eq "include"} {
            set included [read_config $value]
            set rows [dict merge $rows [dict get $included rows]]
            set layout [expr {$layout || [dict get $included layout]}]
        } elseif {$section eq "spec"} {
            dict set row $key $value
        } elseif {$section eq "library" && $key eq "layout"} {
            set layout 1
        }
    }
    foreach row $own {
        set name [dict get $row name]
        if {[dict exists $rows $name]} {
            error "$file: row $name is defined twice"
        }
        dict set rows $name $row
    }
    return [dict create rows $rows layout $layout]
}

# Open items: NAME:spec:ROW keys with their reasons.
proc read_pending {file} {
    set pending [dict create]
    if {$file eq ""} {
        return $pending
    }
    foreach line [split [measure::read_text $file "pending list"] \n] {
        if {[regexp {^(\S+:spec:\S+)\s+(.*)$} [string trim $line] -> key reason]} {
            dict set pending $key $reason
        }
    }
    return $pending
}

# Values

# Returns row -> list of {corner where value netlist}, in file order.
proc read_values {file} {
    set lines [split [string trim [measure::read_text $file "values file"]] \n]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$file: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$file line $number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite]
                || !$finite} {
            error "$file line $number: '$value' is not a number"
        }
        dict lappend values $row [list [lindex $where 0] $where $value $netlist]
    }
    return $values
}

# Table

proc number {value} {
    set text [format %.4g $value]
    regsub {e([-+])0*(\d)} $text {e\1\2} text
    return $text
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] && [dict get $row unit] ne "" ? " [dict get $row unit]" : ""}]
    set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$min ne "" && $max ne ""} {
        return "[number $min] to [number $max]$unit"
    }
    if {$min ne ""} {
        return "at least [number $min]$unit"
    }
    if {$max ne ""} {
        return "at most [number $max]$unit"
    }
    return "none"
}

proc within {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# Decimals that give the largest value of a row four significant digits, so
# that every corner of the row is written alike.
proc decimals {entries} {
    set largest [tcl::mathfunc::max {*}[lmap entry $entries {expr {abs([lindex $entry 2])}}]]
    if {$largest == 0} {
        return 3
    }
    return [expr {max(0, 3 - int(floor(log10($largest))))}]
}

# Least to greatest of a row's values at one corner, with the sample count
# for mismatch rows.
proc corner_text {entries places} {
    set numbers [lmap entry $entries {lindex $entry 2}]
    set low [format %.${places}f [tcl::mathfunc::min {*}$numbers]]
    set high [format %.${places}f [tcl::mathfunc::max {*}$numbers]]
    set text "$low to $high"
    if {$low eq $high} {
        set text $low
    }
    set samples [llength [lsearch -all -glob [lmap entry $entries {lindex $entry 1}] "* sample *"]]
    if {$samples} {
        append text " ($samples samples)"
    }
    return $text
}

proc netlist_text {row entries layout} {
    if {[string match model.* [dict get $row figure]]} {
        return model
    }
    set kinds {}
    foreach entry $entries {
        set netlist [lindex $entry 3]
        switch -- $netlist {
            layout {lappend kinds extracted}
            schematic {lappend kinds schematic}
            configured {lappend kinds [expr {$layout ? "extracted" : "schematic"}]}
            default {error "row [dict get $row name]: unknown netlist '$netlist'"}
        }
    }
    if {![llength $kinds]} {
        return [expr {$layout ? "extracted" : "schematic"}]
    }
    return [join [lsort -unique $kinds] ", "]
}

proc cell {text} {
    if {$text eq ""} {
        return " -"
    }
    return " - [string map {| \\|} $text]"
}

proc main {arguments} {
    set run {}
    set out {}
    set pending_file {}
    set pairs {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            --run {set arguments [lassign $arguments run]}
            --out {set arguments [lassign $arguments out]}
            --pending {set arguments [lassign $arguments pending_file]}
            -* {error "unknown option $word"}
            *=* {
                set at [string first = $word]
                lappend pairs [string range $word 0 $at-1] [string range $word $at+1 end]
            }
            default {error "expected CONFIG=VALUES, got '$word'"}
        }
    }
    if {[string trim $run] eq "" || $out eq "" || ![llength $pairs]} {
        error "usage: datasheet_table.tcl --run DESCRIPTION --out FILE ?--pending FILE?\
                CONFIG=VALUES.csv ..."
    }
    set pending [read_pending $pending_file]

    set corners {}
    set table {}
    foreach {config_file values_file} $pairs {
        set config [read_config $config_file]
        set values [read_values $values_file]
        set name [file rootname [file tail $config_file]]
        foreach row [dict keys $values] {
            if {![dict exists $config rows $row]} {
                error "$values_file holds row $row, which $config_file does not define"
            }
        }
        dict for {row fields} [dict get $config rows] {
            set entries {}
            if {[dict exists $values $row]} {
                set entries [dict get $values $row]
            }
            foreach entry $entries {
                if {[lindex $entry 0] ni $corners} {
                    lappend corners [lindex $entry 0]
                }
            }
            lappend table [list $name $fields $entries [dict get $config layout] \
                    [dict exists $pending $name:spec:$row]]
        }
    }

    set lines {}
    lappend lines ".. Generated by tools/datasheet_table.tcl from\
            [join [dict values $pairs] {, }]. Edit the generator, not this file."
    lappend lines ""
    lappend lines ".. list-table:: Specification rows, [string trim $run]"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Row"
    foreach heading [list Configuration Description Limit {*}$corners Netlist Status] {
        lappend lines "    [cell $heading]"
    }
    foreach item $table {
        lassign $item name row entries layout is_pending
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        if {![llength $entries]} {
            if {!$is_pending} {
                error "row $name:[dict get $row name] has no values and is not pending"
            }
            set status "open, [dict get $pending $name:spec:[dict get $row name]]"
        } else {
            set met 1
            foreach entry $entries {
                if {![within $row [lindex $entry 2]]} {
                    set met 0
                }
            }
            set status [expr {$met ? "met" : "not met"}]
            if {$is_pending} {
                set status "open, $status"
            }
        }
        if {$stretch} {
            append status " (stretch)"
        }
        lappend lines "   * - [dict get $row name]"
        lappend lines "    [cell $name]"
        set about "figure [dict get $row figure]"
        if {[dict exists $row about]} {
            set about [dict get $row about]
        }
        lappend lines "    [cell $about]"
        lappend lines "    [cell [limit_text $row]]"
        foreach corner $corners {
            set here [lsearch -all -inline -index 0 -exact $entries $corner]
            set text {}
            if {[llength $here]} {
                set text [corner_text $here [decimals $entries]]
            }
            lappend lines "    [cell $text]"
        }
        lappend lines "    [cell [netlist_text $row $entries $layout]]"
        lappend lines "    [cell $status]"
    }

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet_table: $message"
    exit 1
}
