# Tests of the model bench's fitting arithmetic and netlist reading

set suite model
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root benches model fit.tcl]
source [file join $root benches model netlist.tcl]

set vt 0.025852

proc relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}]%"
}

# Gummel slope

# Ideal exponential with emitter resistance: vbe = n vt ln(ic / is) + ic re
proc exponential_points {is n re currents} {
    global vt
    lmap ic $currents {
        list [expr {$n * $vt * log($ic / $is) + $ic * $re}] $ic \
                [expr {1.0 / ($n * $vt / $ic + $re)}]
    }
}

test gummel-ideal {slope and saturation current of an ideal exponential} -body {
    set fitted [fit::gummel [exponential_points 2e-16 1.0 0.0 {1e-3 2e-3 3.4e-3 5e-3 8e-3}] $vt]
    list [relative [dict get $fitted n] 1.0 1e-9] [relative [dict get $fitted is] 2e-16 1e-6] \
            [expr {abs([dict get $fitted re]) < 1e-9}]
} -result {ok ok 1}

test gummel-resistance {emitter resistance apart from the slope} -body {
    set fitted [fit::gummel [exponential_points 1.7e-15 1.024 0.3 {2e-3 3e-3 3.4e-3 4e-3 5e-3}] $vt]
    list [relative [dict get $fitted n] 1.024 1e-6] [relative [dict get $fitted re] 0.3 1e-6] \
            [relative [dict get $fitted is] 1.7e-15 1e-5]
} -result {ok ok ok}

test gummel-order {points in any order give the same fit} -body {
    set points [exponential_points 1e-16 1.1 0.5 {1e-3 2e-3 4e-3}]
    set forward [fit::gummel $points $vt]
    set backward [fit::gummel [lreverse $points] $vt]
    list [relative [dict get $backward n] [dict get $forward n] 1e-9] \
            [relative [dict get $backward is] [dict get $forward is] 1e-9]
} -result {ok ok}

test gummel-garbled {a non-numeric point fails} -body {
    fit::gummel {{0.75 3e-3 0.11} {0.76 nan 0.12} {0.77 4e-3 0.15}} $vt
} -returnCodes error -match glob -result {*not a number*}

test gummel-short {two points are too few} -body {
    fit::gummel [exponential_points 1e-16 1.0 0 {1e-3 2e-3}] $vt
} -returnCodes error -match glob -result {*need at least 3*}

test gummel-sign {negative transconductance fails} -body {
    fit::gummel {{0.75 3e-3 -0.11} {0.76 3.5e-3 -0.12} {0.77 4e-3 -0.15}} $vt
} -returnCodes error -match glob -result {*must be positive*}

# Base-emitter charge

test base-emitter-known {junction, its slope and the transit time} -body {
    set points {}
    foreach dv {-0.02 -0.01 0 0.01 0.02} {
        set gm [expr {0.13 * exp($dv / $vt)}]
        lappend points [list $dv $gm [expr {350e-15 * (1 + 0.6 * $dv) + 0.2e-12 * $gm}]]
    }
    set fitted [fit::base_emitter $points]
    list [relative [dict get $fitted cje] 350e-15 1e-6] [relative [dict get $fitted kje] 0.6 1e-4] \
            [relative [dict get $fitted tf] 0.2e-12 1e-5]
} -result {ok ok ok}

test base-emitter-double {a doubled transit time is seen} -body {
    set points {}
    foreach dv {-0.02 0 0.02} {
        set gm [expr {0.13 * exp($dv / $vt)}]
        lappend points [list $dv $gm [expr {350e-15 + 0.4e-12 * $gm}]]
    }
    relative [dict get [fit::base_emitter $points] tf] 0.4e-12 1e-5
} -result ok

# Three points that a negative transit time fits exactly. With tf held at
# zero the junction terms are the straight line through the points by least
# squares, whose slope and mean are written out here.
test base-emitter-negative {a negative transit time is held at zero} -body {
    set points {}
    set dvs {-0.02 0 0.02}
    set ys {}
    foreach dv $dvs {
        set gm [expr {0.13 * exp($dv / $vt)}]
        set cbe [expr {350e-15 * (1 + 0.6 * $dv) - 0.05e-12 * $gm}]
        lappend points [list $dv $gm $cbe]
        lappend ys $cbe
    }
    lassign $ys y1 y2 y3
    set slope [expr {($y3 - $y1) / 0.04}]
    set cje [expr {($y1 + $y2 + $y3) / 3}]
    set fitted [fit::base_emitter $points]
    list [dict get $fitted tf] [relative [dict get $fitted cje] $cje 1e-9] \
            [relative [dict get $fitted kje] [expr {$slope / $cje}] 1e-9]
} -result {0.0 ok ok}

