# Rolna bias mirror: Q3 and the ig sink in one common-centroid row

gds readonly true
foreach name {npn13G2_nx1 rppd_w4p16_l0p5 rppd_w1p04_l0p5 rppd_w2_l28p8 rppd_w0p5_l34 rppd_w0p5_l83p4 rppd_w1_l3p6} {
    gds read $name.gds
}
load rolna_mirror

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stack {x1 y1 x2 y2 vias} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach via $vias {
        paint $via
    }
}

# horizontal pieces between the two heights of a strap
proc band {layer x1 x2 heights} {
    rect $layer $x1 [lindex $heights 0] $x2 [lindex $heights 1]
}

proc band_stack {x1 x2 heights vias} {
    stack $x1 [lindex $heights 0] $x2 [lindex $heights 1] $vias
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
}

# Grid
# Unit k of every HBT row is centred on x(k), ring column j on edge(j).
set pitch 6.7
set x0 18.0
proc x {k} {
    global pitch x0
    return [expr {$x0 + $k * $pitch}]
}
proc edge {j} {
    global pitch x0
    return [expr {$x0 - $pitch / 2 + $j * $pitch}]
}
set right 91.6
set y_a 14.0
set y_b 26.0
set y_c 38.0
set m5_bus {46.0 48.2}
set y_cap 48.0

# Q3 (A) and the ig sink (B) as ABBAABBA between two dummies, mirrored
# about the row centre so that both halves see the same stubs
set q3_units {1 4 5 8}
set ig_units {2 3 6 7}

# straps, bottom to top
set y_gnd {0 2}
set y_e3 {5.2 6.0}
set y_eg {6.6 7.4}
set y_bq {8.0 8.8}
set y_bg {9.4 10.2}
set y_hop {10.6 11.0}
set y_ig {18.4 19.2}
set y_c3 {19.8 20.6}
set y_vcas {21.2 22.0}
set y_iref {30.4 31.2}
set y_vbm {31.8 32.6}
set y_vbg {33.2 34.0}
set y_cp {39.8 40.6}
set y_cf {42.2 43.0}
set y_vcc {43.6 44.4}
set y_ip {44.8 45.6}

# Substrate ties
# The p+ ring of each unit gets contacts on its two sides only, so the base
# and collector stubs can cross its top and bottom edges on Metal1. psc sits
# 0.07 um inside the ring, and Metal1 spans the column between neighbours.
proc ring_ties {units y} {
    set columns {}
    foreach k $units {
        set xc [x $k]
        rect psc [expr {$xc - 3.08}] [expr {$y - 3.06}] [expr {$xc - 2.72}] [expr {$y + 3.51}]
        rect psc [expr {$xc + 2.72}] [expr {$y - 3.06}] [expr {$xc + 3.08}] [expr {$y + 3.51}]
        lappend columns $k [expr {$k + 1}]
    }
    foreach j [lsort -integer -unique $columns] {
        set xe [edge $j]
        rect m1 [expr {$xe - 0.7}] [expr {$y - 3.13}] [expr {$xe + 0.7}] [expr {$y + 3.58}]
        stack [expr {$xe - 0.4}] [expr {$y - 2.8}] [expr {$xe + 0.4}] [expr {$y + 3.3}] via1
    }
}

# Stub offsets mirror about the row centre: side is +1 left of it, -1 right
proc side {k} {
    return [expr {$k <= 4 ? 1 : -1}]
}
proc span {xc a b} {
    return [lsort -real [list [expr {$xc + $a}] [expr {$xc + $b}]]]
}

# base tied to the collector inside the cell, clear of the emitter
proc diode {k y} {
    set xc [x $k]
    rect m1 [expr {$xc + 0.6}] [expr {$y - 1.26}] [expr {$xc + 0.925}] [expr {$y + 1.25}]
}

# Row A: Q3, ig sink and dummies

foreach k {0 1 2 3 4 5 6 7 8 9} {
    place npn13G2_nx1 [x $k] $y_a
}
ring_ties {0 1 2 3 4 5 6 7 8 9} $y_a

