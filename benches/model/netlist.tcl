# Netlist reading and deck text for the Rolna model bench

source [file join [file dirname [file normalize [info script]]] .. post measure.tcl]

namespace eval netlist {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Figures that a deck printed as "name = value"
proc netlist::printed_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+) = (\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc netlist::figure {values name} {
    if {![dict exists $values $name]} {
        error "no figure $name in the simulation output"
    }
    measure::number [dict get $values $name] $name
}

# SPICE lines with their + continuations joined and comments dropped
proc netlist::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {\**} $trimmed]} {
            continue
        }
        if {[string match +* $trimmed] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $trimmed
        }
    }
    return $lines
}

proc netlist::words {line} {
    regexp -all -inline {\S+} $line
}

# Ports and body lines of one subcircuit, which must be defined once
proc netlist::subckt {lines cell} {
    set found {}
    set body {}
    set inside 0
    foreach line $lines {
        set words [words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {[llength $found]} {
                error "$cell is defined twice"
            }
            set found [lrange $words 2 end]
            set inside 1
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {![llength $found]} {
        error "no .subckt $cell"
    }
    if {$inside} {
        error ".subckt $cell has no .ends"
    }
    dict create ports $found lines $body
}

# Nodes, model and parameters of a subcircuit call
proc netlist::instance {line} {
    set words [words $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    set last [expr {[llength $words] - 1}]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set last [expr {$index - 1}]
            break
        }
    }
    dict create name [lindex $words 0] nodes [lrange $words 1 $last-1] \
            model [string tolower [lindex $words $last]] \
            parameters [lrange $words $last+1 end]
}

# Lines of the devices of one model whose first nodes are the given ones
proc netlist::devices {cell model nodes} {
    set found {}
    foreach line [dict get $cell lines] {
        set device [instance $line]
        if {$device eq "" || [dict get $device model] ne $model} {
            continue
        }
        set head [lrange [dict get $device nodes] 0 [llength $nodes]-1]
        if {[string equal -nocase $head $nodes]} {
            lappend found $line
        }
    }
    return $found
}

proc netlist::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa unit]} {
        error "'$text' is not a SPICE number"
    }
    set unit [string tolower $unit]
    foreach {suffix scale} $suffixes {
        if {[string match $suffix* $unit]} {
            return [expr {$mantissa * $scale}]
        }
    }
    expr {double($mantissa)}
}

# The three coils of the top cell, named by where they sit
proc netlist::coils {lines} {
    set roles {{rfin gin} lg {e1 gnd} le {vld c2} ld}
    set top [subckt $lines rolna]
    set coils [dict create]
    foreach line [dict get $top lines] {
        set device [instance $line]
        if {$device eq "" || [dict get $device model] ne "rolna_coil"} {
            continue
        }
        set nodes [dict get $device nodes]
        if {![dict exists $roles $nodes]} {
            error "coil [dict get $device name] sits between $nodes, which the model does not know"
        }
        set role [dict get $roles $nodes]
        if {[dict exists $coils $role]} {
            error "two coils in the place of $role"
        }
        dict set coils $role [dict get $device parameters]
    }
    foreach role {lg le ld} {
        if {![dict exists $coils $role]} {
            error "no coil in the place of $role"
        }
    }
    return $coils
}

# Wire loads of the top cell, node to gnd
proc netlist::wire_loads {lines} {
    set top [subckt $lines rolna]
    set wires [dict create]
    foreach line [dict get $top lines] {
        set words [words $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4 || [lindex $words 2] ne "gnd"} {
            error "wire load '$line' is not a capacitor from a node to gnd"
        }
        dict set wires [lindex $words 1] [number [lindex $words 3]]
    }
    return $wires
}

# Wire loads on the given nodes of a deck. Each load must land in exactly one
# deck, so a load on a node that no deck holds is refused where it is read.
proc netlist::wire_lines {wires nodes} {
    set text {}
    dict for {node value} $wires {
        if {[lsearch -exact $nodes $node] >= 0} {
            append text "cwire_$node $node 0 $value\n"
        }
    }
    return $text
}

