# rolna_amp: Q1 and Q2 rows with the input, cascode and output capacitors

gds readonly true
gds read npn13G2_nx8.gds
gds read rppd_w1_l5p6.gds
gds read rppd_w8_l0p5.gds
gds read rppd_w8_l1.gds
load rolna_amp

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Via stack from metal "from" up to metal "to" (1 to 6, 6 being TopMetal1).
# Every metal is grown past the cut box so that each cut keeps its enclosure.
proc stack {from to x0 y0 x1 y1} {
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level == 6 ? 0.35 : 0.06}]
        rect m$level [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

proc place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# MIM array with lower left corner at (x, y), bottom plates abutted and top plates bridged
proc mim_array {name size columns rows x y} {
    set pitch [expr {$size + 1.2}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set index [expr {$row * $columns + $column + 1}]
            set x0 [expr {$x + $column * $pitch}]
            set y0 [expr {$y + $row * $pitch}]
            box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
            magic::gencell sg13g2::cap_cmim ${name}_$index w $size l $size
        }
    }
    set top [expr {$y + $rows * $pitch}]
    set right [expr {$x + $columns * $pitch}]
    for {set column 1} {$column < $columns} {incr column} {
        set edge [expr {$x + $column * $pitch}]
        rect m6 [expr {$edge - 1.0}] [expr {$y + 0.8}] [expr {$edge + 1.0}] [expr {$top - 0.8}]
    }
    for {set row 1} {$row < $rows} {incr row} {
        set edge [expr {$y + $row * $pitch}]
        rect m6 [expr {$x + 0.8}] [expr {$edge - 1.0}] [expr {$right - 0.8}] [expr {$edge + 1.0}]
    }
    return [list $right $top]
}

# HBT rows
# Unit origin is the first emitter. Collector strip near y = +1.24, base
# strip near y = -1.14, emitter on Metal2 at y = 0.
set units 17
set pitch 20.0
set q2_y 11.0
set last [expr {($units - 1) * $pitch}]
set row_left -3.15
set row_right [expr {$last + 16.1}]
set taps {0.925 4.625 8.325 12.025}
set x_taps {2.775 6.475 10.175}

for {set unit 0} {$unit < $units} {incr unit} {
    set ux [expr {$unit * $pitch}]
    place npn13G2_nx8 $ux 0
    place npn13G2_nx8 $ux $q2_y
}

# substrate rings tied to gnd
# The kit's npn ring has no contacts, so psc is painted 0.07 um inside its Activ.
foreach uy [list 0 $q2_y] {
    rect m1 $row_left [expr {$uy - 3.13}] $row_right [expr {$uy - 2.63}]
    rect m1 $row_left [expr {$uy + 3.08}] $row_right [expr {$uy + 3.58}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set ux [expr {$unit * $pitch}]
        rect psc [expr {$ux - 3.08}] [expr {$uy - 3.06}] [expr {$ux + 16.03}] [expr {$uy - 2.70}]
        rect psc [expr {$ux - 3.08}] [expr {$uy + 3.15}] [expr {$ux + 16.03}] [expr {$uy + 3.51}]
        rect psc [expr {$ux - 3.08}] [expr {$uy - 3.06}] [expr {$ux - 2.72}] [expr {$uy + 3.51}]
        rect psc [expr {$ux + 15.67}] [expr {$uy - 3.06}] [expr {$ux + 16.03}] [expr {$uy + 3.51}]
        if {$unit < $units - 1} {
            rect m1 [expr {$ux + 15.6}] [expr {$uy - 3.13}] [expr {$ux + 17.35}] [expr {$uy + 3.58}]
        }
    }
}
rect m1 -4.65 -3.13 -2.65 [expr {$q2_y + 3.58}]
rect m1 [expr {$last + 15.6}] -3.13 [expr {$last + 17.6}] [expr {$q2_y + 3.58}]

# buses: b1 under Q1, x and vcas between the rows, c2 over Q2
set b1_bus {-5.4 -4.4}
set x_bus {4.1 6.1}
set vcas_bus {6.0 7.0}
set c2_bus [list [expr {$q2_y + 4.3}] [expr {$q2_y + 5.3}]]
set right_edge [expr {$last + 24.5}]
rect m2 -3.5 [lindex $b1_bus 0] [expr {$last + 13.0}] [lindex $b1_bus 1]
rect m3 -2.0 [lindex $x_bus 0] [expr {$last + 13.0}] [lindex $x_bus 1]
rect m2 -3.0 [lindex $vcas_bus 0] $right_edge [lindex $vcas_bus 1]
rect m2 -10.0 [lindex $c2_bus 0] [expr {$last + 13.0}] [lindex $c2_bus 1]

