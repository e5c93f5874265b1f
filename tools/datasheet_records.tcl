#!/usr/bin/env tclsh
# Datasheet records from signoff sim runs of tools/datasheet.toml (noise_split or curves)

package require Tcl 8.6
package require csv

source [file join [file dirname [file dirname [file normalize [info script]]]] benches post measure.tcl]

set tolerance_db 0.02

# Run folders

# Figures that a post script printed, one "name = number" a line.
proc read_figures {file} {
    set text [measure::read_text $file]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name file} {
    if {![dict exists $figures $name]} {
        error "$file: no $name"
    }
    return [dict get $figures $name]
}

# The one point of a bench in a run folder, as {folder corner vdd temp}. The
# corner is the point's name up to any --at suffix, and the supply and
# temperature are read from the deck that signoff wrote.
proc point {run bench} {
    set folders [glob -nocomplain -types d -directory [file join $run spec $bench] *]
    if {[llength $folders] != 1} {
        error "$run: expected one point of bench $bench, found [llength $folders]"
    }
    set folder [lindex $folders 0]
    set corner [regsub {_temp_.*$} [file tail $folder] {}]

    set deck [file join $folder run.sp]
    set text [measure::read_text $deck]
    if {![regexp -line {^\.temp\s+(\S+)} $text -> temp]
            || ![regexp -line {^\.param\s+vdd=(\S+)} $text -> vdd]} {
        error "$deck: no .temp or .param vdd line"
    }
    return [list $folder $corner [measure::number $vdd "$deck: vdd"] \
            [measure::number $temp "$deck: temp"]]
}

# Whether signoff simulated the cells of a point from their extraction.
proc netlist_kind {folder} {
    set file [file join $folder cells.spice]
    set text [measure::read_text $file]
    set cells [llength [regexp -all -line -inline {^\.subckt\s+\S+} $text]]
    set extracted [llength [regexp -all -line -inline {^\* \S+, extracted by } $text]]
    if {!$cells} {
        error "$file: no cells"
    }
    if {$extracted == $cells} {
        return extracted
    }
    if {$extracted == 0} {
        return schematic
    }
    return "partly extracted"
}

proc netlist_words {kinds} {
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] == 1} {
        return "[lindex $kinds 0] core"
    }
    return "mixed netlists ([join $kinds {, }])"
}

