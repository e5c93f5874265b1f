#!/usr/bin/env tclsh
# Specification table of the datasheet, in reStructuredText, from finished signoff runs

package require Tcl 8.6
package require csv
package require json

source [file join [file dirname [file dirname [file normalize [info script]]]] benches post measure.tcl]

# Sign-off report

proc read_report {folder} {
    set file [file join $folder report.json]
    set text [measure::read_text $file "sign-off report"]
    if {[catch {json::json2dict $text} report]} {
        error "$file is not JSON"
    }
    if {[catch {dict get $report name} name] || $name eq ""} {
        error "$file names no configuration"
    }
    if {![dict exists $report checks spec items]} {
        error "$file holds no spec check (a run with --only that left it out?)"
    }
    return $report
}

# Cells of a Markdown table line, with \| read as a pipe inside a cell
proc markdown_cells {line} {
    set line [string map {\\| \x01} [string trim $line]]
    set cells [lrange [split $line |] 1 end-1]
    lmap cell $cells {string map {\x01 |} [string trim $cell]}
}

# Rows of spec/table.md as dicts of description, limit, unit and status
proc read_spec_table {folder} {
    set file [file join $folder spec table.md]
    set lines [split [string trim [measure::read_text $file "specification table"]] \n]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {[markdown_cells [lindex $lines 0]] ne $header} {
        error "$file: header '[lindex $lines 0]' is not | [join $header { | }] |"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [markdown_cells $line]
        if {[llength $cells] != 8} {
            error "$file line $number: [llength $cells] cells, expected 8"
        }
        lassign $cells description limit - unit - - - status
        lappend rows [dict create description $description limit $limit unit $unit status $status]
    }
    return $rows
}

# The report names the rows that table.md describes. Rows and stretch rows
# come in the same order in both, each kind apart, so they are paired in turn.
# The limit and the verdict of every pair must agree, else the two files are
# of different runs.
proc spec_rows {folder report table} {
    set file [file join $folder report.json]
    set items {}
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] ne "corners"} {
            lappend items [list [dict get $item name] [dict get $item status] [dict get $item text]]
        }
    }
    set stretches {}
    set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]
    foreach note $notes {
        if {[regexp {^stretch row (\S+), (met|missed)(?: on the \w+)?: (.*)$} $note -> name verdict text]} {
            lappend stretches [list $name [expr {$verdict eq "met" ? "pass" : "fail"}] $text]
        }
    }

    set rows {}
    foreach row $table {
        set status [dict get $row status]
        if {[string match "* (stretch)" $status]} {
            set stretches [lassign $stretches entry]
        } else {
            set items [lassign $items entry]
        }
        if {$entry eq ""} {
            error "$folder: spec/table.md has more rows than $file"
        }
        lassign $entry name verdict text
        if {[regexp {^\S+ (?:\S+ )?\(([^)]*)\)} $text -> limit] && $limit ne [dict get $row limit]} {
            error "$folder: row $name has the limit '$limit' in report.json\
                    and '[dict get $row limit]' in spec/table.md"
        }
        if {($verdict eq "pass") != [string match "met*" $status]} {
            error "$folder: row $name is $verdict in report.json and $status in spec/table.md"
        }
        dict set row name $name
        lappend rows $row
    }
    if {[llength $items] || [llength $stretches]} {
        set left [lmap entry [concat $items $stretches] {lindex $entry 0}]
        error "$folder: report.json has rows that spec/table.md lacks ([join $left {, }])"
    }
    return $rows
}

# A report whose inputs hold a layout simulated the configured netlists
# extracted.
proc report_layout {report} {
    set inputs [expr {[dict exists $report inputs] ? [dict keys [dict get $report inputs]] : {}}]
    expr {[llength [lsearch -all -glob $inputs *.gds]] > 0}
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

# Returns row -> list of {corner where value unit netlist}, in file order.
proc read_values {folder} {
    set file [file join $folder spec values.csv]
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
        dict lappend values $row [list [lindex $where 0] $where $value $unit $netlist]
    }
    return $values
}

# Table

# "at least 0.15, at most 0.45" of table.md is written as a range.
proc limit_text {limit unit} {
    if {[regexp {^at least (\S+), at most (\S+)$} $limit -> low high]} {
        set limit "$low to $high"
    }
    if {$limit eq ""} {
        set limit none
    }
    if {$unit ne ""} {
        append limit " $unit"
    }
    return $limit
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

proc netlist_text {name entries layout} {
    set configured [expr {$layout ? "extracted" : "schematic"}]
    set kinds {}
    foreach entry $entries {
        set netlist [lindex $entry 4]
        switch -- $netlist {
            layout {lappend kinds extracted}
            schematic {lappend kinds schematic}
            configured {lappend kinds $configured}
            default {error "row $name: unknown netlist '$netlist'"}
        }
    }
    if {![llength $kinds]} {
        return $configured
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
    set folders {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            --run {set arguments [lassign $arguments run]}
            --out {set arguments [lassign $arguments out]}
            --pending {set arguments [lassign $arguments pending_file]}
            -* {error "unknown option $word"}
            default {lappend folders $word}
        }
    }
    if {[string trim $run] eq "" || $out eq "" || ![llength $folders]} {
        error "usage: datasheet_table.tcl --run DESCRIPTION --out FILE ?--pending FILE?\
                build/signoff/NAME ..."
    }
    set pending [read_pending $pending_file]

    set corners {}
    set table {}
    foreach folder $folders {
        set report [read_report $folder]
        set name [dict get $report name]
        set rows [spec_rows $folder $report [read_spec_table $folder]]
        set values [read_values $folder]
        set names [lmap row $rows {dict get $row name}]
        foreach row [dict keys $values] {
            if {$row ni $names} {
                error "$folder: spec/values.csv holds row $row, which the report does not name"
            }
        }
        foreach row $rows {
            set entries {}
            if {[dict exists $values [dict get $row name]]} {
                set entries [dict get $values [dict get $row name]]
            }
            foreach entry $entries {
                if {[lindex $entry 0] ni $corners} {
                    lappend corners [lindex $entry 0]
                }
            }
            lappend table [list $name $row $entries [report_layout $report]]
        }
    }

    set lines {}
    lappend lines ".. Generated by tools/datasheet_table.tcl from the sign-off reports of\
            [join [lmap folder $folders {file tail $folder}] {, }]. Edit the generator, not this file."
    lappend lines ""
    lappend lines ".. list-table:: Specification rows, [string trim $run]"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Row"
    foreach heading [list Configuration Description Limit {*}$corners Netlist Status] {
        lappend lines "    [cell $heading]"
    }
    foreach item $table {
        lassign $item name row entries layout
        set row_name [dict get $row name]
        set status [dict get $row status]
        if {[dict exists $pending $name:spec:$row_name]} {
            set status "$status (open, [dict get $pending $name:spec:$row_name])"
        }
        set description [dict get $row description]
        if {$description eq $row_name} {
            set description ""
        }
        set unit [dict get $row unit]
        if {$unit eq "" && [llength $entries]} {
            set unit [lindex $entries 0 3]
        }

        lappend lines "   * - $row_name"
        lappend lines "    [cell $name]"
        lappend lines "    [cell $description]"
        lappend lines "    [cell [limit_text [dict get $row limit] $unit]]"
        foreach corner $corners {
            set here [lsearch -all -inline -index 0 -exact $entries $corner]
            set text {}
            if {[llength $here]} {
                set text [corner_text $here [decimals $entries]]
            }
            lappend lines "    [cell $text]"
        }
        lappend lines "    [cell [netlist_text $row_name $entries $layout]]"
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
