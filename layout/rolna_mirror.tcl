# Rolna bias mirror: Q3 and the ig sink in one common-centroid row

gds readonly true
foreach name {npn13G2_nx1 rppd_w4p16_l0p5 rppd_w1p04_l0p5 rppd_w0p5_l38 rppd_w0p5_l83p4 rppd_w1_l3p6} {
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
set x0 12.0
proc x {k} {
    global pitch x0
    return [expr {$x0 + $k * $pitch}]
}
proc edge {j} {
    global pitch x0
    return [expr {$x0 - $pitch / 2 + $j * $pitch}]
}
set right 84.6
set y_a 14.0
set y_b 26.0
set y_c 35.5
set m5_bus {43.0 45.2}

# Q3 and the ig sink as ABBAABBA between two dummies, mirrored about the
# row centre so that both halves see the same stubs
set q3_units {1 4 5 8}
set ig_units {2 3 6 7}

# straps, bottom to top
set y_gnd {0 2}
set y_e3 {6.0 6.8}
set y_eg {7.4 8.2}
set y_bq {9.0 9.8}
set y_ig {18.4 19.2}
set y_c3 {19.8 20.6}
set y_vcas {21.2 22.0}
set y_iref {30.4 31.2}
set y_vcc {39.9 40.7}
set y_ip {41.3 42.1}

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

# Row A: Q3, ig sink and dummies

foreach k {0 1 2 3 4 5 6 7 8 9} {
    place npn13G2_nx1 [x $k] $y_a
}
ring_ties {0 1 2 3 4 5 6 7 8 9} $y_a

# dummies: collector, base and emitter on the ring ties
foreach {k s} {0 -1 9 1} {
    set xc [x $k]
    lassign [span $xc [expr {$s * 0.9}] [expr {$s * 2.7}]] a b
    rect m1 $a [expr {$y_a + 1.01}] $b [expr {$y_a + 1.25}]
    rect m1 $a [expr {$y_a - 1.26}] $b [expr {$y_a - 1.02}]
    lassign [span $xc [expr {$s * 0.9}] [expr {$s * 3.0}]] a b
    rect m2 $a [expr {$y_a - 0.4}] $b [expr {$y_a + 0.4}]
}

foreach k [concat $q3_units $ig_units] {
    set xc [x $k]
    set s [side $k]

    # base to the bq strap
    lassign [span $xc [expr {-$s * 0.975}] [expr {-$s * 0.575}]] a b
    rect m1 $a [lindex $y_bq 0] $b [expr {$y_a - 1.02}]

    # emitter down to its own strap
    if {$k in $q3_units} {set strap $y_e3} else {set strap $y_eg}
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

# bq, e3 and eg straps
band m1 6.4 [expr {[x 8] + 0.975}] $y_bq
band m3 [expr {[x 1] + 0.2}] [expr {[x 8] - 0.2}] $y_e3
band m3 [expr {[x 2] + 0.2}] [expr {[x 7] - 0.2}] $y_eg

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

# iref strap, also reached by the beta helper base
band m1 [expr {[x 1] - 0.975}] $right $y_iref

# Row C: ip sink Qp and beta helper Q4

set xp [x 0]
set xq [x 1]
place npn13G2_nx1 $xp $y_c
place npn13G2_nx1 $xq $y_c
ring_ties {0 1} $y_c

# Q4: base down to iref, collector up to vcc, emitter up to vbm on Metal3
rect m1 [expr {$xq - 0.975}] [lindex $y_iref 0] [expr {$xq - 0.175}] [expr {$y_c - 1.02}]
rect m1 [expr {$xq + 0.125}] [expr {$y_c + 1.01}] [expr {$xq + 0.925}] [lindex $y_vcc 1]
band m1 [expr {$xq + 0.125}] $right $y_vcc
rect m2 [expr {$xq - 0.4}] $y_c [expr {$xq + 0.4}] 37.8
stack [expr {$xq - 0.4}] 37.0 [expr {$xq + 0.4}] 37.8 via2

# Qp: collector up to ip, base to vbm, emitter to Rep
rect m1 [expr {$xp + 0.125}] [expr {$y_c + 1.01}] [expr {$xp + 0.925}] [lindex $y_ip 1]
band m1 [expr {$xp + 0.125}] $right $y_ip
rect m1 [expr {$xp - 0.975}] 32.6 [expr {$xp - 0.575}] [expr {$y_c - 1.02}]
rect m1 [expr {$xp - 0.975}] 32.6 [expr {$xp - 0.175}] 33.4
stack [expr {$xp - 0.975}] 32.6 [expr {$xp - 0.175}] 33.4 {via1 via2}
rect m3 5.0 32.6 [expr {$xp - 0.175}] 33.4
stack [expr {$xp - 0.4}] [expr {$y_c - 0.4}] [expr {$xp + 0.4}] [expr {$y_c + 0.4}] via2
rect m3 6.5 [expr {$y_c - 0.4}] [expr {$xp + 0.4}] [expr {$y_c + 0.4}]

# Rep beside Qp, grounded on the ring tie
place rppd_w1p04_l0p5 6.4 34.3
rect m1 6.42 33.87 [expr {[edge 0] - 0.6}] 34.17
rect m1 6.42 34.93 7.42 35.9
stack 6.5 35.1 7.3 35.9 {via1 via2}

# vbm line on Metal3 from Q4's emitter to Rf
rect m3 5.0 37.0 32.0 37.8
rect m3 31.2 31.6 32.0 37.8

# Rf and the climb of vb1 to the filter capacitors
place rppd_w1_l3p6 33.0 32.6
rect m1 31.2 31.6 33.98 32.47
stack 31.2 31.6 32.0 32.4 {via1 via2}
rect m1 33.02 36.33 33.98 37.9
stack 32.85 36.6 34.15 37.9 {via1 via2 via3 via4 via5}
rect m6 32.5 36.4 34.5 47.8
rect m6 32.5 45.8 37.5 47.8

# Left column: Rbq, Rpd and the long bq and vbm lines on Metal4

place rppd_w0p5_l83p4 1.0 9.0
place rppd_w0p5_l38 3.0 3.0

# Rpd to ground and to vbm
rect m1 3.02 [lindex $y_gnd 1] 3.48 2.87
rect m1 3.02 41.13 5.8 41.93
stack 5.0 41.13 5.8 41.93 {via1 via2 via3}

# Rbq bottom to bq, top to vbm
rect m1 1.02 8.57 1.48 9.8
stack 1.05 9.2 1.45 9.6 via1
band m2 1.0 7.2 $y_bq
band_stack 6.4 7.2 $y_bq {via1 via2 via3}
rect m1 1.02 92.53 1.48 93.4
rect m1 1.02 92.6 5.8 93.4
stack 5.0 92.6 5.8 93.4 {via1 via2 via3}

rect m4 6.4 [lindex $y_bq 0] 7.2 45.0
rect m4 5.0 32.6 5.8 93.4
stack 5.0 32.6 5.8 33.4 via3
stack 5.0 37.0 5.8 37.8 via3

# Capacitors
# Cbq and Cdom sit above Qp and Q4, the four Cf units as one 2 x 2
# block whose bottom plates share Metal5 with the ground bus.

box 7.0um 45.0um 7.0um 45.0um
magic::gencell sg13g2::cap_cmim xcbq w 10 l 10
box 7.0um 57.7um 7.0um 57.7um
magic::gencell sg13g2::cap_cmim xcdom w 26 l 26
set cf_x {35.7 60.9}
set cf_y {45.0 70.2}
set unit 1
foreach yc $cf_y {
    foreach xc $cf_x {
        box ${xc}um ${yc}um ${xc}um ${yc}um
        magic::gencell sg13g2::cap_cmim xcf_$unit w 22.5 l 22.5
        incr unit
    }
}

# Cf plates joined
rect m5 35.7 45.0 $right 93.9
rect m6 58.0 55.0 62.3 58.0
rect m6 58.0 80.2 62.3 83.2
rect m6 46.0 67.5 49.0 71.4
rect m6 71.2 67.5 74.2 71.4
rect m6 45.0 92.0 49.0 93.9

# Cdom: bottom plate to the Cf block, top plate down to the iref strap
rect m5 34.0 60.0 35.9 80.0
stack 24.85 30.15 26.15 31.45 {via1 via2 via3 via4 via5}
rect m6 24.5 30.15 26.5 59.5

# Cbq: bottom plate to the bq line, top plate to the vbm line
rect m5 6.4 44.0 8.0 46.0
stack 6.4 44.2 7.2 45.0 via4
stack 4.7 50.0 6.0 51.3 {via4 via5}
rect m6 4.7 49.8 8.5 51.5

# Ground
# Every ring column goes down on Metal2 to the bottom strap. The columns
# right of Q4 go on up to the Metal5 bus under the capacitors.
band m1 0 $right $y_gnd
band m2 0 $right $y_gnd
stack 0.5 0.5 [expr {$right - 0.5}] 1.5 via1
band m5 19.7 $right $m5_bus
foreach j {0 1 2 3 4 5 6 7 8 9 10} {
    set xe [edge $j]
    set top [expr {$j <= 1 ? $y_c + 3.3 : [lindex $m5_bus 0] + 1.0}]
    rect m2 [expr {$xe - 0.4}] 0 [expr {$xe + 0.4}] $top
    if {$j >= 2} {
        stack [expr {$xe - 0.4}] [expr {$top - 0.8}] [expr {$xe + 0.4}] $top {via2 via3 via4}
    }
}

# Ports and inner nets
pin gnd m1 42.0 1.0
pin ig m3 [expr {$right - 0.5}] [expr {[lindex $y_ig 0] + 0.4}]
pin vcas m3 [expr {$right - 0.5}] [expr {[lindex $y_vcas 0] + 0.4}]
pin iref m1 [expr {$right - 0.5}] [expr {[lindex $y_iref 0] + 0.4}]
pin vcc m1 [expr {$right - 0.5}] [expr {[lindex $y_vcc 0] + 0.4}]
pin ip m1 [expr {$right - 0.5}] [expr {[lindex $y_ip 0] + 0.4}]
pin vb1 m6 47.0 93.0
pin bq m1 [expr {[x 4] + 3.35}] [expr {[lindex $y_bq 0] + 0.4}]
pin e3 m3 [expr {[x 4] + 3.35}] [expr {[lindex $y_e3 0] + 0.4}]
pin eg m3 [expr {[x 4] + 3.35}] [expr {[lindex $y_eg 0] + 0.4}]
pin c3 m3 [expr {[x 4] + 3.35}] [expr {[lindex $y_c3 0] + 0.4}]
pin vbm m3 25.0 37.4

gds write rolna_mirror.gds
quit -noprompt