# Collector-base depletion

proc depletion_points {fixed junction phi m} {
    lmap v {0 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.5} {
        list $v [expr {$fixed + $junction * pow(1 + $v / $phi, -$m)}]
    }
}

test collector-base-known {depletion curve of known coefficients} -body {
    set fitted [fit::collector_base [depletion_points 80e-15 150e-15 0.558 0.12]]
    list [relative [dict get $fitted phi] 0.558 0.01] [relative [dict get $fitted m] 0.12 0.02] \
            [relative [dict get $fitted fixed] 80e-15 0.02] [relative [dict get $fitted junction] 150e-15 0.02] \
            [expr {[dict get $fitted rms_error] < 1e-4}]
} -result {ok ok ok ok 1}

test collector-base-steep {a steeper junction with no fixed part} -body {
    set fitted [fit::collector_base [depletion_points 0 100e-15 0.8 0.4]]
    list [relative [dict get $fitted m] 0.4 0.02] [relative [dict get $fitted phi] 0.8 0.02]
} -result {ok ok}

test collector-base-rising {capacitance rising with reverse bias fits no depletion curve} -body {
    fit::collector_base [lmap v {0 0.2 0.4 0.6 0.8 1.0} {list $v [expr {100e-15 * (1 + $v)}]}]
} -returnCodes error -match glob -result {*fits no depletion curve*}

test collector-base-missing {too few points fail} -body {
    fit::collector_base {{0 1e-13} {0.5 0.9e-13}}
} -returnCodes error -match glob -result {*need at least 5*}

# Avalanche

proc multiplication_points {a b phi m} {
    lmap v {0 0.2 0.4 0.6 0.8 1.0 1.2 1.5} {
        list $v [fit::multiplication $v $a $b $phi $m]
    }
}

test avalanche-known {M - 1 of known coefficients} -body {
    set fitted [fit::avalanche [multiplication_points 2.4 10.81 0.558 0.12] 0.558 0.12 1e-6]
    list [relative [dict get $fitted a] 2.4 1e-6] [relative [dict get $fitted b] 10.81 1e-6] \
            [dict get $fitted points]
} -result {ok ok 7}

test avalanche-value {the kit's card gives about 1e-5 at 0.3 V} -body {
    relative [fit::multiplication 0.3 2.4 10.81 0.558 0.12] 8.8e-6 0.02
} -result ok

test avalanche-floor {points under the floor are left out, and too few fail} -body {
    fit::avalanche [multiplication_points 2.4 10.81 0.558 0.12] 0.558 0.12 1e-3
} -returnCodes error -match glob -result {*need 4*}

test avalanche-falling {M - 1 falling with VCB fails} -body {
    fit::avalanche [lmap v {0.6 0.8 1.0 1.2 1.5} {list $v [expr {1e-3 / (1 + $v)}]}] 0.558 0.12 1e-6
} -returnCodes error -match glob -result {*falling*}

# Passive network

# A 1 pF capacitor from a to b, 0.2 pF from b to gnd and 1 kohm from a to gnd
proc network_matrix {omega} {
    set yab [list 0.0 [expr {$omega * 1e-12}]]
    set ybg [list 0.0 [expr {$omega * 0.2e-12}]]
    set yag [list 1e-3 0.0]
    dict create \
            "a a" [list [expr {[lindex $yab 0] + [lindex $yag 0]}] [expr {[lindex $yab 1] + [lindex $yag 1]}]] \
            "a b" [list [expr {-[lindex $yab 0]}] [expr {-[lindex $yab 1]}]] \
            "b a" [list [expr {-[lindex $yab 0]}] [expr {-[lindex $yab 1]}]] \
            "b b" [list [expr {[lindex $yab 0] + [lindex $ybg 0]}] [expr {[lindex $yab 1] + [lindex $ybg 1]}]]
}

