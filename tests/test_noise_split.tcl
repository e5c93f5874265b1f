# Tests of benches/post/noise_split.tcl and tools/datasheet_records.tcl

set suite noise_split
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set cases [file join $root tests cases]
set groups [file join $root benches post noise_groups.txt]

# Runs a script of tools/ like post does for benches/post.
proc tool {script arguments} {
    global root
    run_script [file join $root tools $script] $arguments
}

proc read_lines {file} {
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# Writes a contribution table as `print all` does. The total is the root sum
# of squares of the generator totals unless given.
proc write_contributions {name densities {total {}}} {
    if {$total eq ""} {
        set sum 0.0
        dict for {vector density} $densities {
            if {![regexp {_(thermal|1overf|ic|ib)$|_body } $vector]} {
                set sum [expr {$sum + $density ** 2}]
            }
        }
        set total [expr {sqrt($sum)}]
    }
    set text "frequency = 2.4400000000e+09\ninoise_spectrum = 1.0000000000e-09\n"
    dict for {vector density} $densities {
        append text [format "%s = %.10e\n" $vector $density]
    }
    append text [format "onoise_spectrum = %.10e\n" $total]
    write_text $name $text
}

# Pad simulated with ngspice

# a missing ngspice fails these tests, never skips them

# Two series resistors of 25 and 50 ohm after the 50 ohm source give
# F - 1 = 75 / 50 at 290 K, shared one third and two thirds.
test noise_split-1.1 {series pad: F - 1 and its shares} -body {
    set folder [file join $work pad]
    file mkdir $folder
    file copy -force [file join $cases split_pad.sp] $folder
    run_ngspice $folder split_pad.sp
    set figures [figures [post noise_split.tcl [list --freq 2.44e9 --temp 16.85 \
            --groups [file join $cases split_pad_groups.txt] --netlist pad/split_pad.sp \
            --csv pad/noise_split.csv pad/contributions.txt]]]
    list [near $figures nf_db [expr {10 * log10(2.5)}] 0.001] \
            [near $figures factor_minus_one 1.5 0.001] \
            [near $figures near_share [expr {1 / 3.0}] 0.001] \
            [near $figures far_share [expr {2 / 3.0}] 0.001] \
            [near $figures far_nf_db [expr {10 * log10(2)}] 0.001]
} -result {ok ok ok ok ok}

# Hand-made table on the LNA's own groups

# Every generator at 290 K: the source 4e-18 V^2/Hz, the rest 4e-18 in all,
# so F = 2. Q1 is two units of 1e-18, Q2 one of 0.25e-18, so a swap of Q1 and
# Q2 by their nodes shows.
set core [dict create \
        onoise_rsrc 2e-9 onoise_rsrc_thermal 2e-9 onoise_rsrc_1overf 0 \
        onoise_q.xdut.xamp.x4.qnpn13g2 1e-9 onoise_q.xdut.xamp.x4.qnpn13g2_ic 8e-10 \
        onoise_q.xdut.xamp.x4.qnpn13g2_ib 6e-10 onoise_r.xdut.xamp.x4.rsub 0 \
        onoise_q.xdut.xamp.x5.qnpn13g2 1e-9 \
        onoise_q.xdut.xamp.x3.qnpn13g2 5e-10 \
        onoise_n.xdut.xamp.x1.nr1 5e-10 {onoise_n.xdut.xamp.x1.nr1_body thermal noise} 5e-10 \
        onoise_r.xdut.xlg.r1 1e-9 onoise_r.xdut.xle.r1 0 onoise_r.xdut.xld.r1 0 \
        onoise_n.xdut.xmirror.x0.nr1 5e-10 \
        onoise_n.xdut.xvcb.x0.nsg13_hv_pmos 5e-10 \
        onoise_n.xdut.xamp.x2.nr1 0 onoise_r.xdut.xamp.x0.r1 0 onoise_r.xdut.xamp.rfloat0 0 \
        onoise_n.xmix.xrt.nr1 0 onoise_rref 0]
write_contributions core.txt $core
file copy -force [file join $cases noise_split_core.sp] [file join $cases noise_split_cells.spice] $work

set core_options [list --freq 2.44e9 --groups $groups --netlist noise_split_core.sp]

test noise_split-2.1 {hand-made core at 290 K} -body {
    set figures [figures [post noise_split.tcl [list {*}$core_options --temp 16.85 core.txt]]]
    list [near $figures nf_db [expr {10 * log10(2)}] 0.0005] \
            [near $figures q1_share 0.5 1e-6] [near $figures q2_share 0.0625 1e-6] \
            [near $figures rb_share 0.0625 1e-6] [near $figures lg_share 0.25 1e-6] \
            [near $figures mirror_share 0.0625 1e-6] [near $figures generator_share 0.0625 1e-6] \
            [near $figures load_share 0 1e-9] [near $figures le_share 0 1e-9] \
            [near $figures q1_nf_db [expr {10 * log10(1.5)}] 0.0005] \
            [near $figures lg_nf_db [expr {10 * log10(1.25)}] 0.0005]
} -result {ok ok ok ok ok ok ok ok ok ok ok}

# At 70 C the source is hotter than 290 K, so the same densities give a
# larger F - 1 and the same shares.
test noise_split-2.2 {hand-made core at 70 C} -body {
    set figures [figures [post noise_split.tcl [list {*}$core_options core.txt] {SIGNOFF_TEMP 70}]]
    list [near $figures factor_minus_one [expr {343.15 / 290}] 1e-5] \
            [near $figures nf_db [expr {10 * log10(1 + 343.15 / 290)}] 0.0005] \
            [near $figures q1_share 0.5 1e-6]
} -result {ok ok ok}

test noise_split-2.3 {group table written next to the figures} -body {
    post noise_split.tcl [list {*}$core_options --temp 16.85 --csv core.csv core.txt]
    set lines [read_lines [file join $work core.csv]]
    list [lindex [split [lindex $lines 0] ,] end] [lindex $lines 1] [lindex $lines 2]
} -result {nf_alone_db {source,source (rsrc),1,4.000000e-18,0.500000,,}\
        q1,Q1,3,2.000000e-18,0.250000,0.500000,1.7609}

# Refused inputs

test noise_split-3.1 {missing contribution table} -body {
    failed [post noise_split.tcl [list {*}$core_options --temp 27 absent.txt]] "*no contribution table*"
} -result ok

test noise_split-3.2 {generator that no group claims} -body {
    write_contributions stray.txt [dict merge $core {onoise_rstray 1e-10}]
    failed [post noise_split.tcl [list {*}$core_options --temp 27 stray.txt]] \
            "*no group claims 1 generator*rstray*"
} -result ok

test noise_split-3.3 {generator claimed by two groups} -body {
    set channel [open $groups]
    set text [read $channel]
    close $channel
    write_text overlap.txt "$text\namp {whole amp} {path xdut.xamp}\n"
    failed [post noise_split.tcl [list --freq 2.44e9 --temp 27 --groups [file join $work overlap.txt] \
            --netlist noise_split_core.sp core.txt]] "*claimed by the groups*amp*"
} -result ok

test noise_split-3.4 {generators that do not add up to the total} -body {
    write_contributions short.txt $core 3e-9
    failed [post noise_split.tcl [list {*}$core_options --temp 27 short.txt]] "*add up*"
} -result ok

test noise_split-3.5 {garbled line} -body {
    write_text garbled.txt "frequency = 2.44e9\nonoise_rsrc 1e-9\nonoise_spectrum = 1e-9\n"
    failed [post noise_split.tcl [list {*}$core_options --temp 27 garbled.txt]] "*line 2*"
} -result ok

test noise_split-3.6 {table of another frequency} -body {
    failed [post noise_split.tcl [list --freq 2.45e9 --groups $groups --netlist noise_split_core.sp \
            --temp 27 core.txt]] "*not 2.45e+09 Hz*"
} -result ok

test noise_split-3.7 {generator of an instance that the netlist lacks} -body {
    write_contributions unknown.txt [dict merge $core {onoise_q.xdut.xamp.x9.qnpn13g2 1e-10}]
    failed [post noise_split.tcl [list {*}$core_options --temp 27 unknown.txt]] "*no instance x9*"
} -result ok

test noise_split-3.8 {noise run without a summary} -body {
    write_text bare.txt "frequency = 2.44e9\ninoise_spectrum = 1e-9\nonoise_spectrum = 1e-9\n"
    failed [post noise_split.tcl [list {*}$core_options --temp 27 bare.txt]] "*summary*"
} -result ok

test noise_split-3.9 {group file without a source} -body {
    write_text sourceless.txt "q1 {Q1} {path xdut.xamp}\n"
    failed [post noise_split.tcl [list --freq 2.44e9 --temp 27 --groups [file join $work sourceless.txt] \
            --netlist noise_split_core.sp core.txt]] "*no group named source*"
} -result ok

# Record of the runs

# A point folder as signoff sim leaves it: the deck with its temperature and
# supply, and the cells, extracted or not.
proc make_point {folder temp vdd cells} {
    file mkdir $folder
    write_text [file join $folder run.sp] \
            "* run at $vdd V, $temp C\n.temp $temp\n.param vdd=$vdd\n.end\n"
    set comment [expr {$cells eq "extracted" ? ", extracted by Magic" : ""}]
    write_text [file join $folder cells.spice] \
            "* rolna_amp$comment\n.subckt rolna_amp a b\n.ends rolna_amp\n"
}

# A run folder as signoff sim leaves it, with both benches at one point.
proc make_run {name split_nf bench_nf {cells extracted}} {
    global work
    set run [file join $work $name]
    file delete -force $run
    foreach bench {noise noise_split} nf [list $bench_nf $split_nf] {
        set folder [file join $run spec $bench slow_cold_temp_0.0_vdd_2.35]
        make_point $folder 0.0 2.35 $cells
        set channel [open [file join $folder post.log] w]
        puts $channel "nf_db = $nf"
        close $channel
    }
    file copy [file join $work core.csv] [file join $run spec noise_split slow_cold_temp_0.0_vdd_2.35 \
            noise_split.csv]
    return $run
}

test noise_split-4.1 {record of a run whose groups add up} -body {
    set run [make_run agree 1.927 1.9175]
    tool datasheet_records.tcl [list noise_split [file join $work split.csv] "commit 1234567" $run]
    set lines [read_lines [file join $work split.csv]]
    list [string match "# generated by make noise_split*extracted core, commit 1234567" [lindex $lines 0]] \
            [lindex $lines 3]
} -result {1 slow_cold,2.35,0.0,q1,Q1,3,2.000000e-18,0.250000,0.500000,1.7609,1.927,1.9175}

test noise_split-4.2 {groups above the bench by more than 0.02 dB} -body {
    set run [make_run high 1.95 1.92]
    set result [tool datasheet_records.tcl [list noise_split [file join $work high.csv] x $run]]
    list [dict get $result status] [string match "*1.950 dB*1.920 dB*" [dict get $result err]] \
            [file exists [file join $work high.csv]]
} -result {1 1 0}

test noise_split-4.3 {groups below the bench by more than 0.02 dB} -body {
    set run [make_run low 1.92 1.95]
    dict get [tool datasheet_records.tcl [list noise_split [file join $work low.csv] x $run]] status
} -result 1

test noise_split-4.4 {schematic cells are named in the first line} -body {
    set run [make_run drawn 1.927 1.927 schematic]
    tool datasheet_records.tcl [list noise_split [file join $work drawn.csv] x $run]
    string match "*schematic core*" [lindex [read_lines [file join $work drawn.csv]] 0]
} -result 1

test noise_split-4.5 {run without the noise bench's figure} -body {
    set run [make_run lost 1.927 1.927]
    file delete [file join $run spec noise slow_cold_temp_0.0_vdd_2.35 post.log]
    set result [tool datasheet_records.tcl [list noise_split [file join $work lost.csv] x $run]]
    list [dict get $result status] [string match "*no *post.log*" [dict get $result err]]
} -result {1 1}

test noise_split-4.6 {empty description of the run} -body {
    set run [make_run blank 1.927 1.927]
    dict get [tool datasheet_records.tcl [list noise_split [file join $work blank.csv] {} $run]] status
} -result 1

test noise_split-4.7 {table of the record for the datasheet} -body {
    tool datasheet_records.tcl [list noise_table [file join $work split.csv] [file join $work split.rst]]
    set lines [read_lines [file join $work split.rst]]
    set at [lsearch -exact $lines "   * - Q1"]
    list [string match "*NF split at 2.44 GHz, make noise_split*commit 1234567" [lindex $lines 2]] \
            [lrange $lines $at+1 $at+2] [lrange $lines end-1 end]
} -result {1 {{     - 50.0 %} {     - 1.761}} {{     - } {     - 1.917}}}

test noise_split-4.8 {record that does not name its run} -body {
    set lines [read_lines [file join $work split.csv]]
    write_text anonymous.csv [join [lrange $lines 1 end] \n]
    set result [tool datasheet_records.tcl [list noise_table [file join $work anonymous.csv] \
            [file join $work anonymous.rst]]]
    list [dict get $result status] [string match "*does not name the run*" [dict get $result err]]
} -result {1 1}

# Curves

# S21 of 0.1 and S11 of -0.5 read -20 and -6.02 dB. The noise density is that
# of F = 2 with the source at 290 K.
test noise_split-5.1 {curves from one run} -body {
    set run [file join $work curves]
    foreach bench {sparams_curve nf_curve} {
        make_point [file join $run spec $bench tt] 16.85 2.5 extracted
    }
    set density [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 50)}]
    set saved $work
    set work [file join $run spec sparams_curve tt]
    write_table sparams.dat {frequency s11r s11i s21r s21i s12r s12i s22r s22i} \
            {{1e9 2e9} {-0.5 -0.5} {0 0} {0.1 0.1} {0 0} {0.01 0.01} {0 0} {0.2 0.2} {0 0}}
    set work [file join $run spec nf_curve tt]
    write_table nf_curve.dat {frequency inoise} [list {2.0e9 2.9e9} [list $density $density]]
    set work $saved
    tool datasheet_records.tcl [list curves [file join $work sp.csv] [file join $work nf.csv] x $run]
    set sp [read_lines [file join $work sp.csv]]
    set nf [read_lines [file join $work nf.csv]]
    list [lindex $sp 2] [lindex $nf 3]
} -result {tt,2.5,16.85,1.00000000e+09,-6.021,-20.000,-40.000,-13.979 tt,2.5,16.85,2.90000000e+09,3.0103}

