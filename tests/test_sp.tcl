# Tests of benches/post/sp.tcl

set suite sp
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Two-ports

# A symmetric reciprocal two-port with real S11 = S22 = s and S21 = S12 = t,
# moved by a line of electrical length theta at each port. The line turns
# every S-parameter by exp(-2j theta) and leaves K and |D| as they are.
proc symmetric {frequency s t theta} {
    set c [expr {cos(2 * $theta)}]
    set d [expr {-sin(2 * $theta)}]
    set s11 [list [expr {$s * $c}] [expr {$s * $d}]]
    set s21 [list [expr {$t * $c}] [expr {$t * $d}]]
    list $frequency {*}$s11 {*}$s21 {*}$s21 {*}$s11
}

proc symmetric_k {s t} {
    expr {(1 - 2 * $s ** 2 + ($s ** 2 - $t ** 2) ** 2) / (2 * $t ** 2)}
}

# Matched attenuator with S21 = 1/loss: K = (loss^2 + loss^-2) / 2, |D| = loss^-2.
proc attenuator {frequency loss theta} {
    symmetric $frequency 0 [expr {1.0 / $loss}] $theta
}

# Series resistor r * 50 ohm between the ports: K = 1, |D| = |r - 2| / (r + 2).
proc series {frequency r theta} {
    symmetric $frequency [expr {$r / ($r + 2.0)}] [expr {2 / ($r + 2.0)}] $theta
}

proc unilateral {frequency s11 s21 s22} {
    list $frequency {*}$s11 {*}$s21 0 0 {*}$s22
}

proc write_sp {name rows} {
    set columns {}
    for {set index 0} {$index < 9} {incr index} {
        lappend columns [lmap row $rows {lindex $row $index}]
    }
    write_table $name {frequency s11r s11i s21r s21i s12r s12i s22r s22i} $columns
}

proc db {magnitude} {
    expr {20 * log10($magnitude)}
}

# The band file holds points on both sides of the 2.40 to 2.48 GHz band. The
# worst S11 lies on the upper band edge and the worst S22 at 2.45 GHz.
set band_rows [list \
        [series 2.38e9 30 0.1] \
        [attenuator 2.40e9 1.5 0.3] \
        [series 2.42e9 0.5 0.4] \
        [unilateral 2.45e9 {0.1 0} {0 4} {-0.3 0.4}] \
        [series 2.46e9 1 1.0] \
        [series 2.48e9 1.5 2.0] \
        [series 2.50e9 10 0.2]]
write_sp band.dat $band_rows

# The least K (sym 0.8, 0.3) and the greatest |D| (series 0.05) lie in the
# wide file, first and last or last and first.
write_sp wide_a.dat [list \
        [symmetric 0.1e9 0.8 0.3 0.7] \
        [attenuator 1e9 2 0.2] \
        [attenuator 5e9 1.2 1.3] \
        [unilateral 10e9 {0.1 0.1} {2 0} {0.2 0}] \
        [series 20e9 0.05 2.5]]
write_sp wide_b.dat [list \
        [series 0.1e9 0.05 2.5] \
        [unilateral 1e9 {0.1 0.1} {2 0} {0.2 0}] \
        [attenuator 5e9 1.2 1.3] \
        [attenuator 10e9 2 0.2] \
        [symmetric 20e9 0.8 0.3 0.7]]
write_sp wide_c.dat [list \
        [attenuator 1e9 2 0.2] \
        [attenuator 5e9 1.2 1.3] \
        [unilateral 10e9 {0.1 0.1} {2 0} {0.2 0}]]

set options {--freq 2.44e9 --band 2.40e9,2.48e9}

# Figures

test sp-1.1 {S21 interpolated in dB at --freq} -body {
    set figures [figures [post sp.tcl [list {*}$options band.dat wide_a.dat]]]
    near $figures s21_db [expr {[db 0.8] + 2.0 / 3 * ([db 4] - [db 0.8])}] 1e-3
} -result ok

test sp-1.2 {S21 at a data point} -body {
    set figures [figures [post sp.tcl {--freq 2.42e9 --band 2.40e9,2.48e9 band.dat wide_a.dat}]]
    near $figures s21_db [db 0.8] 1e-4
} -result ok

test sp-1.3 {worst match inside the band, band edges included} -body {
    set figures [figures [post sp.tcl [list {*}$options band.dat wide_a.dat]]]
    list [near $figures s11_db [db [expr {1.5 / 3.5}]] 1e-4] [near $figures s22_db [db 0.5] 1e-4]
} -result {ok ok}

