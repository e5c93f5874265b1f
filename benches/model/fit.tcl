# Fitting arithmetic of the Rolna model parameters

source [file join [file dirname [file normalize [info script]]] .. post measure.tcl]

namespace eval fit {}

# Linear algebra

# Solves a x = b by Gaussian elimination with partial pivoting.
proc fit::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        error "matrix has [llength $matrix] rows for $size unknowns"
    }
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $size} {
            error "matrix row $i has [llength $row] entries, expected $size"
        }
        lappend rows [concat $row [list [lindex $vector $i]]]
    }
    set scale 0.0
    foreach row $rows {
        foreach value [lrange $row 0 end-1] {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0} {
        error "matrix is zero"
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-12 * $scale} {
            error "matrix is singular (column $column)"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set head [lindex $rows $column]
        set divisor [lindex $head $column]
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set row [lindex $rows $i]
            set factor [expr {[lindex $row $column] / $divisor}]
            set new {}
            foreach a $row b $head {
                lappend new [expr {$a - $factor * $b}]
            }
            lset rows $i $new
        }
    }

    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        set sum [lindex $row end]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $row $i]}]
    }
    return $result
}

# Least-squares coefficients c of y = sum c_k basis_k. Each row of basis holds
# the basis functions at one point. Columns are scaled to unit size first,
# because the bases here differ by many decades.
proc fit::least_squares {basis ys} {
    set count [llength $ys]
    if {[llength $basis] != $count} {
        error "[llength $basis] basis rows for $count values"
    }
    set width [llength [lindex $basis 0]]
    if {$count < $width} {
        error "$count points for $width coefficients"
    }
    set scales [lrepeat $width 0.0]
    foreach row $basis {
        if {[llength $row] != $width} {
            error "basis rows differ in length"
        }
        for {set k 0} {$k < $width} {incr k} {
            lset scales $k [expr {max([lindex $scales $k], abs([lindex $row $k]))}]
        }
    }
    for {set k 0} {$k < $width} {incr k} {
        if {[lindex $scales $k] == 0} {
            error "basis function $k is zero at every point"
        }
    }

    set normal {}
    set right {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $basis {
                set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i]
                        * [lindex $row $j] / [lindex $scales $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $basis y $ys {
            set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] * $y}]
        }
        lappend right $sum
    }
    set scaled [solve $normal $right]
    lmap value $scaled scale $scales {expr {$value / $scale}}
}

# Points must be at least least lists of width numbers each.
proc fit::require {points width least what} {
    if {[llength $points] < $least} {
        error "$what: [llength $points] points, need at least $least"
    }
    foreach point $points {
        if {[llength $point] != $width} {
            error "$what: point '$point' has [llength $point] values, expected $width"
        }
        foreach value $point {
            measure::number $value $what
        }
    }
}

# Gummel slope

# Points are {vbe ic gm}, with gm the small-signal transconductance at a
# frequency far above the thermal corner. With emitter resistance re,
# 1 / gm = n vt / ic + re, which is a straight line in 1 / ic. The saturation
# current follows from the middle point.
proc fit::gummel {points vt} {
    require $points 3 3 "Gummel points"
    set basis {}
    set ys {}
    foreach point $points {
        lassign $point vbe ic gm
        if {$ic <= 0 || $gm <= 0} {
            error "Gummel points: ic and gm must be positive (ic $ic, gm $gm)"
        }
        lappend basis [list [expr {1.0 / $ic}] 1.0]
        lappend ys [expr {1.0 / $gm}]
    }
    lassign [least_squares $basis $ys] slope re
    set n [expr {$slope / $vt}]
    if {$n <= 0} {
        error "Gummel slope is not positive (n = $n)"
    }
    set sorted [lsort -real -index 0 $points]
    lassign [lindex $sorted [expr {[llength $sorted] / 2}]] vbe ic
    set is [expr {$ic * exp(-($vbe - $ic * $re) / ($n * $vt))}]
    dict create n $n re $re is $is
}