test noise_split-5.2 {curve run without its noise data} -body {
    file delete [file join $work curves spec nf_curve tt nf_curve.dat]
    set result [tool datasheet_records.tcl [list curves [file join $work sp2.csv] \
            [file join $work nf2.csv] x [file join $work curves]]]
    list [dict get $result status] [string match "*no data file*" [dict get $result err]]
} -result {1 1}

file delete -force $work
# Figures record

proc make_figures_run {name points} {
    global work
    set run [file join $work $name]
    file delete -force $run
    foreach {corner temp vdd figures} $points {
        set folder [file join $run spec compression ${corner}_temp_${temp}_vdd_$vdd]
        make_point $folder $temp $vdd extracted
        write_text [file join $folder post.log] $figures
    }
    return $run
}

test noise_split-5.1 {figures of two points, a row each, names sorted} -body {
    set one [make_figures_run one {tt 27.0 2.5 "ip1db_dbm = -8.08\ngain_db = 14.5\n"}]
    set two [make_figures_run two {fast_hot 70.0 2.65 "gain_db = 13.8\nip1db_dbm = -7.5\n"}]
    tool datasheet_records.tcl [list figures compression [file join $work comp.csv] "commit 1234567" $one $two]
    lrange [read_lines [file join $work comp.csv]] 1 end
} -result {corner,vdd_v,temp_c,gain_db,ip1db_dbm tt,2.5,27.0,14.5,-8.08 fast_hot,2.65,70.0,13.8,-7.5}

test noise_split-5.2 {points that print different figures} -body {
    set one [make_figures_run one {tt 27.0 2.5 "gain_db = 14.5\n"}]
    set two [make_figures_run two {tt 27.0 2.5 "gain_db = 14.5\nip1db_dbm = -8\n"}]
    dict get [tool datasheet_records.tcl [list figures compression [file join $work bad.csv] x $one $two]] status
} -result 1

test noise_split-5.3 {a point with no figures} -body {
    set one [make_figures_run one {tt 27.0 2.5 "compression: no signal\n"}]
    dict get [tool datasheet_records.tcl [list figures compression [file join $work none.csv] x $one]] status
} -result 1

cleanupTests