for {set unit 0} {$unit < $units} {incr unit} {
    set ux [expr {$unit * $pitch}]
    foreach tap $taps {
        set x [expr {$ux + $tap}]

        # Q1 collector up to the x bus
        rect via1 [expr {$x - 0.25}] 1.10 [expr {$x + 0.25}] 1.38
        rect m2 [expr {$x - 0.3}] 1.04 [expr {$x + 0.3}] [expr {[lindex $x_bus 0] + 1.0}]
        rect via2 [expr {$x - 0.25}] [expr {[lindex $x_bus 0] + 0.1}] [expr {$x + 0.25}] [expr {[lindex $x_bus 0] + 0.9}]

        # Q1 base down to the b1 bus
        rect m1 [expr {$x - 0.3}] -1.34 [expr {$x + 0.3}] -1.02
        rect via1 [expr {$x - 0.25}] -1.30 [expr {$x + 0.25}] -1.06
        rect m2 [expr {$x - 0.3}] [lindex $b1_bus 1] [expr {$x + 0.3}] -1.04

        # Q2 collector up to the c2 bus
        rect via1 [expr {$x - 0.25}] [expr {$q2_y + 1.10}] [expr {$x + 0.25}] [expr {$q2_y + 1.38}]
        rect m2 [expr {$x - 0.3}] [expr {$q2_y + 1.04}] [expr {$x + 0.3}] [lindex $c2_bus 0]

        # Q2 base down to the vcas bus
        rect m1 [expr {$x - 0.3}] [expr {$q2_y - 1.34}] [expr {$x + 0.3}] [expr {$q2_y - 1.02}]
        rect via1 [expr {$x - 0.25}] [expr {$q2_y - 1.30}] [expr {$x + 0.25}] [expr {$q2_y - 1.06}]
        rect m2 [expr {$x - 0.3}] [lindex $vcas_bus 1] [expr {$x + 0.3}] [expr {$q2_y - 1.04}]
    }

    # Q2 emitter down to the x bus on Metal3, between the base taps
    foreach tap $x_taps {
        set x [expr {$ux + $tap}]
        rect m3 [expr {$x - 0.36}] [lindex $x_bus 0] [expr {$x + 0.36}] [expr {$q2_y + 0.73}]
        rect via2 [expr {$x - 0.3}] [expr {$q2_y - 0.68}] [expr {$x + 0.3}] [expr {$q2_y + 0.67}]
    }

    # Q1 emitter up to the e1 plate
    stack 2 5 [expr {$ux - 0.8}] -0.68 [expr {$ux + 13.75}] 0.67
}

# e1 plate over Q1 on Metal5 and TopMetal1
set left_edge -12.0
rect m5 -10.0 -3.3 [expr {$last + 16.3}] 3.7
rect m6 -10.0 -3.3 [expr {$last + 16.3}] 3.7
for {set unit 0} {$unit < $units} {incr unit} {
    set ux [expr {$unit * $pitch}]
    rect via5 [expr {$ux - 2.5}] -2.9 [expr {$ux + 15.4}] 3.3
}

# Cex under the left end of Q1, bottom plate on e1
set cex_x -10.0
set cex_y -38.0
box [format %.3fum $cex_x] [format %.3fum $cex_y] [format %.3fum $cex_x] [format %.3fum $cex_y]
magic::gencell sg13g2::cap_cmim cex w 30 l 30
rect m5 $cex_x -7.2 -4.0 -3.3

# Cin, 2 rows of 8, bottom plates on b1 and tied up to the b1 bus
set cin_x [expr {$cex_x + 31.2 + 5.0}]
set cin_y [expr {-6.0 - 2 * 30.2}]
lassign [mim_array cin 29 8 2 $cin_x $cin_y] cin_right cin_top
rect m5 $cin_x [expr {$cin_top - 0.1}] $cin_right [lindex $b1_bus 1]
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$cin_x + $column * 30.2 + 5.0}]
    stack 2 5 $x [expr {[lindex $b1_bus 0] + 0.1}] [expr {$x + 20.0}] [expr {[lindex $b1_bus 1] - 0.1}]
}

# Cex top plate to the Cin bottom plates
rect m5 [expr {$cin_x - 4.0}] -30.0 $cin_x -10.0
rect via5 [expr {$cin_x - 3.4}] -28.0 [expr {$cin_x - 2.6}] -12.0
rect m6 [expr {$cex_x + 30.0}] -29.0 [expr {$cin_x - 2.2}] -11.0