# Base-emitter capacitance

# Points are {dvbe gm cbe}. The junction part is cje (1 + kje dvbe) and the
# diffusion part tf gm, so the fit is linear in cje, cje kje and tf.
proc fit::base_emitter {points} {
    require $points 3 3 "base-emitter points"
    set basis {}
    set ys {}
    foreach point $points {
        lassign $point dv gm cbe
        lappend basis [list 1.0 $dv $gm]
        lappend ys $cbe
    }
    lassign [least_squares $basis $ys] cje slope tf
    # The diffusion charge does not fall with current. Where the free fit
    # gives a negative tf, the best fit with tf >= 0 has tf = 0, so the
    # junction terms are fitted again without it.
    if {$tf < 0} {
        set tf 0.0
        lassign [least_squares [lmap row $basis {lrange $row 0 1}] $ys] cje slope
    }
    if {$cje <= 0} {
        error "base-emitter junction capacitance is not positive ($cje)"
    }
    dict create cje $cje kje [expr {$slope / $cje}] tf $tf
}

# Collector-base capacitance

proc fit::junction_basis {v phi m} {
    list 1.0 [expr {pow(1.0 + $v / $phi, -$m)}]
}

# Residual and coefficients of cbc = fixed + junction / (1 + v / phi)^m at
# one phi and m, or {} where a coefficient comes out negative.
proc fit::junction_trial {points phi m} {
    set basis {}
    set ys {}
    foreach point $points {
        lassign $point v c
        lappend basis [junction_basis $v $phi $m]
        lappend ys $c
    }
    if {[catch {least_squares $basis $ys} coefficients]} {
        return {}
    }
    lassign $coefficients fixed junction
    if {$fixed < 0 || $junction <= 0} {
        return {}
    }
    set residual 0.0
    foreach row $basis y $ys {
        set model [expr {$fixed + $junction * [lindex $row 1]}]
        set residual [expr {$residual + ($model - $y) ** 2}]
    }
    list $residual $fixed $junction
}

# Points are {vcb cbc} at reverse bias. phi and m are found on a grid, then
# on a finer grid round the best point; fixed and junction are linear.
proc fit::collector_base {points} {
    require $points 2 5 "collector-base points"
    foreach point $points {
        lassign $point v c
        if {$v < 0 || $c <= 0} {
            error "collector-base points: need vcb >= 0 and cbc > 0 ($v, $c)"
        }
    }
    set best {}
    set grids [list {0.2 1.5 0.01 0.01 0.7 0.01}]
    foreach pass {coarse fine} {
        foreach grid $grids {
            lassign $grid phi_low phi_high phi_step m_low m_high m_step
            for {set i 0} {$phi_low + $i * $phi_step <= $phi_high + 1e-12} {incr i} {
                set phi [expr {$phi_low + $i * $phi_step}]
                if {$phi <= 0} {
                    continue
                }
                for {set j 0} {$m_low + $j * $m_step <= $m_high + 1e-12} {incr j} {
                    set m [expr {$m_low + $j * $m_step}]
                    if {$m <= 0} {
                        continue
                    }
                    set trial [junction_trial $points $phi $m]
                    if {$trial ne "" && ($best eq "" || [lindex $trial 0] < [lindex $best 0])} {
                        set best [concat $trial [list $phi $m]]
                    }
                }
            }
        }
        if {$best eq ""} {
            error "collector-base capacitance fits no depletion curve"
        }
        lassign $best - - - phi m
        set grids [list [list [expr {$phi - 0.01}] [expr {$phi + 0.01}] 0.0005 \
                [expr {$m - 0.01}] [expr {$m + 0.01}] 0.0005]]
    }
    lassign $best residual fixed junction phi m
    set total 0.0
    foreach point $points {
        set total [expr {$total + [lindex $point 1] ** 2}]
    }
    dict create fixed $fixed junction $junction phi $phi m $m \
            rms_error [expr {sqrt($residual / $total)}]
}

