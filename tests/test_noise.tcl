# Tests of benches/post/noise.tcl

set suite noise
source [file join [file dirname [file normalize [info script]]] harness.tcl]

set boltzmann 1.380649e-23
set options {--freq 2.44e9 --rs 50}

proc expected_nf {loss celsius} {
    expr {10 * log10(1 + ($loss - 1) * ($celsius + 273.15) / 290)}
}

# Density of a source at celsius followed by a two-port of noise factor F.
proc density {factor celsius} {
    global boltzmann
    expr {sqrt(4 * $boltzmann * 50 * ($celsius + 273.15 + ($factor - 1) * 290))}
}

# Pad simulated with ngspice

# a missing ngspice fails these tests, never skips them

# Runs the pad deck at one loss and temperature in its own folder and
# returns that folder, which then holds noise.dat.
proc simulate_pad {loss celsius} {
    global root work
    set channel [open [file join $root tests cases pad_noise.sp]]
    set deck [read $channel]
    close $channel
    if {![regsub -line {^\.param loss=.*$} $deck ".param loss=$loss" deck]
            || ![regsub -line {^\.temp .*$} $deck ".temp $celsius" deck]} {
        error "pad_noise.sp has no .param loss or .temp line"
    }
    set folder [file join $work pad_${loss}_$celsius]
    file mkdir $folder
    set channel [open [file join $folder pad.sp] w]
    puts -nonewline $channel $deck
    close $channel
    run_ngspice $folder pad.sp
    return $folder
}

set number 0
foreach loss {2 10} {
    foreach celsius {27 70} {
        test noise-1.[incr number] "pad of loss $loss at $celsius C" -body {
            set folder [simulate_pad $loss $celsius]
            set figures [figures [post noise.tcl [list {*}$options --temp $celsius \
                    [file join [file tail $folder] noise.dat]]]]
            near $figures nf_db [expected_nf $loss $celsius] 0.02
        } -result ok
    }
}

test noise-1.5 {pad temperature taken from SIGNOFF_TEMP} -body {
    set folder [simulate_pad 10 70]
    set figures [figures [post noise.tcl [list {*}$options [file join $folder noise.dat]] \
            {SIGNOFF_TEMP 70}]]
    near $figures nf_db [expected_nf 10 70] 0.02
} -result ok

# Synthetic densities

write_table three_db.dat {frequency inoise} [list {2.44e9} [list [density 2.0 16.85]]]
write_table hot.dat {frequency inoise} [list {2.40e9 2.48e9} \
        [list [density 3.0 70] [density 5.0 70]]]

test noise-2.1 {noise factor of 2 at 290 K reads 3.01 dB} -body {
    set figures [figures [post noise.tcl [list {*}$options --temp 16.85 three_db.dat]]]
    near $figures nf_db [expr {10 * log10(2)}] 0.02
} -result ok

# A density halfway between those of F = 3 and F = 5 is not that of F = 4,
# because the interpolation is linear in V/sqrt(Hz).
test noise-2.2 {density interpolated at --freq, source at 70 C} -body {
    set middle [expr {([density 3.0 70] + [density 5.0 70]) / 2}]
    set factor [expr {1 + ($middle ** 2 - 4 * $boltzmann * 343.15 * 50) / (4 * $boltzmann * 290 * 50)}]
    set figures [figures [post noise.tcl [list {*}$options --temp 70 hot.dat]]]
    near $figures nf_db [expr {10 * log10($factor)}] 0.002
} -result ok

test noise-2.3 {--temp is preferred to SIGNOFF_TEMP} -body {
    set figures [figures [post noise.tcl [list {*}$options --temp 16.85 three_db.dat] \
            {SIGNOFF_TEMP 70}]]
    near $figures nf_db [expr {10 * log10(2)}] 0.02
} -result ok

test noise-2.4 {source temperature changes the answer} -body {
    set figures [figures [post noise.tcl [list {*}$options --temp 70 three_db.dat]]]
    near $figures nf_db [expr {10 * log10(2 - 53.15 / 290)}] 0.02
} -result ok

# Refused inputs

write_text no_inoise.dat " frequency onoise\n 2.44e9 1e-9\n"
write_text garbled.dat " frequency inoise\n 2.40e9 1e-9\n 2.44e9 1e-9e\n"
write_text complex.dat " frequency inoise inoise\n 2.44e9 1e-9 0\n"
write_text quiet.dat " frequency inoise\n 2.44e9 5e-10\n"

test noise-3.1 {missing file} -body {
    failed [post noise.tcl [list {*}$options --temp 27 absent.dat]] "*no data file*"
} -result ok

test noise-3.2 {missing column} -body {
    failed [post noise.tcl [list {*}$options --temp 27 no_inoise.dat]] "*no column 'inoise'*"
} -result ok

test noise-3.3 {garbled line} -body {
    failed [post noise.tcl [list {*}$options --temp 27 garbled.dat]] "*line 3*"
} -result ok

test noise-3.4 {complex vector written as two columns} -body {
    failed [post noise.tcl [list {*}$options --temp 27 complex.dat]] "*appears 2 times*"
} -result ok

test noise-3.5 {--freq outside the data} -body {
    failed [post noise.tcl {--freq 2.5e9 --rs 50 --temp 27 hot.dat}] "*outside the data*"
} -result ok

test noise-3.6 {no temperature at all} -body {
    failed [post noise.tcl [list {*}$options three_db.dat]] "*SIGNOFF_TEMP*"
} -result ok

test noise-3.7 {density below the source noise} -body {
    failed [post noise.tcl [list {*}$options --temp 27 quiet.dat]] "*below the noise of the source*"
} -result ok

test noise-3.8 {two data files} -body {
    failed [post noise.tcl [list {*}$options --temp 27 hot.dat hot.dat]] "*expected 1 data file*"
} -result ok

# Operating point

write_op_point op_typical.txt 3.37 0.30
write_op_point op_ic1_high.txt 3.75 0.30
write_op_point op_vcb_low.txt 3.37 0.14

test noise-4.1 {operating point inside its windows} -body {
    set figures [figures [post noise.tcl [list {*}$options --temp 16.85 --op op_typical.txt \
            {*}$op_windows three_db.dat]]]
    near $figures nf_db [expr {10 * log10(2)}] 0.02
} -result ok

test noise-4.2 {Ic1 above its window} -body {
    failed [post noise.tcl [list {*}$options --temp 16.85 --op op_ic1_high.txt {*}$op_windows \
            three_db.dat]] "*outside its window: ic1_ma = 3.75 mA*"
} -result ok

test noise-4.3 {VCB below its window} -body {
    failed [post noise.tcl [list {*}$options --temp 16.85 --op op_vcb_low.txt {*}$op_windows \
            three_db.dat]] "*outside its window: vcb_v = 0.14 V*"
} -result ok

test noise-4.4 {missing operating-point file} -body {
    failed [post noise.tcl [list {*}$options --temp 16.85 --op absent.txt {*}$op_windows \
            three_db.dat]] "*no operating-point file*"
} -result ok

file delete -force $work
cleanupTests