# gin down to the bottom edge
set bottom_edge [expr {$cin_y - 1.6}]
rect m6 [expr {$cin_x + 0.8}] $bottom_edge [expr {$cin_x + 20.0}] [expr {$cin_y + 2.0}]

# e1 from the middle of the plate down to the bottom edge
# Over the Cin top plates the strap adds about 27 fF from e1 to gin, in
# parallel with Cex; a narrower strap trades that back for inductance.
set e1_x [expr {($row_left + $row_right) / 2}]
set e1_half 8.0
rect via6 [expr {$e1_x - $e1_half}] -3.3 [expr {$e1_x + $e1_half}] 3.7
rect m7 [expr {$e1_x - $e1_half}] $bottom_edge [expr {$e1_x + $e1_half}] 3.7

# Rb between the b1 bus and vb1
set rb_x 300.0
set rb_y -14.0
place rppd_w1_l5p6 $rb_x $rb_y
rect via1 [expr {$rb_x + 0.1}] [expr {$rb_y + 5.75}] [expr {$rb_x + 0.9}] [expr {$rb_y + 6.01}]
rect m2 $rb_x [expr {$rb_y + 5.7}] [expr {$rb_x + 1.0}] [lindex $b1_bus 1]
rect via1 [expr {$rb_x + 0.1}] [expr {$rb_y - 0.41}] [expr {$rb_x + 0.9}] [expr {$rb_y - 0.15}]
rect m2 $rb_x [expr {$rb_y - 0.8}] $right_edge [expr {$rb_y + 0.2}]

# upper row: Cs and Cp at the left, Cdamp, Rdamp and Ccas at the right
set upper_y [expr {[lindex $c2_bus 1] + 1.5}]
set cs_x -10.0
set cp_x 18.0
set ccas_right [expr {$last + 18.0}]
set ccas_x [expr {$ccas_right - 4 * 27.2}]
set rdamp_x [expr {$ccas_x - 10.0}]
set cdamp_x [expr {$rdamp_x - 2.0 - 4 * 27.2}]

box [format %.3fum $cs_x] [format %.3fum $upper_y] [format %.3fum $cs_x] [format %.3fum $upper_y]
magic::gencell sg13g2::cap_cmim cs w 22 l 22
box [format %.3fum $cp_x] [format %.3fum $upper_y] [format %.3fum $cp_x] [format %.3fum $upper_y]
magic::gencell sg13g2::cap_cmim cp w 20 l 20
mim_array cdamp 26 4 1 $cdamp_x $upper_y
mim_array ccas 26 4 1 $ccas_x $upper_y

# c2 from the bus up to the Cs top plate
stack 2 6 -9.0 [lindex $c2_bus 0] -5.5 [lindex $c2_bus 1]
rect m6 -9.2 [expr {[lindex $c2_bus 0] - 0.5}] -5.0 [expr {$upper_y + 10.0}]

# c2 plate over the Q2 collectors on Metal5 and TopMetal1, fed from its
# middle like the e1 plate. It keeps 1.64 um of TopMetal1 space to the
# ground ties at both ends and stays above the x taps of Q2.
set c2_plate [list 12.2 [expr {[lindex $c2_bus 1] + 0.3}]]
set c2_left -1.5
set c2_right [expr {$last + 9.0}]
for {set unit 0} {$unit < $units} {incr unit} {
    set ux [expr {$unit * $pitch}]
    set end [expr {min($ux + 13.75, $c2_right - 0.4)}]
    stack 2 5 [expr {$ux - 0.8}] [expr {[lindex $c2_bus 0] + 0.1}] $end [expr {[lindex $c2_bus 1] - 0.1}]
    rect via5 [expr {$ux - 0.8}] [expr {[lindex $c2_plate 0] + 0.4}] $end [expr {[lindex $c2_plate 1] - 0.4}]
}
rect m5 $c2_left [lindex $c2_plate 0] $c2_right [lindex $c2_plate 1]
rect m6 $c2_left [lindex $c2_plate 0] $c2_right [lindex $c2_plate 1]

# rfout: Cs bottom plate to the Cp top plate and out to the left edge
set cs_right [expr {$cs_x + 23.2}]
rect m5 $cs_right [expr {$upper_y + 6.0}] [expr {$cp_x - 0.6}] [expr {$upper_y + 14.0}]
rect via5 [expr {$cs_right + 1.4}] [expr {$upper_y + 6.5}] [expr {$cp_x - 1.4}] [expr {$upper_y + 13.5}]
rect m6 [expr {$cs_right + 0.9}] [expr {$upper_y + 6.0}] [expr {$cp_x + 1.5}] [expr {$upper_y + 14.0}]
rect m5 $left_edge [expr {$upper_y + 12.0}] $cs_x [expr {$upper_y + 18.0}]

