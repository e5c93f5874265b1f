#!/usr/bin/env tclsh
# Rolna model against the transistors: characterise, run both two-tone decks

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here .. post measure.tcl]
source [file join $here fit.tcl]
source [file join $here netlist.tcl]

set tones {f1 2.436e9 f2 2.444e9 pin -30 start 270e-9 window 250e-9 rload 50 drift 0.2}
set difference_frequency 8e6
set network_frequency 1e8
set device_frequency 1e9
set gummel_steps {-0.02 -0.01 0 0.01 0.02}
set vcb_points {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
set avalanche_floor 2e-5
set thermal_step 0.02
set thermal_start 20e-9
set thermal_samples {0.5e-9 1e-9 1.5e-9 2e-9 3e-9 4e-9 6e-9 8e-9 12e-9 16e-9 24e-9 32e-9 48e-9 64e-9 96e-9}
set network_ports {gin b1 e1 x c2 rfout vcas nd vb1 vld}
# elements of the model's network, the rest must stay under these sizes
set network_capacitors {
    {gin gnd} {b1 gnd} {e1 gnd} {x gnd} {c2 gnd} {rfout gnd} {vcas gnd} {nd gnd} {vb1 gnd}
    {vld gnd} {gin b1} {b1 e1} {c2 rfout} {vcas nd} {b1 x} {e1 x} {x c2} {gin e1} {x vcas}
    {e1 vcas} {c2 vcas} {c2 nd} {c2 vld}
    {vcas vld}
}
# The Ld feed resistor runs to vcc, which the network deck grounds, so it
# appears from vld to gnd.
set network_resistors {{b1 vb1} {nd gnd} {vld gnd}}
set stray_capacitance 1e-15
set stray_conductance 1e-5
# windows of the op bench's ic1 and vcb rows, and how far the characterised
# point may sit from the op bench's deck
set operating_windows {ic1 {3.06e-3 3.74e-3} vcb {0.15 0.45}}
set operating_tolerance {ic1 0.01 vcb 0.005}
# how far the bias deck's ig and ip may sit from the whole LNA's, in volts
set bias_tolerance 0.005

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc note {message} {
    puts stderr "model: $message"
}

# Runs one deck in the work folder and returns its printed figures.
proc simulate {name text} {
    global work
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    measure::write_text $deck $text
    cd $work
    set status [measure::run_ngspice $deck $log]
    cd $::root
    set output [measure::read_text $log]
    set errors [measure::ngspice_errors $output]
    if {$status || [llength $errors]} {
        fail "$name: [string trim [lindex [concat $errors {{ngspice exited non-zero}}] 0]] (see $log)"
    }
    netlist::printed_values $output
}

# A figure that a deck must have printed, as a number
proc value {values name} {
    if {[catch {netlist::figure $values $name} number]} {
        fail $number
    }
    return $number
}

# Environment

switch -- $argv {
    {} {set card_only 0}
    --card {set card_only 1}
    default {fail "usage: model.tcl ?--card?"}
}

foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        fail "$variable is not set"
    }
}
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set osdi [file join $root build rolna.osdi]
if {![file isfile $osdi]} {
    fail "no compiled model $osdi (make model)"
}
set vt [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15) / 1.602176634e-19}]

set cells_lines [netlist::logical_lines [measure::read_text $env(SIGNOFF_NETLIST)]]
set top_lines [netlist::logical_lines [measure::read_text [file join $root ip rolna.sp]]]
set amp [netlist::subckt $cells_lines rolna_amp]
set q1_units [netlist::devices $amp npn13g2 {x b1 e1}]
set q2_units [netlist::devices $amp npn13g2 {c2 vcas x}]
if {![llength $q1_units] || [llength $q1_units] != [llength $q2_units]} {
    fail "rolna_amp holds [llength $q1_units] Q1 and [llength $q2_units] Q2 units"
}
set coils [netlist::coils $top_lines]
set wires [netlist::wire_loads $top_lines]

# The nets of the mode control carry no signal in high gain.
set mode_nets {irefm vccs low_on}
foreach node [dict keys $wires] {
    if {$node in $mode_nets} {
        note "wire load on the mode net $node left out"
        dict unset wires $node
    } elseif {$node ni [concat $network_ports {ig ip}]} {
        fail "wire load on $node, which neither the network nor the bias deck holds"
    }
}
note "[llength $q1_units] units each in Q1 and Q2"