proc netlist::rename {line map} {
    set words [words $line]
    set device [instance $line]
    set count [llength [dict get $device nodes]]
    for {set index 1} {$index <= $count} {incr index} {
        set node [lindex $words $index]
        if {[dict exists $map $node]} {
            lset words $index [dict get $map $node]
        }
    }
    join $words
}

# Device groups

proc netlist::device_deck {q1_units q2_units} {
    set text ".subckt q1_group c b e s\n"
    foreach line $q1_units {
        append text [rename $line {x c b1 b e1 e gnd s}]\n
    }
    append text ".ends q1_group\n.subckt q2_group c b e s\n"
    foreach line $q2_units {
        append text [rename $line {c2 c vcas b x e gnd s}]\n
    }
    append text ".ends q2_group\n"
}

proc netlist::gummel_point {index vbe vcb frequency} {
    format {
* Gummel point %1$d
alter vbase = %2$.6f
alter vcollector = %3$.6f
op
let ic_%1$d = -i(vcollector)
let ib_%1$d = -i(vbase)
echo "ic_%1$d = $&ic_%1$d"
echo "ib_%1$d = $&ib_%1$d"
alter @vbase[acmag] = 1
alter @vcollector[acmag] = 0
ac lin 1 %4$g %4$g
let gm_%1$d = real(-i(vcollector))
let cin_%1$d = imag(-i(vbase)) / (2 * pi * %4$g)
echo "gm_%1$d = $&gm_%1$d"
echo "cin_%1$d = $&cin_%1$d"
alter @vbase[acmag] = 0
alter @vcollector[acmag] = 1
ac lin 1 %4$g %4$g
let cbc_gummel_%1$d = imag(i(vbase)) / (2 * pi * %4$g)
let ccs_%1$d = imag(-i(vcollector)) / (2 * pi * %4$g) - cbc_gummel_%1$d
echo "cbc_gummel_%1$d = $&cbc_gummel_%1$d"
echo "ccs_%1$d = $&ccs_%1$d"
alter @vcollector[acmag] = 0
} $index $vbe [expr {$vbe + $vcb}] $frequency
}

proc netlist::collector_base_point {index vbe vcb frequency} {
    format {
* collector-base point %1$d
alter vbase = %2$.6f
alter vcollector = %3$.6f
alter @vcollector[acmag] = 1
ac lin 1 %4$g %4$g
let cbc_%1$d = imag(i(vbase)) / (2 * pi * %4$g)
echo "cbc_%1$d = $&cbc_%1$d"
alter @vcollector[acmag] = 0
} $index $vbe [expr {$vbe + $vcb}] $frequency
}

# Emitter current forced, so that a falling base current is M - 1 alone and
# not the collector current rising with VCB.
proc netlist::avalanche_sweep {vbe ie start stop step count} {
    set text [format {
* avalanche, emitter current forced
alter vforced = %1$.6f
alter iforced = %2$.8g
dc vforced_c %3$.6f %4$.6f %5$g
let avl_ib = -i(vforced)
let avl_ic = -i(vforced_c)
} $vbe $ie [expr {$vbe + $start}] [expr {$vbe + $stop}] $step]
    for {set index 0} {$index < $count} {incr index} {
        append text [format {let avl_ib_%1$d = avl_ib[%1$d]
let avl_ic_%1$d = avl_ic[%1$d]
echo "avl_ib_%1$d = $&avl_ib_%1$d"
echo "avl_ic_%1$d = $&avl_ic_%1$d"
} $index]
    }
    return $text
}