# Rdamp between the Cdamp (nd) and Ccas (gnd) bottom plates
set rdamp_y [expr {$upper_y + 13.0}]
place rppd_w8_l0p5 $rdamp_x $rdamp_y
stack 1 5 [expr {$rdamp_x + 0.3}] [expr {$rdamp_y + 0.65}] [expr {$rdamp_x + 7.7}] [expr {$rdamp_y + 0.91}]
stack 1 5 [expr {$rdamp_x + 0.3}] [expr {$rdamp_y - 0.41}] [expr {$rdamp_x + 7.7}] [expr {$rdamp_y - 0.15}]
rect m5 [expr {$rdamp_x - 3.0}] [expr {$rdamp_y + 0.65}] [expr {$rdamp_x + 8.0}] [expr {$rdamp_y + 3.0}]
rect m5 $rdamp_x [expr {$rdamp_y - 3.0}] [expr {$ccas_x + 1.0}] [expr {$rdamp_y - 0.15}]

# vcas from the bus up the right edge to the Ccas and Cdamp top plates
stack 2 6 [expr {$last + 20.0}] 5.8 [expr {$last + 24.0}] 7.2
rect m6 [expr {$last + 19.5}] 5.3 $right_edge [expr {$upper_y + 23.0}]
rect m6 [expr {$ccas_right - 1.5}] [expr {$upper_y + 4.0}] $right_edge [expr {$upper_y + 23.0}]
rect m6 [expr {$cdamp_x + 4 * 27.2 - 1.5}] [expr {$upper_y + 19.0}] [expr {$ccas_x + 1.5}] [expr {$upper_y + 26.0}]

# gnd from the rings up to the Ccas bottom plates
stack 1 5 [expr {$last + 16.3}] 8.0 [expr {$last + 17.5}] [expr {$q2_y + 3.4}]
rect m5 [expr {$last + 16.24}] [expr {$q2_y + 1.0}] [expr {$last + 17.56}] [expr {$upper_y + 1.0}]

# Cvld on top, bottom plates on gnd
set cvcc_x [expr {$ccas_right - 16 * 21.2}]
set cvcc_y [expr {$upper_y + 27.2 + 1.0}]
lassign [mim_array cvld 20 16 1 $cvcc_x $cvcc_y] cvcc_right cvcc_top
rect m5 [expr {$ccas_x + 5.0}] [expr {$upper_y + 26.0}] [expr {$ccas_right - 5.0}] [expr {$cvcc_y + 1.0}]
rect m5 [expr {$cp_x + 2.0}] [expr {$upper_y + 20.0}] [expr {$cp_x + 19.0}] [expr {$cvcc_y + 1.0}]
rect m5 $left_edge $cvcc_y $cvcc_x $cvcc_top
set top_edge [expr {$cvcc_top + 6.0}]

# Rld over the Cvld unit next to the c2 tap, so that vld and c2 leave the
# top edge side by side for Ld. vld rises on TopMetal1 from the unit's top
# plate; the vcc landing sits 3.6 um to the right to keep TopMetal1 space.
set vld_unit 9
set vld_x [expr {$cvcc_x + $vld_unit * 21.2}]
set rld_x [expr {$vld_x + 4.0}]
set rld_y [expr {$cvcc_top + 2.6}]
place rppd_w8_l1 $rld_x $rld_y
rect m6 [expr {$vld_x + 0.8}] [expr {$cvcc_top - 2.0}] [expr {$vld_x + 6.0}] $top_edge
stack 1 6 [expr {$rld_x + 0.2}] [expr {$cvcc_top + 1.0}] [expr {$rld_x + 1.5}] [expr {$cvcc_top + 2.3}]
stack 1 6 [expr {$rld_x + 6.0}] [expr {$cvcc_top + 3.4}] [expr {$rld_x + 7.3}] [expr {$cvcc_top + 4.7}]
rect m6 [expr {$rld_x + 5.65}] [expr {$cvcc_top + 3.05}] [expr {$rld_x + 7.65}] $top_edge