test network-known {elements of a known network} -body {
    set omega [expr {2 * acos(-1) * 1e8}]
    set elements [fit::network_elements {a b} [network_matrix $omega] $omega]
    list [relative [lindex [dict get $elements "a b"] 1] 1e-12 1e-9] \
            [relative [lindex [dict get $elements "b gnd"] 1] 0.2e-12 1e-9] \
            [relative [lindex [dict get $elements "a gnd"] 0] 1e-3 1e-9] \
            [expr {abs([lindex [dict get $elements "a gnd"] 1]) < 1e-20}]
} -result {ok ok ok 1}

test network-missing {a missing admittance fails} -body {
    set omega 1e9
    set matrix [network_matrix $omega]
    dict unset matrix "b a"
    fit::network_elements {a b} $matrix $omega
} -returnCodes error -match glob -result {*no admittance from a to b*}

test network-asymmetric {an asymmetric matrix fails} -body {
    set omega 1e9
    set matrix [network_matrix $omega]
    dict set matrix "b a" {0.0 -2e-3}
    fit::network_elements {a b} $matrix $omega
} -returnCodes error -match glob -result {*differs*}

# Netlist reading

set top_text {
.subckt rolna rfin rfout vcc gnd iref
xlg rfin gin rolna_coil l=1.8n q=10
xle e1 gnd rolna_coil l=0.9n q=10
xld vld c2 rolna_coil l=4.8n q=10
cwgin gin gnd 40f
.ends rolna
}

test netlist-coils {coils found by their nodes} -body {
    set coils [netlist::coils [netlist::logical_lines $top_text]]
    list [dict get $coils lg] [dict get $coils ld]
} -result {{l=1.8n q=10} {l=4.8n q=10}}

test netlist-coil-supply {Ld fed from vcc, as before vld, is refused} -body {
    netlist::coils [netlist::logical_lines [string map {"xld vld c2" "xld vcc c2"} $top_text]]
} -returnCodes error -match glob -result {*xld sits between vcc c2*}

test netlist-coil-missing {a coil out of its place fails} -body {
    netlist::coils [netlist::logical_lines [string map {"xle e1 gnd" "xle e1 x"} $top_text]]
} -returnCodes error -match glob -result {*model does not know*}

test netlist-wires {wire loads in farads} -body {
    relative [dict get [netlist::wire_loads [netlist::logical_lines $top_text]] gin] 40e-15 1e-9
} -result ok

test netlist-number {SPICE suffixes} -body {
    list [relative [netlist::number 1.5meg] 1.5e6 1e-12] [relative [netlist::number 40f] 40e-15 1e-12] \
            [relative [netlist::number 3] 3 1e-12] [relative [netlist::number 2m] 2e-3 1e-12]
} -result {ok ok ok ok}

test netlist-garbled-number {a garbled value fails} -body {
    netlist::number 4x0f
} -returnCodes error -match glob -result {*not a SPICE number*}

test netlist-devices {Q1 units by their nodes, continuation lines joined} -body {
    set cell [netlist::subckt [netlist::logical_lines {
.subckt rolna_amp gin e1 c2
X1 x b1 e1 gnd npn13g2 nx=8
X2 x b1
+ e1 gnd npn13g2 nx=8
X3 c2 vcas x gnd npn13g2 nx=8
X4 gin b1 cap_cmim l=29u w=29u
.ends
}] rolna_amp]
    list [llength [netlist::devices $cell npn13g2 {x b1 e1}]] \
            [llength [netlist::devices $cell npn13g2 {c2 vcas x}]]
} -result {2 1}

test netlist-no-cell {a missing subcircuit fails} -body {
    netlist::subckt [netlist::logical_lines $top_text] rolna_amp
} -returnCodes error -match glob -result {*no .subckt rolna_amp*}

set amp_text {
.subckt rolna_amp gin e1 c2 rfout vb1 vcas vld vcc gnd
X1 x b1 e1 gnd npn13g2 nx=8
X2 c2 vcas x gnd npn13g2 nx=8
X3 gin b1 cap_cmim l=29u w=29u
X4 vcc vld gnd rppd w=8u l=1u b=0
R1 vcas nd 25
.ends
}

test netlist-passive-call {supply and ground at node 0, the rest by name} -body {
    netlist::passive_call [netlist::subckt [netlist::logical_lines $amp_text] rolna_amp] \
            {b1 x nd} {gin b1 e1 x c2 rfout vcas nd vb1 vld}
} -result {xpassive gin e1 c2 rfout vb1 vcas vld 0 0 b1 x nd rolna_amp_passive}

