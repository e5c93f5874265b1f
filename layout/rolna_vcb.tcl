# Rolna cascode base-bias generator, drawn with straight wires on a 5 nm grid

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
}

# Kit devices
# The box is set before the PMOS generator runs. Without it the generator
# prints "Box tool must be present", which the build takes for a size clamp.
load rolna_vcb
box 0 0 0 0
gds readonly true
gds read npn13G2_nx1.gds
gds read rppd_w1_l11p3.gds
gds read rppd_w0p5_l90.gds
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 5 l 1 nf 8 guard 1 \
        topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]

# PMOS row
# Units are 13.6 um wide, so the NWells abut and merge. The generator needs
# gate contacts at both ends, or its pSD falls short of the hv gate (pSD.i1).
# Outer strips of a unit are sources, the inner ones drains.
set pitch 13.6
set width [expr {12 * $pitch}]
set yp 12.5
set strips {-5.52 -4.14 -2.76 -1.38 0 1.38 2.76 4.14 5.52}
set gates {-4.83 -3.45 -2.07 -0.69 0.69 2.07 3.45 4.83}
set units {dummy vcas vcas vcas vcas ip vcas vcas vcas vcas vcas dummy}
set ysource [expr {$yp + 1.0}]
set ydrain [expr {$yp - 1.0}]