# dummies: collector, base and emitter on the ring ties
proc dummy {k s y} {
    set xc [x $k]
    lassign [span $xc [expr {$s * 0.9}] [expr {$s * 2.7}]] a b
    rect m1 $a [expr {$y + 1.01}] $b [expr {$y + 1.25}]
    rect m1 $a [expr {$y - 1.26}] $b [expr {$y - 1.02}]
    lassign [span $xc [expr {$s * 0.9}] [expr {$s * 3.0}]] a b
    rect m2 $a [expr {$y - 0.4}] $b [expr {$y + 0.4}]
}
foreach {k s} {0 -1 9 1} {
    dummy $k $s $y_a
}

# Bases drop on Metal1 to a hop onto Metal2, then to the bq or bg strap,
# so both lines see the same stubs.
foreach k [concat $q3_units $ig_units] {
    set xc [x $k]
    set s [side $k]
    if {$k in $q3_units} {
        set base $y_bq
        set strap $y_e3
    } else {
        set base $y_bg
        set strap $y_eg
    }

    lassign [span $xc [expr {-$s * 0.975}] [expr {-$s * 0.575}]] a b
    rect m1 $a [lindex $y_hop 0] $b [expr {$y_a - 1.02}]
    band_stack $a $b $y_hop via1
    rect m2 $a [lindex $base 0] $b [lindex $y_hop 1]
    band_stack $a $b $base via2

    # emitter down to its own strap
    lassign [span $xc [expr {$s * 0.2}] [expr {$s * 0.8}]] a b
    rect m2 $a [lindex $strap 0] $b $y_a
    band_stack $a $b $strap via2
}

# Q3 collectors go up on Metal2 to the cascode emitters, the ig collectors
# to their strap
foreach k $q3_units {
    set s [side $k]
    lassign [span [x $k] [expr {-$s * 0.2}] [expr {$s * 0.6}]] a b
    rect m1 $a [expr {$y_a + 1.01}] $b [expr {$y_a + 2.6}]
    stack $a [expr {$y_a + 1.8}] $b [expr {$y_a + 2.6}] via1
    rect m2 $a [expr {$y_a + 1.8}] $b $y_b
    band_stack $a $b $y_c3 via2
}
foreach k $ig_units {
    set xc [x $k]
    rect m1 [expr {$xc - 0.4}] [expr {$y_a + 1.01}] [expr {$xc + 0.4}] [lindex $y_ig 1]
    band_stack [expr {$xc - 0.4}] [expr {$xc + 0.4}] $y_ig {via1 via2}
}

# e3, eg, bq and bg straps; the base lines run on to the resistor column
band m3 [expr {[x 1] + 0.2}] [expr {[x 8] - 0.2}] $y_e3
band m3 [expr {[x 2] + 0.2}] [expr {[x 7] - 0.2}] $y_eg
band m3 4.75 [expr {[x 8] + 0.975}] $y_bq
band m3 6.75 [expr {[x 7] + 0.975}] $y_bg

# Emitter resistors, mirrored under the row centre
foreach {k s strap} [list 4 1 $y_eg 5 -1 $y_e3] {
    set xc [x $k]
    set left [expr {$xc - 2.08}]
    place rppd_w4p16_l0p5 $left 4.0
    rect m1 [expr {$left + 0.02}] [lindex $y_gnd 1] [expr {$left + 4.14}] 3.87
    lassign [span $xc [expr {-$s * 1.2}] [expr {-$s * 0.4}]] a b
    rect m1 $a 4.63 $b [lindex $strap 1]
    band_stack $a $b $strap {via1 via2}
}

# Row B: Q3 cascodes above their Q3 units