set common [string map [list @HEADER@ $header @CELLS@ $env(SIGNOFF_NETLIST) @ROOT@ $root] {
.include @HEADER@
.include @CELLS@
}]

# Operating point of the whole LNA

set values [simulate op [string map [list @COMMON@ $common @ROOT@ $root] [measure::read_text [file join $here op.sp]]]]
foreach name {vb1 b1 e1 x c2 vcas ie1 ig ip vccs} {
    set op($name) [value $values op_$name]
}
set vbe1 [expr {$op(b1) - $op(e1)}]
set vcb1 [expr {$op(x) - $op(b1)}]
set vbe2 [expr {$op(vcas) - $op(x)}]
set vcb2 [expr {$op(c2) - $op(vcas)}]
set vce2 [expr {$op(c2) - $op(x)}]
note [format "operating point VBE1 %.4f V, VCB1 %.4f V, VBE2 %.4f V, VCB2 %.4f V, Ie1 %.4f mA" \
        $vbe1 $vcb1 $vbe2 $vcb2 [expr {1e3 * $op(ie1)}]]

set values [simulate op_bench [netlist::bench_on_cells \
        [measure::read_text [file join $root benches op.sp]] $common $root]]
set op_bench [dict create ic1 [expr {1e-3 * [value $values ic1_ma]}] vcb [value $values vcb_v]]

# Q1 and Q2 as devices

set devices [netlist::device_deck $q1_units $q2_units]
set commands {}
set index 0
foreach step $gummel_steps {
    lappend commands [netlist::gummel_point $index [expr {$vbe1 + $step}] $vcb1 $device_frequency]
    incr index
}
set index 0
foreach vcb $vcb_points {
    lappend commands [netlist::collector_base_point $index $vbe1 $vcb $device_frequency]
    incr index
}
lappend commands [netlist::avalanche_sweep $vbe1 $op(ie1) [lindex $vcb_points 0] \
        [lindex $vcb_points end] 0.1 [llength $vcb_points]]
lappend commands [netlist::cascode_point $device_frequency]
lappend commands [netlist::thermal_step_commands $thermal_start $thermal_samples]
set step [netlist::thermal_step_source $vbe1 [expr {$vbe1 + $vcb1}] $thermal_step $thermal_start]
set values [simulate device [string map [list @COMMON@ $common @DEVICES@ $devices @STEP@ $step \
        @VBE@ $vbe1 @VCB@ [expr {$vbe1 + $vcb1}] @IE@ $op(ie1) \
        @VCAS@ $op(vcas) @C2@ $op(c2) @X@ $op(x) \
        @COMMANDS@ [join $commands \n]] [measure::read_text [file join $here device.sp]]]]

set points {}
set capacitances {}
set index 0
foreach step $gummel_steps {
    set ic [value $values ic_$index]
    set gm [value $values gm_$index]
    set cbc [value $values cbc_gummel_$index]
    set cin [value $values cin_$index]
    lappend points [list [expr {$vbe1 + $step}] $ic $gm]
    lappend capacitances [list $step $gm [expr {$cin - $cbc}]]
    if {$step == 0} {
        set ccs1 [value $values ccs_$index]
        set ic1 $ic
        set ib1 [value $values ib_$index]
    }
    incr index
}
if {[catch {fit::check_operating_point [dict create ic1 $ic1 vcb $vcb1] $op_bench \
        $operating_windows $operating_tolerance} message]} {
    fail $message
}
if {[catch {fit::gummel $points $vt} gummel]} {
    fail $gummel
}
if {[catch {fit::base_emitter $capacitances} base_emitter]} {
    fail $base_emitter
}

set points {}
set index 0
foreach vcb $vcb_points {
    lappend points [list $vcb [value $values cbc_$index]]
    incr index
}
if {[catch {fit::collector_base $points} collector_base]} {
    fail $collector_base
}

set points {}
set ib_start [value $values avl_ib_0]
for {set index 0} {$index < [llength $vcb_points]} {incr index} {
    set ib [value $values avl_ib_$index]
    set ic [value $values avl_ic_$index]
    lappend points [list [lindex $vcb_points $index] [expr {($ib_start - $ib) / $ic}]]
}
if {[catch {fit::avalanche $points [dict get $collector_base phi] \
        [dict get $collector_base m] $avalanche_floor} avalanche]} {
    fail $avalanche
}
set ic2 [value $values ic_cascode]