proc strip_via {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

for {set index 0} {$index < 12} {incr index} {
    set xc [expr {$pitch * ($index + 0.5)}]
    set unit [lindex $units $index]
    place $pmos $xc $yp
    foreach offset $strips {
        set drain [expr {[lsearch $strips $offset] % 2}]
        if {$unit eq "dummy" || !$drain} {
            strip_via [expr {$xc + $offset}] $ysource
        } else {
            strip_via [expr {$xc + $offset}] $ydrain
        }
    }
    if {$unit eq "dummy"} {
        # dummy gates to the guard ring
        rect m1 [expr {$xc - 5.52}] [expr {$yp - 3.05}] [expr {$xc + 5.52}] [expr {$yp - 2.7}]
        continue
    }
    foreach offset $gates {
        set x [expr {$xc + $offset}]
        rect via2 [expr {$x - 0.3}] [expr {$yp + 2.575}] [expr {$x + 0.3}] [expr {$yp + 2.865}]
    }
    rect m3 [expr {$xc - 4.29}] [expr {$ydrain - 0.25}] [expr {$xc + 4.29}] [expr {$ydrain + 0.25}]
    if {$unit eq "ip"} {
        # diode: drain down to the lower gate bar
        foreach offset {-0.69 0.69} {
            set x [expr {$xc + $offset}]
            rect via2 [expr {$x - 0.3}] [expr {$yp - 2.865}] [expr {$x + 0.3}] [expr {$yp - 2.575}]
        }
        rect m3 [expr {$xc - 0.99}] [expr {$yp - 2.865}] [expr {$xc + 0.99}] [expr {$yp - 2.575}]
        rect m3 [expr {$xc - 0.25}] [expr {$yp - 2.865}] [expr {$xc + 0.25}] $ydrain
    } else {
        rect via3 [expr {$xc - 4.0}] [expr {$ydrain - 0.25}] [expr {$xc + 4.0}] [expr {$ydrain + 0.25}]
    }
}

# Guard rings joined between units, and tied to the vcc bus
for {set index 1} {$index < 12} {incr index} {
    set xg [expr {$pitch * $index}]
    rect m1 [expr {$xg - 0.85}] [expr {$yp - 3.17}] [expr {$xg + 0.85}] [expr {$yp + 3.17}]
    rect via1 [expr {$xg - 0.4}] [expr {$ysource - 0.3}] [expr {$xg + 0.4}] [expr {$ysource + 0.3}]
    rect via2 [expr {$xg - 0.4}] [expr {$ysource - 0.25}] [expr {$xg + 0.4}] [expr {$ysource + 0.25}]
}

# PMOS buses
rect m3 0 [expr {$ysource - 0.25}] $width [expr {$ysource + 0.25}]
rect m3 0 [expr {$yp + 2.575}] [expr {$pitch * 11 - 1.5}] [expr {$yp + 2.865}]
rect m4 [expr {$pitch + 1.5}] [expr {$ydrain - 0.3}] $width [expr {$ydrain + 0.3}]

# HBT row
# Qs (S) and the Q2 replica (R) in ABBAABBA order with a dummy (D) at each end.
# Cells abut at 6.7 um. The psc strips sit on the middle of each ring side,
# which keeps their contacts inside the ring Activ and clear of the emitter
# window (Cnt.c, npnG2.e).
set npitch 6.7
set x0 48.1
set row {D S R R S S R R S D}
set yc 4.6
set yy 6.3
set yig -5.5
set ygnd -7.5
set ys {-9.0 -8.4}

for {set index 0} {$index < 10} {incr index} {
    set xc [expr {$x0 + $npitch * ($index + 0.5)}]
    place npn13G2_nx1 $xc 0
    rect psc [expr {$xc - 2.99}] -2.9 [expr {$xc - 2.81}] 3.35
    rect psc [expr {$xc + 2.81}] -2.9 [expr {$xc + 2.99}] 3.35
    switch [lindex $row $index] {
        D {
            # dummy: collector, base and emitter to the ring
            rect m1 [expr {$xc - 0.975}] -1.26 [expr {$xc + 0.975}] 1.25
            rect m1 [expr {$xc - 2.7}] -0.3 [expr {$xc + 2.7}] 0.3
        }
        S {
            # collector down to the s bus on Metal3, across the ig and gnd buses
            rect m1 [expr {$xc - 0.3}] 1.01 [expr {$xc + 0.3}] 3.0
            rect via1 [expr {$xc - 0.3}] 2.4 [expr {$xc + 0.3}] 3.0
            rect via2 [expr {$xc - 0.3}] 2.4 [expr {$xc + 0.3}] 3.0
            rect m3 [expr {$xc - 0.3}] [lindex $ys 0] [expr {$xc + 0.3}] 3.0
            rect via2 [expr {$xc - 0.3}] [lindex $ys 0] [expr {$xc + 0.3}] [lindex $ys 1]
            rect m1 [expr {$xc - 0.3}] [expr {$yig + 0.6}] [expr {$xc + 0.3}] -1.02
            rect via1 [expr {$xc - 0.3}] $yig [expr {$xc + 0.3}] [expr {$yig + 0.6}]
            rect m1 [expr {$xc - 2.7}] -0.3 [expr {$xc - 0.35}] 0.3
        }
        R {
            # base tied to the collector inside the cell, clear of the emitter
            rect m1 [expr {$xc + 0.6}] -1.26 [expr {$xc + 0.925}] 1.25
            rect m1 [expr {$xc - 0.3}] 1.01 [expr {$xc + 0.3}] [expr {$yc + 1.0}]
            rect m2 [expr {$xc - 0.3}] 0.77 [expr {$xc + 0.3}] [expr {$yy + 0.6}]
        }
    }
}

# Ring ties between cells, down to the gnd bus
for {set index 0} {$index <= 10} {incr index} {
    set xb [expr {$x0 + $npitch * $index}]
    rect m1 [expr {$xb - 0.7}] $ygnd [expr {$xb + 0.7}] 3.8
}

# HBT buses
set first [expr {$x0 + $npitch * 1.5}]
set last [expr {$x0 + $npitch * 8.5}]
set middle [expr {$x0 + $npitch * 5}]
rect m1 [expr {$first - 0.3}] $yc [expr {$last + 0.3}] [expr {$yc + 1.0}]
rect m2 [expr {$first - 0.3}] $yy [expr {$last + 0.3}] [expr {$yy + 0.6}]
rect m2 [expr {$first - 0.3}] $yig $width [expr {$yig + 0.6}]

# Second HBT row: collector diodes of Qs (C), the vcas clamp Qcl (L) and
# its diode pair K1 and K2, with a dummy at each end
set x2 [expr {$x0 - $npitch}]
set row2 {D C C L L K1 K2 L L C C D}
set y2 -17.0
set yk {-12.6 -12.0}
set yvcas {-10.6 -10.0}
set ykb {-22.0 -21.4}

proc unit2 {index} {
    global x2 npitch
    return [expr {$x2 + $npitch * ($index + 0.5)}]
}

# base tied to the collector inside the cell, collector up to the given bus
proc diode_up {xc y top} {
    rect m1 [expr {$xc + 0.6}] [expr {$y - 1.26}] [expr {$xc + 0.925}] [expr {$y + 1.25}]
    rect m1 [expr {$xc + 0.1}] [expr {$y + 1.01}] [expr {$xc + 0.925}] [lindex $top 1]
    rect via1 [expr {$xc + 0.2}] [lindex $top 0] [expr {$xc + 0.8}] [lindex $top 1]
}

for {set index 0} {$index < 12} {incr index} {
    set xc [unit2 $index]
    place npn13G2_nx1 $xc $y2
    rect psc [expr {$xc - 2.99}] [expr {$y2 - 2.9}] [expr {$xc - 2.81}] [expr {$y2 + 3.35}]
    rect psc [expr {$xc + 2.81}] [expr {$y2 - 2.9}] [expr {$xc + 2.99}] [expr {$y2 + 3.35}]
    switch [lindex $row2 $index] {
        D {
            rect m1 [expr {$xc - 0.975}] [expr {$y2 - 1.26}] [expr {$xc + 0.975}] [expr {$y2 + 1.25}]
            rect m1 [expr {$xc - 2.7}] [expr {$y2 - 0.3}] [expr {$xc + 2.7}] [expr {$y2 + 0.3}]
        }
        C - K1 {
            diode_up $xc $y2 $yvcas
            rect via2 [expr {$xc + 0.2}] [lindex $yvcas 0] [expr {$xc + 0.8}] [lindex $yvcas 1]
            if {[lindex $row2 $index] eq "C"} {
                rect m2 [expr {$xc - 0.925}] $y2 [expr {$xc - 0.5}] [lindex $ys 1]
            } else {
                rect m2 [expr {$xc - 0.925}] $y2 [expr {$xc - 0.5}] [lindex $yk 1]
            }
        }
        K2 {
            diode_up $xc $y2 $yk
            rect m2 [expr {$xc - 0.4}] [lindex $ykb 0] [expr {$xc + 0.4}] $y2
        }
        L {
            rect m1 [expr {$xc - 0.4}] [expr {$y2 + 1.01}] [expr {$xc + 0.4}] [lindex $yk 1]
            rect via1 [expr {$xc - 0.4}] [lindex $yk 0] [expr {$xc + 0.4}] [lindex $yk 1]
            rect m2 [expr {$xc - 0.4}] [lindex $yk 0] [expr {$xc + 0.4}] [lindex $ys 1]
            rect m1 [expr {$xc - 0.3}] [lindex $ykb 0] [expr {$xc + 0.3}] [expr {$y2 - 1.02}]
            rect via1 [expr {$xc - 0.3}] [lindex $ykb 0] [expr {$xc + 0.3}] [lindex $ykb 1]
            rect m1 [expr {$xc - 2.7}] [expr {$y2 - 0.3}] [expr {$xc - 0.35}] [expr {$y2 + 0.3}]
        }
    }
}

# ring ties of the second row, up to the gnd bus
rect m1 0 $ygnd [expr {$x2 + $npitch * 12 + 0.7}] [expr {$ygnd + 1.0}]
for {set index 0} {$index <= 12} {incr index} {
    set xb [expr {$x2 + $npitch * $index}]
    rect m1 [expr {$xb - 0.7}] [expr {$y2 - 3.13}] [expr {$xb + 0.7}] [expr {$ygnd + 1.0}]
}

# k between K1 and K2, s, vcas and kb buses of the second row
set k1 [unit2 [lsearch $row2 K1]]
set k2 [unit2 [lsearch $row2 K2]]
rect m2 [expr {$k1 - 0.925}] [lindex $yk 0] [expr {$k2 + 0.8}] [lindex $yk 1]
set row2_left [expr {[unit2 1] - 0.925}]
set row2_right [expr {[unit2 10] + 0.925}]
rect m2 $row2_left [lindex $ys 0] $row2_right [lindex $ys 1]
rect m3 $row2_left [lindex $yvcas 0] $row2_right [lindex $yvcas 1]

# Rk along the bottom, kb at its right end and gnd at its left
set rk_x [expr {$x2 - 4.0}]
set rk_y [expr {[lindex $ykb 0] - 2.0}]
box 0 0 0 0
getcell rppd_w0p5_l90 90 child 0 0 parent ${rk_x}um ${rk_y}um
set rk_right [expr {$rk_x + 90.43}]
rect m2 [expr {[unit2 3] - 0.3}] [lindex $ykb 0] [expr {$rk_right + 0.2}] [lindex $ykb 1]
rect m1 [expr {$rk_x + 90.13}] [expr {$rk_y - 0.48}] [expr {$rk_right + 0.2}] [lindex $ykb 1]
rect via1 [expr {$rk_x + 90.1}] [lindex $ykb 0] [expr {$rk_right + 0.2}] [lindex $ykb 1]
rect m1 [expr {$rk_x - 1.2}] [expr {$rk_y - 0.48}] [expr {$rk_x - 0.13}] [expr {$rk_y - 0.02}]
rect m1 [expr {$rk_x - 1.2}] [expr {$rk_y - 0.48}] [expr {$rk_x - 0.2}] [expr {$ygnd + 1.0}]

# vcas from the pull-up bus down to the HBT collectors and the second row
rect m4 [expr {$middle - 0.5}] [lindex $yvcas 0] [expr {$middle + 0.5}] $ydrain
rect via3 [expr {$middle - 0.5}] [lindex $yvcas 0] [expr {$middle + 0.5}] [lindex $yvcas 1]
rect via1 [expr {$middle - 0.5}] [expr {$yc + 0.1}] [expr {$middle + 0.5}] [expr {$yc + 0.9}]
rect via2 [expr {$middle - 0.5}] [expr {$yc + 0.1}] [expr {$middle + 0.5}] [expr {$yc + 0.9}]
rect via3 [expr {$middle - 0.5}] [expr {$yc + 0.1}] [expr {$middle + 0.5}] [expr {$yc + 0.9}]

# Rset, y at the top and ig at the bottom
set xr [expr {$x0 + $npitch * 10 + 3.0}]
set yr [expr {$yig + 0.6}]
place rppd_w1_l11p3 $xr $yr
rect via1 [expr {$xr + 0.2}] [expr {$yr - 0.4}] [expr {$xr + 0.8}] [expr {$yr - 0.05}]
rect via1 [expr {$xr + 0.2}] [expr {$yr + 11.35}] [expr {$xr + 0.8}] [expr {$yr + 11.7}]
rect m2 [expr {$last}] $yy [expr {$xr + 1.0}] [expr {$yy + 0.6}]

# Ports at the cell edge, and the inner net y
tag vcc m3 0.5 $ysource
tag ip m3 0.5 [expr {$yp + 2.72}]
tag vcas m4 [expr {$width - 0.5}] $ydrain
tag ig m2 [expr {$width - 0.5}] [expr {$yig + 0.3}]
tag gnd m1 0.5 [expr {$ygnd + 0.5}]
tag y m2 [expr {$first}] [expr {$yy + 0.3}]
tag s m2 [expr {$row2_left + 0.3}] [expr {[lindex $ys 0] + 0.3}]
tag k m2 [expr {($k1 + $k2) / 2}] [expr {[lindex $yk 0] + 0.3}]
tag kb m2 [expr {$rk_right - 0.3}] [expr {[lindex $ykb 0] + 0.3}]

gds write rolna_vcb.gds
quit -noprompt