test netlist-passive-floating {a port that the network does not drive fails} -body {
    netlist::passive_call [netlist::subckt [netlist::logical_lines $amp_text] rolna_amp] \
            {b1 x nd} {gin b1 e1 x c2 rfout vcas nd vb1}
} -returnCodes error -match glob -result {*port vld is not a port*}

test netlist-passive-amp {the HBTs leave, inner nodes become ports} -body {
    set text [netlist::passive_amp [netlist::subckt [netlist::logical_lines $amp_text] rolna_amp] {b1 x nd}]
    list [lindex [split $text \n] 0] [regexp -nocase {npn13g2} $text] [regexp {X4 vcc vld} $text]
} -result {{.subckt rolna_amp_passive gin e1 c2 rfout vb1 vcas vld vcc gnd b1 x nd} 0 1}

test netlist-twotone-model {the model deck of the two-tone bench reads no transistor node} -body {
    set text [netlist::twotone_model [measure::read_text [file join $root benches twotone.sp]] \
            /h /r /o /c]
    list [regexp {xdut} $text] [regexp -line {^nlna rfin rfout vce 0 rolna_card$} $text] \
            [regexp -line {^pre_osdi /o$} $text] [regexp -line {^\.save v\(rfout\) v\(vce\)$} $text] \
            [regexp {op_point} $text]
} -result {0 1 1 1 0}

test netlist-twotone-extra {a further transistor node in the two-tone bench fails} -body {
    set bench [measure::read_text [file join $root benches twotone.sp]]
    netlist::twotone_model [string map {".control\n" ".control\nprint v(xdut.e1)\n"} $bench] \
            /h /r /o /c
} -returnCodes error -match glob -result {*still reads the transistors*}

test netlist-bench-line {a bench line missing from the two-tone deck fails} -body {
    netlist::twotone_model "title\n.control\n.endc" /h /r /o /c
} -returnCodes error -match glob -result {*0 times, expected once*}

# Generator admittance

# g + j w c in parallel with r in series with l, on a log grid
proc generator_sweep {g c r l} {
    set pi [expr {acos(-1)}]
    set frequencies {}
    set conductances {}
    set capacitances {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e6 * 10 ** ($i / 40.0)}]
        set w [expr {2 * $pi * $f}]
        set denominator [expr {$r * $r + $w * $w * $l * $l}]
        lappend frequencies $f
        lappend conductances [expr {$g + $r / $denominator}]
        lappend capacitances [expr {$c - $l / $denominator}]
    }
    list $frequencies $conductances $capacitances
}

test generator-known {loop branch of known size} -body {
    lassign [generator_sweep 1e-3 0.1e-12 150.0 120e-9] f g c
    set fitted [fit::loop_branch $f $g $c 8e6 2.44e9]
    # at 8 MHz the branch is not quite its dc value, and the corner of a
    # series r-l sits where its conductance has halved
    list [relative [dict get $fitted r] 150.0 0.02] [relative [dict get $fitted l] 120e-9 0.05] \
            [relative [dict get $fitted g] [expr {1e-3 + 150.0 / (150.0 ** 2 + (2 * acos(-1) * 2.44e9 * 120e-9) ** 2)}] 0.01]
} -result {ok ok ok}

test generator-none {no loop conductance fails} -body {
    lassign [generator_sweep 1e-3 0.1e-12 1e12 1e-9] f g c
    fit::loop_branch $f $g $c 8e6 2.44e9
} -returnCodes error -match glob -result {*no loop conductance*}

test generator-range {a sweep that misses the tone fails} -body {
    lassign [generator_sweep 1e-3 0.1e-12 150.0 120e-9] f g c
    fit::loop_branch [lrange $f 0 80] [lrange $g 0 80] [lrange $c 0 80] 8e6 2.44e9
} -returnCodes error -match glob -result {*must hold*}

# Self-heating

# Rise of the collector current after a step of the collector voltage, from a
# single-pole thermal network closed through the dissipated power
proc step_points {gain tau ic vce step fast} {
    set jump [expr {$fast * $step}]
    set loop [expr {$gain * $ic * ($vce + $step)}]
    set shift [expr {$gain * (($ic + $jump) * ($vce + $step) - $ic * $vce) / (1 - $loop)}]
    set closed [expr {$tau / (1 - $loop)}]
    lmap dt {0.5e-9 1e-9 2e-9 3e-9 5e-9 8e-9 12e-9 20e-9 40e-9 80e-9} {
        list $dt [expr {$jump + $ic * $shift * (1 - exp(-$dt / $closed))}]
    }
}