proc netlist::cascode_point {frequency} {
    format {
* cascode at its own operating point
op
let ic_cascode = -i(vcascode_c)
let ib_cascode = -i(vcascode_b)
echo "ic_cascode = $&ic_cascode"
echo "ib_cascode = $&ib_cascode"
alter @vcascode_c[acmag] = 1
ac lin 1 %1$g %1$g
let cbc_cascode = imag(i(vcascode_b)) / (2 * pi * %1$g)
let ccs_cascode = imag(-i(vcascode_c)) / (2 * pi * %1$g) - cbc_cascode
echo "ccs_cascode = $&ccs_cascode"
alter @vcascode_c[acmag] = 0
} $frequency
}

# Self-heating from a step of the collector voltage. ngspice's AC analysis
# gives the kit's electrothermal coupling with the wrong sign (the thermal
# node falls as the collector voltage rises), so the step runs in a transient.
proc netlist::thermal_step_source {vbe collector step start} {
    format {vstep_b bs 0 dc %1$.6f
vstep_c cs 0 dc %2$.6f pwl(0 %2$.6f %4$g %2$.6f %5$g %3$.6f)
xq1_step cs bs 0 0 q1_group} $vbe $collector [expr {$collector + $step}] $start [expr {$start + 10e-12}]
}

proc netlist::thermal_step_commands {start samples} {
    set stop [expr {$start + 1.25 * [tcl::mathfunc::max {*}$samples]}]
    set text [format {
* thermal step
tran 20p %1$g 0 20p
meas tran step_before find i(vstep_c) at=%2$g
let step_before_a = -step_before
echo "step_before = $&step_before_a"
} $stop [expr {0.95 * $start}]]
    # The rise is printed on its own, because the echo of the whole current
    # rounds it to a few percent.
    set index 0
    foreach dt $samples {
        append text [format {meas tran step_%1$d find i(vstep_c) at=%2$g
let step_rise_%1$d = step_before - step_%1$d
echo "step_rise_%1$d = $&step_rise_%1$d"
} $index [expr {$start + $dt}]]
        incr index
    }
    return $text
}

# Passive network

# rolna_amp without its HBTs, with inner nodes brought out as ports
proc netlist::passive_amp {cell inner} {
    set ports [dict get $cell ports]
    set nodes {}
    set text {}
    foreach line [dict get $cell lines] {
        set device [instance $line]
        if {$device ne ""} {
            lappend nodes {*}[dict get $device nodes]
        } else {
            lappend nodes {*}[lrange [words $line] 1 2]
        }
        if {$device ne "" && [dict get $device model] eq "npn13g2"} {
            continue
        }
        append text $line\n
    }
    foreach node $inner {
        if {[lsearch -exact $nodes $node] < 0} {
            error "rolna_amp has no node $node"
        }
    }
    return ".subckt rolna_amp_passive [join [concat $ports $inner]]\n$text.ends rolna_amp_passive\n"
}

# The call of rolna_amp_passive with the supply and ground at node 0. Every
# other port of rolna_amp must be a port of the network deck, because a port
# left floating there would drop its elements from the model unseen.
proc netlist::passive_call {cell inner ports} {
    set nodes {}
    foreach node [concat [dict get $cell ports] $inner] {
        if {[string tolower $node] in {vcc gnd}} {
            lappend nodes 0
        } elseif {$node in $ports} {
            lappend nodes $node
        } else {
            error "rolna_amp port $node is not a port of the model's network"
        }
    }
    return "xpassive [join $nodes] rolna_amp_passive"
}

proc netlist::coil_lines {coils} {
    set text {}
    dict for {role parameters} $coils {
        append text "xcoil_$role coil_$role 0 rolna_coil [join $parameters]\n"
        append text "vcoil_$role coil_$role 0 dc 0 ac 1\n"
    }
    return $text
}