test sp-1.4 {K and |D| extremes first and last in the wide file} -body {
    set figures [figures [post sp.tcl [list {*}$options band.dat wide_a.dat]]]
    list [near $figures k_min [symmetric_k 0.8 0.3] 1e-5] [near $figures k_min_freq 0.1e9 1] \
            [near $figures delta_max [expr {1.95 / 2.05}] 1e-5] [near $figures delta_max_freq 20e9 1]
} -result {ok ok ok ok}

test sp-1.5 {K and |D| extremes last and first in the wide file} -body {
    set figures [figures [post sp.tcl [list {*}$options band.dat wide_b.dat]]]
    list [near $figures k_min [symmetric_k 0.8 0.3] 1e-5] [near $figures k_min_freq 20e9 1] \
            [near $figures delta_max [expr {1.95 / 2.05}] 1e-5] [near $figures delta_max_freq 0.1e9 1]
} -result {ok ok ok ok}

# Every series-resistor point has K = 1, so only the value is checked.
test sp-1.6 {K and |D| extremes in the band file, outside the band} -body {
    set figures [figures [post sp.tcl [list {*}$options band.dat wide_c.dat]]]
    list [near $figures k_min 1 1e-6] [near $figures delta_max [expr {28.0 / 32}] 1e-5] \
            [near $figures delta_max_freq 2.38e9 1]
} -result {ok ok ok}

test sp-1.7 {matched attenuator K and |D|} -body {
    write_sp pad_band.dat [list [attenuator 2.40e9 2 0.5] [attenuator 2.48e9 2 0.6]]
    write_sp pad_wide.dat [list [attenuator 1e9 2 0.1] [attenuator 10e9 2 0.9]]
    set figures [figures [post sp.tcl [list {*}$options pad_band.dat pad_wide.dat]]]
    list [near $figures k_min 2.125 1e-6] [near $figures delta_max 0.25 1e-6] \
            [near $figures s21_db [db 0.5] 1e-6] [near $figures s11_db -300 1e-6]
} -result {ok ok ok ok}

# A unilateral point has no finite K. It is reported as 1e12, which passes
# any lower limit on K.
test sp-1.8 {unilateral two-port reports K = 1e12} -body {
    write_sp amp_band.dat [list [unilateral 2.40e9 {0.3 0} {3 0} {0.2 0}] \
            [unilateral 2.48e9 {0.3 0} {3 0} {0.2 0}]]
    write_sp amp_wide.dat [list [unilateral 1e9 {0 0.3} {0 3} {0.2 0}]]
    set figures [figures [post sp.tcl [list {*}$options amp_band.dat amp_wide.dat]]]
    list [dict get $figures k_min] [near $figures delta_max 0.06 1e-6]
} -result {1e+12 ok}

# Refused inputs

write_text no_s22i.dat " frequency s11r s11i s21r s21i s12r s12i s22r\n 2.44e9 0 0 1 0 1 0 0\n"
write_text garbled.dat " frequency s11r s11i s21r s21i s12r s12i s22r s22i\n\
        2.40e9 0 0 1 0 1 0 0 0\n 2.44e9 0 0 1 0 1 0 0 --\n"
write_text complex.dat " frequency s11 s11 s21r s21i s12r s12i s22r s22i\n 2.44e9 0 0 1 0 1 0 0 0\n"

test sp-2.1 {missing band file} -body {
    failed [post sp.tcl [list {*}$options absent.dat wide_a.dat]] "*no data file*"
} -result ok

test sp-2.2 {missing wide file} -body {
    failed [post sp.tcl [list {*}$options band.dat absent.dat]] "*no data file*"
} -result ok

test sp-2.3 {missing column} -body {
    failed [post sp.tcl [list {*}$options band.dat no_s22i.dat]] "*no column 's22i'*"
} -result ok

test sp-2.4 {garbled line} -body {
    failed [post sp.tcl [list {*}$options band.dat garbled.dat]] "*line 3*not a finite number*"
} -result ok

test sp-2.5 {complex columns} -body {
    failed [post sp.tcl [list {*}$options band.dat complex.dat]] "*no column 's11r'*"
} -result ok

test sp-2.6 {--freq outside the band file} -body {
    failed [post sp.tcl {--freq 2.6e9 --band 2.40e9,2.48e9 band.dat wide_a.dat}] "*outside the data*"
} -result ok

test sp-2.7 {no point inside the band} -body {
    failed [post sp.tcl {--freq 2.44e9 --band 2.43e9,2.44e9 band.dat wide_a.dat}] "*no point inside the band*"
} -result ok

test sp-2.8 {malformed band} -body {
    failed [post sp.tcl {--freq 2.44e9 --band 2.40e9 band.dat wide_a.dat}] "*--band*"
} -result ok