# Avalanche multiplication

# Points are {vcb m1} with m1 = M - 1. The form is that of the collector-base
# depletion, M - 1 = a (v + phi) exp(-b (v + phi)^(m - 1)), so with phi and m
# from the capacitance, log(m1 / (v + phi)) is linear in (v + phi)^(m - 1).
# Points under floor are left out, because the base-current difference that
# gives M - 1 is then lost in the rounding of the simulation.
proc fit::avalanche {points phi m floor} {
    require $points 2 2 "avalanche points"
    set basis {}
    set ys {}
    foreach point $points {
        lassign $point v m1
        if {$m1 < $floor} {
            continue
        }
        set u [expr {$v + $phi}]
        if {$u <= 0} {
            error "avalanche points: vcb $v is below -phi"
        }
        lappend basis [list 1.0 [expr {-pow($u, $m - 1)}]]
        lappend ys [expr {log($m1 / $u)}]
    }
    if {[llength $ys] < 4} {
        error "avalanche points: only [llength $ys] points above M - 1 = $floor, need 4"
    }
    lassign [least_squares $basis $ys] log_a b
    if {$b <= 0} {
        error "avalanche fit gives M - 1 falling with vcb (b = $b)"
    }
    dict create a [expr {exp($log_a)}] b $b points [llength $ys]
}

proc fit::multiplication {v a b phi m} {
    set u [expr {$v + $phi}]
    expr {$a * $u * exp(-$b * pow($u, $m - 1))}
}

# Passive network

# Element values from the admittance matrix of a passive network. matrix is a
# dict from "j k" (port names) to {real imag} of the current into port j per
# volt on port k, at angular frequency omega. Returns a dict from "j k" and
# "j gnd" to {g c}.
proc fit::network_elements {ports matrix omega} {
    if {$omega <= 0} {
        error "network: angular frequency must be positive"
    }
    foreach j $ports {
        foreach k $ports {
            if {![dict exists $matrix "$j $k"]} {
                error "network: no admittance from $k to $j"
            }
        }
    }
    set elements [dict create]
    foreach j $ports {
        set sum_real 0.0
        set sum_imag 0.0
        foreach k $ports {
            if {![dict exists $matrix "$j $k"]} {
                error "network: no admittance from $k to $j"
            }
            lassign [dict get $matrix "$j $k"] real imag
            set sum_real [expr {$sum_real + $real}]
            set sum_imag [expr {$sum_imag + $imag}]
            if {$j ne $k && [lsearch -exact $ports $k] > [lsearch -exact $ports $j]} {
                lassign [dict get $matrix "$k $j"] back_real back_imag
                set size [expr {max(abs($real) + abs($imag), 1e-15)}]
                if {abs($real - $back_real) + abs($imag - $back_imag) > 1e-3 * $size + 1e-12} {
                    error "network: admittance from $k to $j differs from $j to $k"
                }
                dict set elements "$j $k" [list [expr {-$real}] [expr {-$imag / $omega}]]
            }
        }
        dict set elements "$j gnd" [list $sum_real [expr {$sum_imag / $omega}]]
    }
    return $elements
}

# Generator