foreach k $q3_units {
    set xc [x $k]
    set s [side $k]
    place npn13G2_nx1 $xc $y_b

    # collector to iref
    rect m1 [expr {$xc - 0.4}] [expr {$y_b + 1.01}] [expr {$xc + 0.4}] [lindex $y_iref 1]

    # base to vcas
    lassign [span $xc [expr {-$s * 0.975}] [expr {-$s * 0.575}]] a b
    rect m1 $a [lindex $y_vcas 0] $b [expr {$y_b - 1.02}]
    lassign [span $xc [expr {-$s * 1.9}] [expr {-$s * 0.575}]] a b
    band m1 $a $b $y_vcas
    lassign [span $xc [expr {-$s * 1.9}] [expr {-$s * 1.1}]] a b
    band_stack $a $b $y_vcas {via1 via2}
}
ring_ties $q3_units $y_b

# ig, c3 and vcas straps; ig and vcas leave at the right edge
band m3 [expr {[x 2] - 0.4}] $right $y_ig
band m3 [expr {[x 1] - 0.2}] [expr {[x 8] + 0.2}] $y_c3
band m3 [expr {[x 1] - 1.9}] $right $y_vcas

# iref strap, also reached by the follower bases
band m1 [expr {[x 1] - 0.975}] $right $y_iref

# Row C: Qp, its collector diode, Q4, Q5 and the follower collector diodes
# Q4's five units and Q5 sit together between the two diodes of cf.

set xp [x 0]
set xd [x 1]
set q4_units {3 4 5 6 7}
set q5_unit 8
set cf_diodes {2 9}
foreach k {0 1 2 3 4 5 6 7 8 9} {
    place npn13G2_nx1 [x $k] $y_c
}
ring_ties {0 1 2 3 4 5 6 7 8 9} $y_c

# Q4 and Q5: base down to iref, emitter down to vbm or vbg, collector up to cf
foreach k [concat $q4_units $q5_unit] {
    set xc [x $k]
    set strap [expr {$k == $q5_unit ? $y_vbg : $y_vbm}]
    rect m1 [expr {$xc - 0.975}] [lindex $y_iref 0] [expr {$xc - 0.575}] [expr {$y_c - 1.02}]
    rect m2 [expr {$xc + 0.2}] [lindex $strap 0] [expr {$xc + 0.8}] $y_c
    band_stack [expr {$xc + 0.2}] [expr {$xc + 0.8}] $strap via2
    rect m1 [expr {$xc - 0.4}] [expr {$y_c + 1.01}] [expr {$xc + 0.4}] [lindex $y_cf 1]
    band_stack [expr {$xc - 0.4}] [expr {$xc + 0.4}] $y_cf {via1 via2}
}

# collector diodes: collector and base on vcc, emitter up to cf
foreach k $cf_diodes {
    set xc [x $k]
    diode $k $y_c
    rect m1 [expr {$xc - 0.4}] [expr {$y_c + 1.01}] [expr {$xc + 0.4}] [lindex $y_vcc 1]
    rect m2 [expr {$xc - 0.9}] $y_c [expr {$xc - 0.5}] [lindex $y_cf 1]
    band_stack [expr {$xc - 0.9}] [expr {$xc - 0.5}] $y_cf via2
}
band m3 [expr {[x 2] - 0.9}] [expr {[x 9] + 0.4}] $y_cf
band m1 [expr {[x 2] - 0.4}] $right $y_vcc

# Qdp: collector and base on ip, emitter to the Qp collector (cp)
diode 1 $y_c
rect m1 [expr {$xd - 0.4}] [expr {$y_c + 1.01}] [expr {$xd + 0.4}] [lindex $y_ip 1]
band_stack [expr {$xd - 0.4}] [expr {$xd + 0.4}] $y_ip {via1 via2}
band m3 [expr {$xd - 0.4}] $right $y_ip
rect m2 [expr {$xd - 0.4}] $y_c [expr {$xd + 0.4}] [lindex $y_cp 1]
band_stack [expr {$xd - 0.4}] [expr {$xd + 0.4}] $y_cp via2