test sp-2.9 {one data file only} -body {
    failed [post sp.tcl [list {*}$options band.dat]] "*expected 2 data file*"
} -result ok

# Worst S22 over the band

# Two in-band points of unequal S22, written in both orders
write_sp s22_first.dat [list [unilateral 2.40e9 {0.1 0} {4 0} {0 0.6}] \
        [unilateral 2.44e9 {0.1 0} {4 0} {0.2 0}] [unilateral 2.48e9 {0.1 0} {4 0} {0.3 0}]]
write_sp s22_last.dat [list [unilateral 2.40e9 {0.1 0} {4 0} {0.3 0}] \
        [unilateral 2.44e9 {0.1 0} {4 0} {0.2 0}] [unilateral 2.48e9 {0.1 0} {4 0} {0 -0.6}]]

test sp-3.1 {worst S22 at the lower band edge, not at --freq} -body {
    set figures [figures [post sp.tcl [list {*}$options s22_first.dat wide_a.dat]]]
    near $figures s22_db [db 0.6] 1e-4
} -result ok

test sp-3.2 {worst S22 at the upper band edge} -body {
    set figures [figures [post sp.tcl [list {*}$options s22_last.dat wide_a.dat]]]
    near $figures s22_db [db 0.6] 1e-4
} -result ok

# Span of the wide sweep

set span {--span 0.1e9,20e9}
write_sp wide_decade.dat [list [attenuator 0.1e9 2 0.2] [attenuator 1e9 2 0.2] \
        [attenuator 19.9526e9 2 0.2]]
write_sp wide_late.dat [list [attenuator 0.2e9 2 0.2] [attenuator 20e9 2 0.2]]

test sp-4.1 {wide sweep from 0.1 to 20 GHz passes} -body {
    set figures [figures [post sp.tcl [list {*}$options {*}$span band.dat wide_a.dat]]]
    near $figures k_min [symmetric_k 0.8 0.3] 1e-5
} -result ok

test sp-4.2 {wide sweep that stops at 19.95 GHz} -body {
    failed [post sp.tcl [list {*}$options {*}$span band.dat wide_decade.dat]] "*does not span*"
} -result ok

test sp-4.3 {wide sweep that starts at 0.2 GHz} -body {
    failed [post sp.tcl [list {*}$options {*}$span band.dat wide_late.dat]] "*does not span*"
} -result ok

test sp-4.4 {wide sweep from 1 to 10 GHz} -body {
    failed [post sp.tcl [list {*}$options {*}$span band.dat wide_c.dat]] "*does not span*"
} -result ok

test sp-4.5 {malformed span} -body {
    failed [post sp.tcl [list {*}$options --span 20e9 band.dat wide_a.dat]] "*--span*low,high*"
} -result ok

# Operating point

# Ic1 and VCB just inside and just outside each edge of their windows, and a
# file with the two values swapped.
write_op_point op_typical.txt 3.37 0.30
write_op_point op_edges.txt 3.07 0.44
write_op_point op_ic1_low.txt 3.05 0.30
write_op_point op_ic1_high.txt 3.75 0.30
write_op_point op_vcb_low.txt 3.37 0.14
write_op_point op_vcb_high.txt 3.37 0.46
write_op_point op_swapped.txt 0.30 3.37
write_op_point op_latched.txt 49.3 0.90
write_text op_no_vcb.txt "ic1_ma = 3.37\n"
write_text op_garbled.txt "ic1_ma = 3.37\nvcb_v = 0.3x\n"
write_text op_unnamed.txt "3.37\n0.30\n"

proc with_op {file} {
    global options op_windows
    list {*}$options --op $file {*}$op_windows band.dat wide_a.dat
}

test sp-5.1 {operating point inside its windows: figures are printed} -body {
    set figures [figures [post sp.tcl [with_op op_typical.txt]]]
    near $figures s21_db [expr {[db 0.8] + 2.0 / 3 * ([db 4] - [db 0.8])}] 1e-3
} -result ok

test sp-5.2 {operating point just inside both windows} -body {
    dict exists [figures [post sp.tcl [with_op op_edges.txt]]] s21_db
} -result 1

set number 2
foreach {file pattern} {
    op_ic1_low.txt {*outside its window: ic1_ma = 3.05 mA*}
    op_ic1_high.txt {*outside its window: ic1_ma = 3.75 mA*}
    op_vcb_low.txt {*outside its window: vcb_v = 0.14 V*}
    op_vcb_high.txt {*outside its window: vcb_v = 0.46 V*}
    op_swapped.txt {*outside its window: ic1_ma = 0.3 mA*}
    op_latched.txt {*outside its window: ic1_ma = 49.3 mA*}
} {
    test sp-5.[incr number] "refused: $file" -body {
        failed [post sp.tcl [with_op $file]] $pattern
    } -result ok
}