# gnd strap on TopMetal2 over Cvcc
# Each landing is a Metal5 and TopMetal1 island on gnd with both via layers,
# kept 1.8 um or more from the MIM top plates around it.
set strap_bottom [expr {$cvcc_y + 2.0}]
set strap_top [expr {$cvcc_top - 1.2}]
set left_tie {-12.0 6.0 -3.5 13.0}
set right_tie [list [expr {$last + 11.0}] 7.5 [expr {$last + 17.8}] 16.9]
set rdamp_tie [list [expr {$rdamp_x - 0.7}] [expr {$upper_y + 1.7}] [expr {$rdamp_x + 8.8}] [expr {$rdamp_y - 1.3}]]
set cp_tie [list [expr {$cp_x + 2.0}] [expr {$upper_y + 22.2}] [expr {$cp_x + 19.0}] [expr {$cvcc_y - 1.0}]]
set cvcc_left_tie [list $left_edge $cvcc_y [expr {$cvcc_x - 1.2}] $cvcc_top]
set cvcc_right_tie [list [expr {$cvcc_right + 1.0}] [expr {$cvcc_y - 3.0}] $right_edge $cvcc_top]

rect m1 -9.0 7.5 -2.65 13.0
stack 1 5 -8.5 8.0 -4.0 12.5
rect m5 [expr {$last + 11.0}] 7.5 [expr {$last + 17.56}] [expr {$upper_y + 1.0}]
rect m5 $rdamp_x [expr {$upper_y + 1.7}] [expr {$ccas_x + 1.0}] [expr {$rdamp_y - 0.15}]
rect m5 $cvcc_right [expr {$cvcc_y - 3.0}] $right_edge $cvcc_top

foreach tie [list $left_tie $right_tie $rdamp_tie $cp_tie $cvcc_left_tie $cvcc_right_tie] {
    lassign $tie x0 y0 x1 y1
    rect m5 $x0 $y0 $x1 $y1
    rect m6 $x0 $y0 $x1 $y1
    rect via5 [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
    rect via6 $x0 $y0 $x1 $y1
    rect m7 $x0 $y0 $x1 $y1
}

# The strap is cut where the c2 tap rises through it, 5 um each side.
set tap_half 8.0
set e1_x [expr {($row_left + $row_right) / 2}]
rect m7 $left_edge $strap_bottom [expr {$e1_x - $tap_half - 5.0}] $strap_top
rect m7 [expr {$e1_x + $tap_half + 5.0}] $strap_bottom $right_edge $strap_top

# c2 tap on TopMetal2 from the middle of the plate to the top edge
rect via6 [expr {$e1_x - $tap_half}] [expr {[lindex $c2_plate 0] + 0.4}] [expr {$e1_x + $tap_half}] [expr {[lindex $c2_plate 1] - 0.4}]
rect m7 [expr {$e1_x - $tap_half}] [lindex $c2_plate 0] [expr {$e1_x + $tap_half}] $top_edge
rect m7 $left_edge [lindex $left_tie 1] -5.0 $strap_bottom
rect m7 [lindex $right_tie 0] [lindex $right_tie 1] $right_edge $strap_bottom
rect m7 [lindex $rdamp_tie 0] [lindex $rdamp_tie 1] [lindex $rdamp_tie 2] $strap_bottom
rect m7 [lindex $cp_tie 0] [lindex $cp_tie 1] [lindex $cp_tie 2] $strap_bottom

# ports and probed nets
proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.3 0 0 0 c $layer
}
pin gin m6 [expr {$cin_x + 10.0}] [expr {$bottom_edge + 0.5}]
pin e1 m7 $e1_x [expr {$bottom_edge + 0.5}]
pin c2 m7 $e1_x [expr {$top_edge - 0.5}]
pin vld m6 [expr {$vld_x + 3.4}] [expr {$top_edge - 0.5}]
pin rfout m5 [expr {$left_edge + 1.0}] [expr {$upper_y + 15.0}]
pin vb1 m2 [expr {$right_edge - 0.5}] [expr {$rb_y - 0.3}]
pin vcas m6 [expr {$right_edge - 1.0}] 8.0
pin vcc m6 [expr {$rld_x + 6.65}] [expr {$top_edge - 0.5}]
pin gnd m5 [expr {$left_edge + 1.0}] [expr {$cvcc_y + 7.0}]
pin x m3 10.0 [expr {([lindex $x_bus 0] + [lindex $x_bus 1]) / 2}]
pin b1 m2 10.0 [expr {([lindex $b1_bus 0] + [lindex $b1_bus 1]) / 2}]
pin nd m5 [expr {$rdamp_x - 2.0}] [expr {$rdamp_y + 2.0}]

select top cell
puts "rolna_amp: [box values]"
gds write rolna_amp.gds
quit -noprompt