# Qp: collector to cp, base down to vbg, emitter down to Rep
rect m1 [expr {$xp - 0.4}] [expr {$y_c + 1.01}] [expr {$xp + 0.4}] [lindex $y_cp 1]
band_stack [expr {$xp - 0.4}] [expr {$xp + 0.4}] $y_cp {via1 via2}
band m3 [expr {$xp - 0.4}] [expr {$xd + 0.4}] $y_cp
rect m1 [expr {$xp - 0.975}] [lindex $y_vbg 0] [expr {$xp - 0.575}] [expr {$y_c - 1.02}]
band_stack [expr {$xp - 0.975}] [expr {$xp - 0.575}] $y_vbg {via1 via2}
rect m2 [expr {$xp + 0.1}] 26.6 [expr {$xp + 0.8}] $y_c

# Rep under Qp, grounded on the edge(0) column
set rep_x [expr {$xp - 0.3}]
place rppd_w1p04_l0p5 $rep_x 26.0
rect m1 [expr {$rep_x + 0.02}] 26.63 [expr {$xp + 0.8}] 27.3
stack [expr {$xp + 0.15}] 26.75 [expr {$xp + 0.75}] 27.25 via1
rect m1 [expr {[edge 0] - 0.4}] 25.37 [expr {$rep_x + 1.02}] 25.87
stack [expr {[edge 0] - 0.4}] 25.37 [expr {[edge 0] + 0.4}] 25.87 via1

# vbm and vbg straps from the resistor column across row C
band m3 2.6 [expr {[x 9] + 0.3}] $y_vbm
band m3 0.6 [expr {[x $q5_unit] + 0.8}] $y_vbg

# Rf in the free slot of row B, vbm at its top, vb1 at its bottom
set rf_x [expr {[x 9] - 0.5}]
set rf_y 24.8
place rppd_w1_l3p6 $rf_x $rf_y
rect m1 [expr {$rf_x + 0.02}] [expr {$rf_y + 3.73}] [expr {$rf_x + 0.98}] [expr {$rf_y + 4.3}]
stack [expr {$rf_x + 0.1}] [expr {$rf_y + 3.8}] [expr {$rf_x + 0.9}] [expr {$rf_y + 4.3}] via1
rect m2 [expr {$rf_x + 0.1}] [expr {$rf_y + 3.8}] [expr {$rf_x + 0.9}] [lindex $y_vbm 1]
band_stack [expr {$rf_x + 0.1}] [expr {$rf_x + 0.9}] $y_vbm via2
stack [expr {$rf_x - 0.15}] [expr {$rf_y - 1.7}] [expr {$rf_x + 1.15}] [expr {$rf_y - 0.4}] {via1 via2 via3 via4 via5}
rect m1 [expr {$rf_x + 0.02}] [expr {$rf_y - 1.7}] [expr {$rf_x + 0.98}] [expr {$rf_y - 0.13}]
rect m6 [expr {$rf_x - 0.5}] [expr {$rf_y - 2.0}] [expr {$rf_x + 1.5}] [expr {$y_cap + 2.0}]

# Resistor column
# Rbq and Rbg are each two strips in series, folded at the top and placed
# bg bq bq bg, so both lines end at the bottom next to their straps.
set strip_y 9.8
set strips {1.0 vbg 3.0 vbm 5.0 bq 7.0 bg}
foreach {xs net} $strips {
    place rppd_w0p5_l83p4 $xs $strip_y
}
set strip_low [expr {$strip_y - 0.43}]
set strip_top [expr {$strip_y + 83.53}]

# Rbq folded on Metal1, Rbg on Metal2 across it
rect m1 3.02 $strip_top 5.48 [expr {$strip_top + 0.3}]
foreach xs {1.0 7.0} {
    rect m1 [expr {$xs + 0.02}] $strip_top [expr {$xs + 0.48}] [expr {$strip_top + 0.6}]
    stack [expr {$xs + 0.05}] [expr {$strip_top + 0.15}] [expr {$xs + 0.45}] [expr {$strip_top + 0.55}] via1
}
rect m2 0.95 [expr {$strip_top + 0.1}] 7.55 [expr {$strip_top + 0.6}]