test thermal-known {gain and time constant of a known network} -body {
    set fitted [fit::thermal_step [step_points 4.2 5.4e-9 3.37e-3 1.057 0.02 1.4e-5] 3.37e-3 1.057 0.02]
    list [relative [dict get $fitted gain] 4.2 1e-4] [relative [dict get $fitted time] 5.4e-9 1e-4] \
            [relative [dict get $fitted fast] 1.4e-5 1e-3]
} -result {ok ok ok}

test thermal-double {a doubled gain and a doubled time constant are seen} -body {
    set fitted [fit::thermal_step [step_points 8.4 10.8e-9 3.37e-3 1.057 0.02 1.4e-5] 3.37e-3 1.057 0.02]
    list [relative [dict get $fitted gain] 8.4 1e-4] [relative [dict get $fitted time] 10.8e-9 1e-4]
} -result {ok ok}

test thermal-order {points in any order give the same fit} -body {
    set points [step_points 4.2 5.4e-9 3.37e-3 1.057 0.02 1.4e-5]
    set forward [fit::thermal_step $points 3.37e-3 1.057 0.02]
    set backward [fit::thermal_step [lreverse $points] 3.37e-3 1.057 0.02]
    list [relative [dict get $backward gain] [dict get $forward gain] 1e-9] \
            [relative [dict get $backward time] [dict get $forward time] 1e-9]
} -result {ok ok}

test thermal-falling {a current that falls as the junction warms fails} -body {
    fit::thermal_step [step_points -4.2 5.4e-9 3.37e-3 1.057 0.02 1.4e-5] 3.37e-3 1.057 0.02
} -returnCodes error -match glob -result {*does not rise*}

test thermal-slow {a time constant beyond the samples fails} -body {
    fit::thermal_step [step_points 4.2 1e-6 3.37e-3 1.057 0.02 1.4e-5] 3.37e-3 1.057 0.02
} -returnCodes error -match glob -result {*outside*}

test thermal-garbled {a garbled sample fails} -body {
    set points [step_points 4.2 5.4e-9 3.37e-3 1.057 0.02 1.4e-5]
    lset points 3 1 nan
    fit::thermal_step $points 3.37e-3 1.057 0.02
} -returnCodes error -match glob -result {*not a number*}

test thermal-source {the collector steps by exactly the step after the start} -body {
    lindex [split [netlist::thermal_step_source 0.75 1.057 0.02 20e-9] \n] 1
} -result {vstep_c cs 0 dc 1.057000 pwl(0 1.057000 2e-08 1.057000 2.001e-08 1.077000)}

# Operating point

set windows {ic1 {3.06e-3 3.74e-3} vcb {0.15 0.45}}
set tolerance {ic1 0.01 vcb 0.005}

test operating-point-known {a point inside the windows and on the op bench's passes} -body {
    fit::check_operating_point {ic1 3.368e-3 vcb 0.3064} {ic1 3.372e-3 vcb 0.3064} $windows $tolerance
} -result {}

test operating-point-locked {the second bias state fails on both figures} -body {
    fit::check_operating_point {ic1 49.3e-3 vcb 0.90} {ic1 49.3e-3 vcb 0.90} $windows $tolerance
} -returnCodes error -match glob -result {*ic1 49.3 mA outside 3.06 to 3.74 mA*vcb 0.9 V outside 0.15 to 0.45 V*}

test operating-point-edges {a current just under the window fails, its edge passes} -body {
    list [catch {fit::check_operating_point {ic1 3.059e-3 vcb 0.3} {ic1 3.059e-3 vcb 0.3} \
            $windows $tolerance}] \
            [catch {fit::check_operating_point {ic1 3.06e-3 vcb 0.45} {ic1 3.06e-3 vcb 0.45} \
            $windows $tolerance}]
} -result {1 0}

test operating-point-apart {2% from the op bench's deck fails in either order} -body {
    set low {ic1 3.30e-3 vcb 0.30}
    set high {ic1 3.37e-3 vcb 0.30}
    list [catch {fit::check_operating_point $low $high $windows $tolerance} first] \
            [catch {fit::check_operating_point $high $low $windows $tolerance} second] \
            [string match "*against*" $first] [string match "*against*" $second]
} -result {1 1 1 1}