set points {}
set index 0
foreach dt $thermal_samples {
    lappend points [list $dt [value $values step_rise_$index]]
    incr index
}
if {[catch {fit::thermal_step $points [value $values step_before] \
        [expr {$vbe1 + $vcb1}] $thermal_step} thermal]} {
    fail $thermal
}

# The base current that the simulation gives is net of the avalanche current,
# which the model carries as its own term, so beta is taken without it. At
# fast_hot the net base current of Q2 flows out of the base.
set phi [dict get $collector_base phi]
set grading [dict get $collector_base m]
set beta1 [expr {$ic1 / ($ib1 + $ic1 * [fit::multiplication $vcb1 \
        [dict get $avalanche a] [dict get $avalanche b] $phi $grading])}]
set beta2 [expr {$ic2 / ([value $values ib_cascode] + $ic2 * [fit::multiplication $vcb2 \
        [dict get $avalanche a] [dict get $avalanche b] $phi $grading])}]
set ccs2 [value $values ccs_cascode]
if {$ccs1 < 0 || $ccs2 < 0} {
    fail "collector-substrate capacitance is negative ($ccs1, $ccs2 F)"
}
if {$beta1 <= 0 || $beta2 <= 0} {
    fail "forward base current of Q1 or Q2 flows out of the base (beta $beta1, $beta2)"
}
note [format "Q1 Ic %.4f mA, beta %.0f, n %.4f, re %.3f ohm, Is %.4g A" [expr {1e3 * $ic1}] \
        $beta1 [dict get $gummel n] [dict get $gummel re] [dict get $gummel is]]
note [format "Q1 cje %.1f fF, kje %.3f 1/V, tf %.3f ps" [expr {1e15 * [dict get $base_emitter cje]}] \
        [dict get $base_emitter kje] [expr {1e12 * [dict get $base_emitter tf]}]]
note [format "Q1 Cbc %.1f fF + %.1f fF / (1 + VCB / %.3f V)^%.3f, rms error %.2g" \
        [expr {1e15 * [dict get $collector_base fixed]}] \
        [expr {1e15 * [dict get $collector_base junction]}] \
        [dict get $collector_base phi] [dict get $collector_base m] \
        [dict get $collector_base rms_error]]
note [format "Q1 M - 1 = %.4g at VCB %.3f V (a %.4g, b %.4g, %d points)" \
        [fit::multiplication $vcb1 [dict get $avalanche a] [dict get $avalanche b] \
        [dict get $collector_base phi] [dict get $collector_base m]] $vcb1 \
        [dict get $avalanche a] [dict get $avalanche b] [dict get $avalanche points]]
note [format "Q2 Ic %.4f mA, beta %.0f, VCB %.3f V" [expr {1e3 * $ic2}] $beta2 $vcb2]
note [format "Q1 self-heating %.3f per W with %.2f ns, conductance %.3g S fast and %.3g S slow" \
        [dict get $thermal gain] [expr {1e9 * [dict get $thermal time]}] \
        [dict get $thermal fast] [dict get $thermal slow]]
note [format "collector-substrate %.1f fF at Q1, %.1f fF at Q2" [expr {1e15 * $ccs1}] [expr {1e15 * $ccs2}]]

# Passive network of the amp and the coils

if {[catch {netlist::passive_call $amp {b1 x nd} $network_ports} call]} {
    fail $call
}
set values [simulate network [string map [list @COMMON@ $common \
        @PASSIVE@ [netlist::passive_amp $amp {b1 x nd}] \
        @CALL@ $call \
        @WIRES@ [netlist::wire_lines $wires $network_ports] \
        @COILS@ [netlist::coil_lines $coils] \
        @SOURCES@ [netlist::network_sources $network_ports] \
        @COMMANDS@ [netlist::network_commands $network_ports $network_frequency] \
        @ROOT@ $root] [measure::read_text [file join $here network.sp]]]]