# bq and bg ends onto their straps
rect m1 5.02 [lindex $y_bq 0] 5.48 [expr {$strip_low + 0.3}]
stack 4.95 [lindex $y_bq 0] 5.55 [lindex $y_bq 1] {via1 via2 via3}
rect m1 7.02 $strip_low 7.48 [lindex $y_bg 1]
stack 6.95 [lindex $y_bg 0] 7.55 [lindex $y_bg 1] {via1 via2 via3}

# vbm and vbg ends up on Metal4
foreach xs {1.0 3.0} {
    rect m1 [expr {$xs + 0.02}] $strip_low [expr {$xs + 0.48}] [expr {$strip_low + 0.7}]
    stack [expr {$xs + 0.05}] [expr {$strip_low + 0.1}] [expr {$xs + 0.45}] [expr {$strip_low + 0.6}] {via1 via2 via3}
}

# Metal4 lines: vbg, vbm, bq and bg up to the base-line bypasses
rect m4 0.95 $strip_low 1.55 73.8
rect m4 2.95 $strip_low 3.55 47.2
rect m4 4.95 [lindex $y_bq 0] 5.55 47.8
rect m4 6.95 [lindex $y_bg 0] 7.55 60.5
stack 0.95 [lindex $y_vbg 0] 1.55 [lindex $y_vbg 1] via3
stack 2.95 [lindex $y_vbm 0] 3.55 [lindex $y_vbm 1] via3

# Rpd and Rpg to ground, tops onto vbm and vbg
set rpd_x 9.2
set rpg_x 12.7
place rppd_w2_l28p8 $rpd_x 3.0
place rppd_w0p5_l34 $rpg_x 3.0
rect m1 [expr {$rpd_x + 0.02}] [lindex $y_gnd 1] [expr {$rpd_x + 1.98}] 2.87
rect m1 [expr {$rpg_x + 0.02}] [lindex $y_gnd 1] [expr {$rpg_x + 0.48}] 2.87
band_stack [expr {$rpd_x + 0.1}] [expr {$rpd_x + 1.9}] $y_vbm {via1 via2}
rect m1 [expr {$rpd_x + 0.02}] [lindex $y_vbm 0] [expr {$rpd_x + 1.98}] [lindex $y_vbm 1]
rect m1 [expr {$rpg_x + 0.02}] 37.13 [expr {$rpg_x + 0.48}] 37.7
stack [expr {$rpg_x + 0.05}] 37.2 [expr {$rpg_x + 0.45}] 37.7 {via1 via2}
rect m3 [expr {$rpg_x - 0.05}] [lindex $y_vbg 0] [expr {$rpg_x + 0.55}] 37.7

# Capacitors
# Cbq and Cbg sit over the resistor column, Cdom beside them, and the four
# Cf units form one 2 x 2 block whose bottom plates share Metal5 with the
# ground bus.

set cbq_y $y_cap
set cbg_y [expr {$y_cap + 12.5}]
box 1.0um ${cbq_y}um 1.0um ${cbq_y}um
magic::gencell sg13g2::cap_cmim xcbq w 10 l 10
box 1.0um ${cbg_y}um 1.0um ${cbg_y}um
magic::gencell sg13g2::cap_cmim xcbg w 10 l 10
box 14.0um ${y_cap}um 14.0um ${y_cap}um
magic::gencell sg13g2::cap_cmim xcdom w 26 l 26
set cf_x {42.7 67.9}
set cf_y [list $y_cap [expr {$y_cap + 25.2}]]
set unit 1
foreach yc $cf_y {
    foreach xc $cf_x {
        box ${xc}um ${yc}um ${xc}um ${yc}um
        magic::gencell sg13g2::cap_cmim xcf_$unit w 22.5 l 22.5
        incr unit
    }
}