test operating-point-vcb-apart {VCB 10 mV from the op bench's deck fails} -body {
    fit::check_operating_point {ic1 3.37e-3 vcb 0.31} {ic1 3.37e-3 vcb 0.30} $windows $tolerance
} -returnCodes error -match glob -result {*vcb 0.31 V against 0.3 V*}

test operating-point-missing {a figure missing from the op bench's deck fails} -body {
    fit::check_operating_point {ic1 3.37e-3 vcb 0.30} {ic1 3.37e-3} $windows $tolerance
} -returnCodes error -match glob -result {*no vcb in the reference figures*}

test operating-point-garbled {a figure that is not a number fails} -body {
    fit::check_operating_point {ic1 nan vcb 0.30} {ic1 3.37e-3 vcb 0.30} $windows $tolerance
} -returnCodes error -match glob -result {*not a number*}

# IIP3 sides

test nodes-known {bias nodes within the tolerance pass} -body {
    fit::check_nodes bias {ig 0.7090 ip 1.8990} {ig 0.7089 ip 1.8995} 0.005
} -result {}

test nodes-apart {a node 10 mV off fails, in either order} -body {
    list [catch {fit::check_nodes bias {ig 0.719 ip 1.9} {ig 0.709 ip 1.9} 0.005} one] \
            [catch {fit::check_nodes bias {ig 0.709 ip 1.9} {ig 0.719 ip 1.9} 0.005} other] \
            [string match "*ig at 0.7190 V against 0.7090 V*" $one]
} -result {1 1 1}

test nodes-missing {a node missing from the deck fails} -body {
    fit::check_nodes bias {ig 0.709} {ig 0.709 ip 1.9} 0.005
} -returnCodes error -match glob -result {*no voltage of ip*}

test nodes-garbled {a voltage that is not a number fails} -body {
    fit::check_nodes bias {ig nan ip 1.9} {ig 0.709 ip 1.9} 0.005
} -returnCodes error -match glob -result {*not a number*}

test sides-known {each side is the model's less the transistors'} -body {
    set deltas [fit::iip3_sides {iip3_low_dbm 2.052 iip3_high_dbm 7.327} \
            {iip3_low_dbm 2.096 iip3_high_dbm 7.401}]
    list [format %.3f [dict get $deltas lower]] [format %.3f [dict get $deltas upper]]
} -result {-0.044 -0.074}

test sides-order {swapping model and transistors turns the sign} -body {
    set deltas [fit::iip3_sides {iip3_low_dbm 2.096 iip3_high_dbm 7.401} \
            {iip3_low_dbm 2.139 iip3_high_dbm 8.011}]
    list [format %.3f [dict get $deltas lower]] [format %.3f [dict get $deltas upper]]
} -result {-0.043 -0.610}

test sides-missing {a missing side fails} -body {
    fit::iip3_sides {iip3_low_dbm 2.1} {iip3_low_dbm 2.1 iip3_high_dbm 7.4}
} -returnCodes error -match glob -result {*no iip3_high_dbm in the model figures*}

test sides-garbled {a garbled side fails} -body {
    fit::iip3_sides {iip3_low_dbm 2.1 iip3_high_dbm 7.4} {iip3_low_dbm 2.1 iip3_high_dbm -}
} -returnCodes error -match glob -result {*not a number*}

# Simulation output

test output-figures {figures read from a log} -body {
    set values [netlist::printed_values "Note: x\nic_0 = 3.37e-03\ngm_0 = 1.2e-01\n"]
    list [netlist::figure $values ic_0] [netlist::figure $values gm_0]
} -result {0.00337 0.12}

test output-missing {a figure that the log lacks fails} -body {
    netlist::figure [netlist::printed_values "ic_0 = 3.37e-03\n"] gm_0
} -returnCodes error -match glob -result {*no figure gm_0*}

test output-garbled {a figure that ngspice printed as nan fails} -body {
    netlist::figure [netlist::printed_values "gm_0 = nan\n"] gm_0
} -returnCodes error -match glob -result {*not a number*}

test output-bench-environment {the bench fails without its environment} -body {
    set saved [array get env]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        unset -nocomplain env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $root benches model model.tcl] 2>@1} output]
    array set env $saved
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