set matrix [dict create]
foreach j $network_ports {
    foreach k $network_ports {
        dict set matrix "$j $k" [list [value $values y_${j}_${k}_re] [value $values y_${j}_${k}_im]]
    }
}
set omega [expr {2 * acos(-1) * $network_frequency}]
if {[catch {fit::network_elements $network_ports $matrix $omega} elements]} {
    fail $elements
}
set parameters [dict create]
set misses {}
dict for {pair element} $elements {
    lassign $element g c
    lassign $pair j k
    set capacitor [expr {[lsearch -exact $network_capacitors $pair] >= 0}]
    set resistor [expr {[lsearch -exact $network_resistors $pair] >= 0}]
    set name [expr {$k eq "gnd" ? "c_$j" : "c_${j}_$k"}]
    if {$capacitor} {
        if {$c < -$stray_capacitance} {
            lappend misses [format "%s is negative (%.3g F)" $name $c]
        }
        dict set parameters $name [expr {max($c, 0.0)}]
    } elseif {abs($c) > $stray_capacitance} {
        lappend misses [format "%.3g F from %s to %s has no element in the model" $c $j $k]
    }
    if {$resistor} {
        if {$g <= 0} {
            lappend misses "no conductance from $j to $k"
        } else {
            set name [expr {$k eq "gnd" ? "r_$j" : "r_${j}_$k"}]
            dict set parameters $name [expr {1.0 / $g}]
        }
    } elseif {abs($g) > $stray_conductance} {
        lappend misses [format "%.3g S from %s to %s has no element in the model" $g $j $k]
    }
}
if {[llength $misses]} {
    fail "network: [join $misses {, }]"
}
foreach coil {lg le ld} {
    set z_re [value $values z_${coil}_re]
    set z_im [value $values z_${coil}_im]
    set omega_coil [expr {2 * acos(-1) * [value $values coil_frequency]}]
    dict set parameters $coil [expr {$z_im / $omega_coil}]
    dict set parameters r$coil $z_re
}
note [format "Cin %.3f pF, Cex %.3f pF, Cs %.3f pF, Rb %.0f ohm, Lg %.3f nH with %.2f ohm" \
        [expr {1e12 * [dict get $parameters c_gin_b1]}] [expr {1e12 * [dict get $parameters c_b1_e1]}] \
        [expr {1e12 * [dict get $parameters c_c2_rfout]}] [dict get $parameters r_b1_vb1] \
        [expr {1e9 * [dict get $parameters lg]}] [dict get $parameters rlg]]

# Mirror and generator at the difference frequency

set values [simulate bias [string map [list @COMMON@ $common \
        @VB1@ $op(vb1) @VCAS@ $op(vcas) @VCCS@ $op(vccs) @FREQUENCY@ $difference_frequency \
        @WIRES@ [netlist::wire_lines $wires {ig ip}] @ROOT@ $root] \
        [measure::read_text [file join $here bias.sp]]]]
set own [dict create ig [value $values bias_ig] ip [value $values bias_ip]]
if {[catch {fit::check_nodes bias $own [dict create ig $op(ig) ip $op(ip)] $bias_tolerance} message]} {
    fail $message
}
set omega [expr {2 * acos(-1) * $difference_frequency}]
set y_re [value $values y_vb1_re]
set y_im [value $values y_vb1_im]
if {$y_re <= 0} {
    fail "mirror: conductance at vb1 is not positive ($y_re S)"
}
dict set parameters g_mirror $y_re
dict set parameters c_mirror [expr {max($y_im / $omega, 0.0)}]

if {[catch {
    set table [measure::read_table [file join $work generator.dat]]
    set frequencies [measure::column $table frequency]
    set conductances [measure::column $table yr]
    set capacitances [lmap f $frequencies y [measure::column $table yi] {
        expr {$y / (2 * acos(-1) * $f)}
    }]
    fit::loop_branch $frequencies $conductances $capacitances \
            $difference_frequency [dict get $tones f1]
} generator]} {
    fail "generator: $generator"
}
dict set parameters g_generator [dict get $generator g]
dict set parameters c_generator [dict get $generator c]
dict set parameters r_loop [dict get $generator r]
dict set parameters l_loop [dict get $generator l]
note [format "mirror %.0f ohm and %.2f pF at vb1" \
        [expr {1 / [dict get $parameters g_mirror]}] [expr {1e12 * [dict get $parameters c_mirror]}]]
note [format "generator %.0f ohm and %.3f pF at the tones, loop %.1f ohm to %.0f MHz" \
        [expr {1 / [dict get $generator g]}] [expr {1e12 * [dict get $generator c]}] \
        [dict get $generator r] [expr {1e-6 * [dict get $generator corner]}]]