# Admittance of a shunt regulator against frequency, as g + j w c of its own
# devices at the tone plus a loop branch r in series with l. r comes from the
# conductance at the difference frequency, and l puts the branch's corner
# where the conductance has fallen halfway to its value at the tone.
proc fit::loop_branch {frequencies conductances capacitances difference tone} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $conductances] != $count || [llength $capacitances] != $count} {
        error "generator admittance: need at least 3 points with g and c at each"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $frequencies $i] <= [lindex $frequencies $i-1]} {
            error "generator admittance: frequencies are not rising"
        }
    }
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    if {$difference < $low || $tone > $high || $difference >= $tone} {
        error "generator admittance: the sweep from $low to $high Hz must hold $difference and $tone Hz"
    }
    set g_low [log_interpolate $frequencies $conductances $difference]
    set g_tone [log_interpolate $frequencies $conductances $tone]
    set c_tone [log_interpolate $frequencies $capacitances $tone]
    if {$g_low <= $g_tone} {
        error "generator admittance: no loop conductance (g $g_low S at $difference Hz, $g_tone S at $tone Hz)"
    }
    set r [expr {1.0 / ($g_low - $g_tone)}]
    set half [expr {($g_low + $g_tone) / 2}]
    set corner {}
    for {set i 1} {$i < $count} {incr i} {
        set f0 [lindex $frequencies $i-1]
        set f1 [lindex $frequencies $i]
        if {$f1 <= $difference} {
            continue
        }
        set g0 [lindex $conductances $i-1]
        set g1 [lindex $conductances $i]
        if {$g0 >= $half && $g1 < $half} {
            set share [expr {($g0 - $half) / ($g0 - $g1)}]
            set corner [expr {$f0 * pow($f1 / $f0, $share)}]
            break
        }
    }
    if {$corner eq ""} {
        error "generator admittance: the conductance never falls halfway"
    }
    dict create g $g_tone c [expr {max($c_tone, 0.0)}] r $r \
            l [expr {$r / (2 * acos(-1) * $corner)}] corner $corner
}

proc fit::log_interpolate {xs ys x} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs $i-1]
        set x1 [lindex $xs $i]
        if {$x >= $x0 && $x <= $x1} {
            set share [expr {log($x / $x0) / log($x1 / $x0)}]
            return [expr {[lindex $ys $i-1] + $share * ([lindex $ys $i] - [lindex $ys $i-1])}]
        }
    }
    error "$x lies outside $x0 to $x1"
}

# Self-heating

# Least-squares fit of i = settled - slow exp(-dt / tau) at one tau, as
# {residual settled slow}
proc fit::relaxation_trial {points tau} {
    set basis {}
    set ys {}
    foreach point $points {
        lassign $point dt i
        lappend basis [list 1.0 [expr {-exp(-$dt / $tau)}]]
        lappend ys $i
    }
    lassign [least_squares $basis $ys] settled slow
    set residual 0.0
    foreach row $basis y $ys {
        set residual [expr {$residual + ($settled + $slow * [lindex $row 1] - $y) ** 2}]
    }
    list $residual $settled $slow
}

# Rise of the collector current after a step of the collector voltage with
# the base voltage held. Points are {dt rise}, dt after the step, and ic and
# vce are the operating point before it. The current jumps at the step and
# then relaxes as the junction warms, so the slow part is the self-heating.
# Returns the shift of ln(Ic) per watt dissipated (gain), the thermal time
# constant without the electrothermal feedback (time), and the jump and the
# slow part as conductances.
proc fit::thermal_step {points ic vce step} {
    require $points 2 6 "thermal step points"
    foreach value [list $ic $vce $step] {
        measure::number $value "thermal step operating point"
    }
    if {$ic <= 0 || $step == 0} {
        error "thermal step: need ic > 0 and a step that is not zero (ic $ic, step $step)"
    }
    set points [lsort -real -index 0 $points]
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$first <= 0} {
        error "thermal step: sample at $first s is not after the step"
    }

    # tau on a log grid, then twice on a finer one round the best point
    set low [expr {$first / 2.0}]
    set high [expr {$last / 3.0}]
    set steps 200
    set best {}
    foreach pass {coarse fine finer} {
        set ratio [expr {pow($high / $low, 1.0 / $steps)}]
        for {set k 0} {$k <= $steps} {incr k} {
            set tau [expr {$low * pow($ratio, $k)}]
            set trial [relaxation_trial $points $tau]
            if {$best eq "" || [lindex $trial 0] < [lindex $best 0]} {
                set best [concat $trial [list $tau $k]]
            }
        }
        lassign $best - - - tau k
        if {$pass eq "coarse" && ($k == 0 || $k == $steps)} {
            error [format "thermal step: the time constant lies outside %.3g to %.3g s,\
                    which the samples can tell" $low $high]
        }
        set low [expr {$tau / $ratio}]
        set high [expr {$tau * $ratio}]
        set steps 40
    }
    lassign $best residual settled slow tau
    if {$slow <= 0} {
        error "thermal step: the collector current does not rise as the junction warms\
                (slow part $slow A)"
    }

    # The heat raises the current, which dissipates more, so the loop
    # lengthens the time constant by 1 / (1 - gain ic vce).
    set power [expr {($ic + $settled) * ($vce + $step) - $ic * $vce}]
    set gain [expr {$slow / ($ic * $power)}]
    set loop [expr {$gain * $ic * ($vce + $step)}]
    if {$loop >= 1} {
        error "thermal step: electrothermal loop gain $loop, the device runs away"
    }
    dict create gain $gain time [expr {$tau * (1 - $loop)}] \
            fast [expr {($settled - $slow) / $step}] slow [expr {$slow / $step}]
}