# Cf plates joined
set cf_top [expr {$y_cap + 48.9}]
rect m5 42.7 $y_cap $right $cf_top
rect m6 64.0 [expr {$y_cap + 10.0}] 70.3 [expr {$y_cap + 13.0}]
rect m6 64.0 [expr {$y_cap + 35.2}] 70.3 [expr {$y_cap + 38.2}]
rect m6 53.0 [expr {$y_cap + 21.5}] 56.0 [expr {$y_cap + 27.4}]
rect m6 78.2 [expr {$y_cap + 21.5}] 81.2 [expr {$y_cap + 27.4}]

# Cdom: bottom plate on the ground bus, top plate down to the iref strap
stack 25.5 30.15 26.8 31.45 {via1 via2 via3 via4 via5}
rect m6 25.2 30.0 27.1 [expr {$y_cap + 1.5}]

# Cbq: bottom plate to bq, top plate to vbm
rect m5 4.75 46.9 5.75 48.2
stack 4.95 47.1 5.55 47.7 via4
stack 2.5 45.9 3.8 47.2 {via4 via5}
rect m4 2.5 45.9 3.8 47.2
rect m6 2.35 45.7 4.15 [expr {$cbq_y + 1.6}]

# Cbg: bottom plate to bg, top plate to vbg
rect m5 6.75 59.7 7.75 [expr {$cbg_y + 0.5}]
stack 6.95 59.8 7.55 60.3 via4
stack 2.5 72.5 3.8 73.8 {via4 via5}
rect m4 0.95 72.5 3.8 73.8
rect m6 2.35 [expr {$cbg_y + 9.0}] 4.15 74.0

# Ground
# Every ring column goes down on Metal2 to the bottom strap and up to the
# Metal5 bus under the capacitors.
band m1 0 $right $y_gnd
band m2 0 $right $y_gnd
stack 0.5 0.5 [expr {$right - 0.5}] 1.5 via1
band m5 14.0 $right $m5_bus
set column_top [expr {[lindex $m5_bus 0] + 1.0}]
foreach j {0 1 2 3 4 5 6 7 8 9 10} {
    set xe [edge $j]
    rect m2 [expr {$xe - 0.4}] 0 [expr {$xe + 0.4}] $column_top
    stack [expr {$xe - 0.4}] [expr {$column_top - 0.8}] [expr {$xe + 0.4}] $column_top {via2 via3 via4}
}

# Ports and inner nets
pin gnd m1 42.0 1.0
pin ig m3 [expr {$right - 0.5}] [expr {[lindex $y_ig 0] + 0.4}]
pin vcas m3 [expr {$right - 0.5}] [expr {[lindex $y_vcas 0] + 0.4}]
pin iref m1 [expr {$right - 0.5}] [expr {[lindex $y_iref 0] + 0.4}]
pin vcc m1 [expr {$right - 0.5}] [expr {[lindex $y_vcc 0] + 0.4}]
pin ip m3 [expr {$right - 0.5}] [expr {[lindex $y_ip 0] + 0.4}]
pin vb1 m6 [expr {$rf_x + 0.5}] [expr {$y_cap - 2.0}]
set label_x [expr {[x 4] + 3.35}]
pin bq m3 $label_x [expr {[lindex $y_bq 0] + 0.4}]
pin bg m3 $label_x [expr {[lindex $y_bg 0] + 0.4}]
pin e3 m3 $label_x [expr {[lindex $y_e3 0] + 0.4}]
pin eg m3 $label_x [expr {[lindex $y_eg 0] + 0.4}]
pin c3 m3 $label_x [expr {[lindex $y_c3 0] + 0.4}]
pin vbm m3 $label_x [expr {[lindex $y_vbm 0] + 0.4}]
pin vbg m3 $label_x [expr {[lindex $y_vbg 0] + 0.4}]
pin cf m3 $label_x [expr {[lindex $y_cf 0] + 0.4}]
pin cp m3 [expr {($xp + $xd) / 2}] [expr {[lindex $y_cp 0] + 0.4}]
pin ep m2 [expr {$xp + 0.45}] 30.0

gds write rolna_mirror.gds
quit -noprompt