# Model card

dict set parameters nf [dict get $gummel n]
dict set parameters re [dict get $gummel re]
dict set parameters cje [dict get $base_emitter cje]
dict set parameters kje [dict get $base_emitter kje]
dict set parameters tf [dict get $base_emitter tf]
dict set parameters cbc_fixed [dict get $collector_base fixed]
dict set parameters cbc_junction [dict get $collector_base junction]
dict set parameters phi_c [dict get $collector_base phi]
dict set parameters m_c [dict get $collector_base m]
dict set parameters avl_a [dict get $avalanche a]
dict set parameters avl_b [dict get $avalanche b]
dict set parameters thermal_gain [dict get $thermal gain]
dict set parameters thermal_time [dict get $thermal time]
dict set parameters ic1 $ic1
dict set parameters beta1 $beta1
dict set parameters vbe1 $vbe1
dict set parameters vcb1 $vcb1
dict set parameters ic2 $ic2
dict set parameters beta2 $beta2
dict set parameters vcb2 $vcb2
dict set parameters vce2 $vce2
dict set parameters ccs1 $ccs1
dict set parameters ccs2 $ccs2
set card ".model rolna_card rolna_lna"
dict for {name value} $parameters {
    append card [format "\n+ %s=%.8g" $name $value]
}
measure::write_text [file join $work rolna_card.lib] $card\n

# The records take the card alone, with its operating point as figures.
if {$card_only} {
    puts [format "ic1_ma = %.5f" [expr {1e3 * $ic1}]]
    puts [format "vcb1_v = %.5f" $vcb1]
    puts [format "vcb2_v = %.5f" $vcb2]
    exit 0
}

# Two-tone decks

set bench [measure::read_text [file join $root benches twotone.sp]]
set transistors [netlist::bench_on_cells $bench $common $root]
set model [netlist::twotone_model $bench $header $root $osdi [file join $work rolna_card.lib]]

set figures [dict create]
foreach {name text} [list model $model transistors $transistors] {
    file delete -force [file join $work $name]
    file mkdir [file join $work $name]
    set saved $work
    set work [file join $saved $name]
    set values [simulate twotone $text]
    set work $saved
    if {$name eq "transistors"} {
        set start [dict create ic1 [expr {1e-3 * [value $values ic1_ma]}] vcb [value $values vcb_v]]
        if {[catch {fit::check_operating_point $start $op_bench \
                $operating_windows $operating_tolerance} message]} {
            fail "transistors: $message"
        }
    }
    set table [measure::read_table [file join $work $name twotone.dat]]
    dict with tones {
        if {[catch {measure::two_tone [measure::column $table time] \
                [measure::column $table vout] [measure::column $table vce2] \
                $f1 $f2 $pin $start $window $rload $drift} result]} {
            fail "$name: $result"
        }
    }
    dict set figures $name $result
    note [format "%s: IIP3 %.3f dBm (low %.3f, high %.3f), gain %.3f dB, VCE2 peak %.3f V" $name \
            [dict get $result iip3_dbm] [dict get $result iip3_low_dbm] \
            [dict get $result iip3_high_dbm] [dict get $result gain_db] [dict get $result vce_peak_v]]
}

set model_iip3 [dict get $figures model iip3_dbm]
set transistor_iip3 [dict get $figures transistors iip3_dbm]
if {[catch {fit::iip3_sides [dict get $figures model] [dict get $figures transistors]} sides]} {
    fail $sides
}
puts [format "iip3_delta_db = %.4f" [expr {$model_iip3 - $transistor_iip3}]]
puts [format "iip3_lower_delta_db = %.4f" [dict get $sides lower]]
puts [format "iip3_upper_delta_db = %.4f" [dict get $sides upper]]
puts [format "model_iip3_dbm = %.4f" $model_iip3]
puts [format "transistor_iip3_dbm = %.4f" $transistor_iip3]
puts [format "ic1_ma = %.5f" [expr {1e3 * $ic1}]]
puts [format "vcb1_v = %.5f" $vcb1]
puts [format "model_gain_db = %.4f" [dict get $figures model gain_db]]
puts [format "transistor_gain_db = %.4f" [dict get $figures transistors gain_db]]