# Operating point

# Refuses an operating point of Q1 outside the windows or away from the op
# bench's deck. own and reference are dicts with ic1 (A) and vcb (V); windows
# maps each to {low high}; tolerance holds ic1 as a share of the reference and
# vcb in volts. Every miss is listed in the error.
proc fit::check_operating_point {own reference windows tolerance} {
    set misses {}
    foreach {name unit scale} {ic1 mA 1e3 vcb V 1} {
        foreach source {own reference} {
            if {![dict exists [set $source] $name]} {
                error "operating point: no $name in the $source figures"
            }
            measure::number [dict get [set $source] $name] "operating point $name"
        }
        set value [dict get $own $name]
        set other [dict get $reference $name]
        lassign [dict get $windows $name] low high
        foreach {figure label} [list $value "" $other " in the op bench's deck"] {
            if {$figure < $low || $figure > $high} {
                lappend misses [format "%s %.4g %s%s outside %.4g to %.4g %s" $name \
                        [expr {$scale * $figure}] $unit $label [expr {$scale * $low}] \
                        [expr {$scale * $high}] $unit]
            }
        }
        set allowed [dict get $tolerance $name]
        if {$name eq "ic1"} {
            set allowed [expr {$allowed * abs($other)}]
        }
        if {abs($value - $other) > $allowed} {
            lappend misses [format "%s %.4g %s against %.4g %s in the op bench's deck" $name \
                    [expr {$scale * $value}] $unit [expr {$scale * $other}] $unit]
        }
    }
    if {[llength $misses]} {
        error "operating point: [join $misses {, }]"
    }
}

# Refuses node voltages of one deck that sit more than tolerance volts from
# another deck's. own and reference are dicts from node name to volts, and
# every node of reference must be in own.
proc fit::check_nodes {what own reference tolerance} {
    set misses {}
    dict for {node other} $reference {
        if {![dict exists $own $node]} {
            error "$what: no voltage of $node"
        }
        set value [measure::number [dict get $own $node] "$what $node"]
        measure::number $other "$what $node"
        if {abs($value - $other) > $tolerance} {
            lappend misses [format "%s at %.4f V against %.4f V" $node $value $other]
        }
    }
    if {[llength $misses]} {
        error "$what: [join $misses {, }] in the whole LNA"
    }
}

# Model less transistor IIP3 on each IM3 side
proc fit::iip3_sides {model transistors} {
    set deltas [dict create]
    foreach {side key} {lower iip3_low_dbm upper iip3_high_dbm} {
        foreach source {model transistors} {
            if {![dict exists [set $source] $key]} {
                error "no $key in the $source figures"
            }
        }
        dict set deltas $side [expr {[measure::number [dict get $model $key] "model $key"]
                - [measure::number [dict get $transistors $key] "transistor $key"]}]
    }
    return $deltas
}