proc netlist::network_commands {ports frequency} {
    set text {}
    foreach k $ports {
        append text "\n* drive on $k\n"
        foreach j $ports {
            append text "alter @vport_$j\[acmag\] = [expr {$j eq $k ? 1 : 0}]\n"
        }
        append text "ac lin 1 $frequency $frequency\n"
        foreach j $ports {
            append text [format {let y = -i(vport_%1$s)
let y_%1$s_%2$s_re = real(y)
let y_%1$s_%2$s_im = imag(y)
echo "y_%1$s_%2$s_re = $&y_%1$s_%2$s_re"
echo "y_%1$s_%2$s_im = $&y_%1$s_%2$s_im"
} $j $k]
        }
    }
    foreach j $ports {
        append text "alter @vport_$j\[acmag\] = 0\n"
    }
    append text "ac lin 1 2.44e9 2.44e9\necho \"coil_frequency = 2.44e9\"\n"
    foreach role {lg le ld} {
        append text [format {let z = 1 / (-i(vcoil_%1$s))
let z_%1$s_re = real(z)
let z_%1$s_im = imag(z)
echo "z_%1$s_re = $&z_%1$s_re"
echo "z_%1$s_im = $&z_%1$s_im"
} $role]
    }
    return $text
}

proc netlist::network_sources {ports} {
    set text {}
    foreach j $ports {
        append text "vport_$j $j 0 dc 0 ac 0\n"
    }
    return $text
}

# Bench decks

# Replaces a line that must occur exactly once in the bench.
proc netlist::replace_line {text old new} {
    set lines [split $text \n]
    set hits [lsearch -all -exact $lines $old]
    if {[llength $hits] != 1} {
        error "bench holds '$old' [llength $hits] times, expected once"
    }
    join [lreplace $lines [lindex $hits 0] [lindex $hits 0] {*}$new] \n
}

# A bench deck of the whole LNA on the kit and the cells that signoff gives
proc netlist::bench_on_cells {bench common root} {
    set text [replace_line $bench ".include ip/rolna.sp" \
            [list {*}[split [string trim $common] \n] ".include $root/ip/rolna.sp"]]
    replace_line $text ".include benches/loads/rolna_load.sp" \
            [list ".include $root/benches/loads/rolna_load.sp"]
}

proc netlist::twotone_model {bench header root osdi card} {
    set text [replace_line $bench ".include ip/rolna.sp" \
            [list ".include $header" ".include $card"]]
    set text [replace_line $text ".include benches/loads/rolna_load.sp" \
            [list ".include $root/benches/loads/rolna_load.sp"]]
    set text [replace_line $text "xdut rfin rfout vcc 0 iref enable low_gain vdd_lv_ip rolna" \
            [list "nlna rfin rfout vce 0 rolna_card" "rvce vce 0 1meg"]]
    set text [replace_line $text \
            ".save v(rfout) v(xdut.c2) v(xdut.xamp.x) v(xdut.vcas) v(xdut.xamp.b1) @r.xdut.xle.r1\[i\]" \
            [list ".save v(rfout) v(vce)"]]
    set text [replace_line $text "let vce2 = v(xdut.c2) - v(xdut.xamp.x)" [list "let vce2 = v(vce)"]]

    # The model has no inner nodes, and its operating point is a parameter.
    foreach line {
        "let vcas_start = v(xdut.vcas)\[0\]"
        {echo "vcas_start_v = $&vcas_start"}
        "* operating point that the transient starts from, as the op bench reads it"
        "let ic1_ma = 1e3 * @r.xdut.xle.r1\[i\]\[0\]"
        "let vcb_v = v(xdut.xamp.x)\[0\] - v(xdut.xamp.b1)\[0\]"
        {echo "ic1_ma = $&ic1_ma"}
        {echo "vcb_v = $&vcb_v"}
        {echo "ic1_ma = $&ic1_ma" > op_point.txt}
        {echo "vcb_v = $&vcb_v" >> op_point.txt}
    } {
        set text [replace_line $text $line {}]
    }
    set text [replace_line $text ".control" [list ".control" "pre_osdi $osdi"]]
    if {[regexp -line {^.*xdut.*$} $text line]} {
        error "model deck still reads the transistors: '$line'"
    }
    return $text
}