test sp-6.1 {missing operating-point file} -body {
    failed [post sp.tcl [with_op absent.txt]] "*no operating-point file*"
} -result ok

test sp-6.2 {operating-point file without VCB} -body {
    failed [post sp.tcl [with_op op_no_vcb.txt]] "*no line 'vcb_v = number'*"
} -result ok

test sp-6.3 {garbled operating-point value} -body {
    failed [post sp.tcl [with_op op_garbled.txt]] "*line 2*not a number*"
} -result ok

test sp-6.4 {operating-point line without a name} -body {
    failed [post sp.tcl [with_op op_unnamed.txt]] "*line 1*expected name = number*"
} -result ok

test sp-6.5 {windows given without the file} -body {
    failed [post sp.tcl [list {*}$options {*}$op_windows band.dat wide_a.dat]] "*missing option --op*"
} -result ok

test sp-6.6 {file given without the VCB window} -body {
    failed [post sp.tcl [list {*}$options --op op_typical.txt --ic1 3.06,3.74 band.dat wide_a.dat]] \
            "*missing option --vcb*"
} -result ok

test sp-6.7 {window with its edges swapped} -body {
    failed [post sp.tcl [list {*}$options --op op_typical.txt --ic1 3.74,3.06 --vcb 0.15,0.45 \
            band.dat wide_a.dat]] "*--ic1*above*"
} -result ok

# S21 peak

# S21 of a parallel tank of quality q tuned to f0, 2 MHz steps from start to stop
proc tank_sweep {name f0 q {start 1.9e9} {stop 3.0e9}} {
    set rows {}
    set count [expr {int(round(($stop - $start) / 2e6))}]
    for {set index 0} {$index <= $count} {incr index} {
        set f [expr {$start + $index * 2e6}]
        set x [expr {$q * ($f / $f0 - $f0 / $f)}]
        set scale [expr {5.0 / (1 + $x * $x)}]
        lappend rows [unilateral $f {0.1 0} [list $scale [expr {-$x * $scale}]] {0.2 0}]
    }
    write_sp $name $rows
}

tank_sweep peak_in_band.dat 2.46e9 8
tank_sweep peak_low.dat 2.28e9 8
tank_sweep peak_below.dat 1.6e9 8
tank_sweep peak_above.dat 3.4e9 8
tank_sweep peak_band_only.dat 2.28e9 8 2.40e9 2.48e9
write_text peak_garbled.dat " frequency s21r s21i\n 2.40e9 1 0\n 2.44e9 3 nan\n 2.48e9 1 0\n"
write_text peak_no_s21i.dat " frequency s21r\n 2.40e9 1\n 2.44e9 3\n 2.48e9 1\n"

proc with_peak {file} {
    global options
    list {*}$options --peak $file band.dat wide_a.dat
}

test sp-7.1 {peak at 2.46 GHz reads 2.46 GHz} -body {
    near [figures [post sp.tcl [with_peak peak_in_band.dat]]] s21_peak_ghz 2.46 1e-6
} -result ok

test sp-7.2 {peak below the band is read where it lies} -body {
    near [figures [post sp.tcl [with_peak peak_low.dat]]] s21_peak_ghz 2.28 1e-6
} -result ok

test sp-7.3 {no peak figure without --peak} -body {
    dict exists [figures [post sp.tcl [list {*}$options band.dat wide_a.dat]]] s21_peak_ghz
} -result 0

test sp-7.4 {maximum at the low end of the sweep} -body {
    failed [post sp.tcl [with_peak peak_below.dat]] "*largest at the end of the sweep (1.9 GHz)*"
} -result ok

test sp-7.5 {maximum at the high end of the sweep} -body {
    failed [post sp.tcl [with_peak peak_above.dat]] "*largest at the end of the sweep (3 GHz)*"
} -result ok

# The case that a sweep of the band alone hides: a tank at 2.28 GHz
test sp-7.6 {sweep of the band alone with the tank below it} -body {
    failed [post sp.tcl [with_peak peak_band_only.dat]] "*largest at the end of the sweep (2.4 GHz)*"
} -result ok

test sp-7.7 {missing peak file} -body {
    failed [post sp.tcl [with_peak absent.dat]] "*no data file*"
} -result ok

test sp-7.8 {garbled peak file} -body {
    failed [post sp.tcl [with_peak peak_garbled.dat]] "*line 3*'nan' is not a finite number*"
} -result ok

test sp-7.9 {peak file without s21i} -body {
    failed [post sp.tcl [with_peak peak_no_s21i.dat]] "*no column 's21i'*"
} -result ok

file delete -force $work
cleanupTests