# Rows of a CSV file as dicts, after any "# " lines that name the run.
proc read_rows {file} {
    set lines [split [string trim [measure::read_text $file]] \n]
    while {[string match "# *" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set header [csv::split [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$file: '$line' has [llength $fields] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$file: no rows"
    }
    return $rows
}

proc write_record {file first columns rows} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "# $first"
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel [csv::join $row]
    }
    close $channel
}

# NF split

# The groups must add up to the NF that the noise bench printed at the same
# point, within tolerance_db.
proc noise_split {out source runs} {
    set columns {corner vdd_v temp_c group label generators output_v2_hz share_of_output
        share_of_f_minus_1 nf_alone_db nf_split_db nf_bench_db}
    set rows {}
    set kinds {}
    foreach run $runs {
        lassign [point $run noise_split] folder corner vdd temp
        lassign [point $run noise] bench_folder bench_corner bench_vdd bench_temp
        lappend kinds [netlist_kind $folder] [netlist_kind $bench_folder]
        if {[list $corner $vdd $temp] ne [list $bench_corner $bench_vdd $bench_temp]} {
            error "$run: noise ran at $bench_corner $bench_vdd V $bench_temp C,\
                    noise_split at $corner $vdd V $temp C"
        }

        set split_log [file join $folder post.log]
        set bench_log [file join $bench_folder post.log]
        set split_nf [figure [read_figures $split_log] nf_db $split_log]
        set bench_nf [figure [read_figures $bench_log] nf_db $bench_log]
        if {abs($split_nf - $bench_nf) > $::tolerance_db} {
            error [format "%s: the groups add up to %.3f dB, the noise bench reads %.3f dB,\
                    more than %g dB apart" $run $split_nf $bench_nf $::tolerance_db]
        }

        foreach group [read_rows [file join $folder noise_split.csv]] {
            set row [list $corner $vdd $temp]
            foreach name [lrange $columns 3 end-2] {
                if {![dict exists $group $name]} {
                    error "$folder/noise_split.csv: no column $name"
                }
                lappend row [dict get $group $name]
            }
            lappend rows [list {*}$row $split_nf $bench_nf]
        }
    }
    write_record $out "generated by make noise_split (tools/datasheet_records.tcl),\
            [netlist_words $kinds], $source" $columns $rows
}

# The NF split record as a reStructuredText table, corners side by side.
proc noise_table {record out} {
    if {![file isfile $record]} {
        error "no $record"
    }
    set channel [open $record]
    set first [string trim [gets $channel]]
    close $channel
    if {![regexp {^# generated by (.*)$} $first -> run]} {
        error "$record: the first line does not name the run"
    }
    set corners {}
    set groups {}
    set table [dict create]
    foreach fields [read_rows $record] {
        foreach name {corner group label vdd_v temp_c share_of_f_minus_1 nf_alone_db
                nf_split_db nf_bench_db} {
            if {![dict exists $fields $name]} {
                error "$record: no column $name"
            }
        }
        set corner [dict get $fields corner]
        set group [dict get $fields group]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$group ne "source" && $group ni $groups} {
            lappend groups $group
        }
        dict set table $corner $group $fields
        dict set table $corner total $fields
    }
    if {![llength $groups]} {
        error "$record: no groups"
    }

    set lines {}
    lappend lines ".. Generated by tools/datasheet_records.tcl noise_table from $record.\
            Edit the generator, not this file."
    lappend lines ""
    lappend lines ".. list-table:: NF split at 2.44 GHz, $run"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Group"
    foreach corner $corners {
        set fields [dict get $table $corner total]
        set where "$corner, [dict get $fields vdd_v] V, [format %g [dict get $fields temp_c]] C"
        lappend lines "     - $where, share of F - 1" "     - $where, NF alone (dB)"
    }
    foreach group $groups {
        set label {}
        set cells {}
        foreach corner $corners {
            if {![dict exists $table $corner $group]} {
                error "$record: no group $group at $corner"
            }
            set fields [dict get $table $corner $group]
            set label [dict get $fields label]
            lappend cells [format "%.1f %%" [expr {100 * [dict get $fields share_of_f_minus_1]}]] \
                    [format %.3f [dict get $fields nf_alone_db]]
        }
        lappend lines "   * - $label"
        foreach cell $cells {
            lappend lines "     - $cell"
        }
    }
    foreach {label column} {{all groups} nf_split_db {noise bench} nf_bench_db} {
        lappend lines "   * - $label"
        foreach corner $corners {
            set fields [dict get $table $corner total]
            lappend lines "     - [expr {$column eq "nf_split_db" ? "100 %" : ""}]" \
                    "     - [format %.3f [dict get $fields $column]]"
        }
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

# Curves

proc curves {sparams_out nf_out source runs} {
    set sparams_rows {}
    set nf_rows {}
    set kinds {}
    foreach run $runs {
        lassign [point $run sparams_curve] folder corner vdd temp
        lappend kinds [netlist_kind $folder]
        lassign [measure::read_sparameters [file join $folder sparams.dat]] \
                frequencies s11r s11i s21r s21i s12r s12i s22r s22i
        foreach f $frequencies r11 $s11r i11 $s11i r21 $s21r i21 $s21i \
                r12 $s12r i12 $s12i r22 $s22r i22 $s22i {
            lappend sparams_rows [list $corner $vdd $temp $f \
                    [format %.3f [measure::db $r11 $i11]] [format %.3f [measure::db $r21 $i21]] \
                    [format %.3f [measure::db $r12 $i12]] [format %.3f [measure::db $r22 $i22]]]
        }

        lassign [point $run nf_curve] folder corner vdd temp
        lappend kinds [netlist_kind $folder]
        set file [file join $folder nf_curve.dat]
        set table [measure::read_table $file]
        set frequencies [measure::column $table frequency]
        measure::check_sorted $frequencies "$file: frequency"
        foreach f $frequencies density [measure::column $table inoise] {
            lappend nf_rows [list $corner $vdd $temp $f \
                    [format %.4f [measure::noise_figure $density 50 $temp]]]
        }
    }
    set first "generated by make datasheet_plots (tools/datasheet_records.tcl),\
            [netlist_words $kinds], $source"
    write_record $sparams_out $first {corner vdd_v temp_c frequency_hz s11_db s21_db s12_db s22_db} \
            $sparams_rows
    write_record $nf_out $first {corner vdd_v temp_c frequency_hz nf_db} $nf_rows
}

# Figures of one bench, a row for each point

proc figures_record {bench out source runs} {
    set rows {}
    set kinds {}
    set names {}
    foreach run $runs {
        lassign [point $run $bench] folder corner vdd temp
        lappend kinds [netlist_kind $folder]
        set log [file join $folder post.log]
        set figures [read_figures $log]
        if {![dict size $figures]} {
            error "$log: no figures"
        }
        set point_names [lsort [dict keys $figures]]
        if {$names eq ""} {
            set names $point_names
        } elseif {$names ne $point_names} {
            error "$log: figures $point_names, the first point printed $names"
        }
        lappend rows [list $corner $vdd $temp {*}[lmap name $names {dict get $figures $name}]]
    }
    write_record $out "generated by make $bench (tools/datasheet_records.tcl),\
            [netlist_words $kinds], $source" [list corner vdd_v temp_c {*}$names] $rows
}

# Entry

proc main {arguments} {
    set usage "usage: datasheet_records.tcl noise_split OUT.csv SOURCE RUN ...\n\
            \      datasheet_records.tcl curves SPARAMS.csv NF.csv SOURCE RUN ...\n\
            \      datasheet_records.tcl noise_table RECORD.csv OUT.rst\n\
            \      datasheet_records.tcl figures BENCH OUT.csv SOURCE RUN ..."
    set arguments [lassign $arguments command]
    if {[lindex $arguments 1] eq "" && $command eq "noise_split"
            || [lindex $arguments 2] eq "" && $command eq "curves"} {
        error "the run's description is empty"
    }
    switch -- $command {
        noise_split {
            if {[llength $arguments] < 3} {
                error $usage
            }
            noise_split {*}[lrange $arguments 0 1] [lrange $arguments 2 end]
        }
        curves {
            if {[llength $arguments] < 4} {
                error $usage
            }
            curves {*}[lrange $arguments 0 2] [lrange $arguments 3 end]
        }
        figures {
            if {[llength $arguments] < 4 || [lindex $arguments 2] eq ""} {
                error $usage
            }
            figures_record {*}[lrange $arguments 0 2] [lrange $arguments 3 end]
        }
        noise_table {
            if {[llength $arguments] != 2} {
                error $usage
            }
            noise_table {*}$arguments
        }
        default {
            error $usage
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet_records: $message"
    exit 1
}
