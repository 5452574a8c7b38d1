# ==============================================================================
# characterise.tcl : device figures for the hand-sizing script
# ==============================================================================

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $characterise::root scripts spice.tcl]
source [file join $characterise::root layout rules.tcl]
source [file join $characterise::root layout tiles row.tcl]

# ------------------------------------------------------------------------------
# Devices and conditions
# ------------------------------------------------------------------------------

# Each transistor sits at W = 4 um with the design current density in uA
# per um of width.
namespace eval characterise {
    variable width 4
    variable transistors {
        nfet_01v8_lvt  n  0.35  2.5
        pfet_01v8_lvt  p  0.35  2.5
        nfet_03v3_nvt  n  0.5   1.25
    }
    variable switch_width  10
    variable switch_length 0.35
    variable junction_models  {nfet_01v8_lvt n pfet_01v8_lvt p}
    variable junction_ramp    1
    variable resistor_lengths {20 40}
    variable resistor_width   0.69
    variable capacitor_sides  {5 10}
    variable frequency        1e6

    # Each deck loads one library section and holds one supply. Its runs
    # are a temperature and the parts printed at that temperature.
    variable decks {
        tt  1.2   {27 {diode on switch resistor capacitor junction} -40 resistor 85 resistor}
        ss  1.08  {-40 {diode switch}}
        ff  1.2   {85 diode -40 switch}
        hh  1.2   {27 capacitor -40 resistor 85 resistor}
        ll  1.2   {27 capacitor -40 resistor 85 resistor}
    }

    # Condition, library section and temperature tag
    variable vgs_conditions {
        tt            tt  27
        ss_cold@1.08  ss  m40
        ff_hot@1.2    ff  85
    }
    variable ron_conditions {
        ss_cold@1.08  ss  m40
        ff_cold@1.2   ff  m40
        tt            tt  27
    }
    variable resistor_corners {
        tt       tt  27
        tt_cold  tt  m40
        tt_hot   tt  85
        ss_cold  hh  m40
        ss_hot   hh  85
        ff_cold  ll  m40
        ff_hot   ll  85
    }
    variable capacitor_corners {
        tt    tt
        high  hh
        low   ll
    }
}

proc characterise::tag {temperature} {
    return [string map {- m} $temperature]
}

proc characterise::subckt {model} {
    return sky130_fd_pr__$model
}

# ------------------------------------------------------------------------------
# Netlist parts
# ------------------------------------------------------------------------------

# Diode-connected devices carry the design current. A p device has source
# and body on vdd and its current leaves the drain.
proc characterise::diode_netlist {} {
    variable width
    variable transistors
    set lines {}
    set index 0
    foreach {model type length density} $transistors {
        incr index
        set current [format %gu [expr {$density * $width}]]
        set name [subckt $model]
        if {$type eq "n"} {
            lappend lines "ID$index vdd d$index $current"
            lappend lines "XD$index d$index d$index 0 0 $name w=$width l=$length"
        } else {
            lappend lines "ID$index d$index 0 $current"
            lappend lines "XD$index d$index d$index vdd vdd $name w=$width l=$length"
        }
    }
    return [join $lines \n]
}

proc characterise::on_netlist {} {
    variable width
    variable transistors
    set lines {}
    set index 0
    foreach {model type length density} $transistors {
        incr index
        set name [subckt $model]
        if {$type eq "n"} {
            lappend lines "XON$index 0 vdd 0 0 $name w=$width l=$length"
        } else {
            lappend lines "XON$index vdd 0 vdd vdd $name w=$width l=$length"
        }
    }
    return [join $lines \n]
}

proc characterise::switch_netlist {} {
    variable switch_width
    variable switch_length
    return "VSS ss 0 0.3
VSD sd 0 0.31
XSW sd vdd ss 0 [subckt nfet_01v8_lvt] w=$switch_width l=$switch_length"
}

# Each junction pair is a device with the drain of an inner finger of its
# row tile and the same device with no drain area, both held off, their
# drains swung over the whole supply. The device with no drain area still
# has its overlap and the junction along its gate edge, which the models
# take from W alone. The difference of the two charges is what the drain
# area and perimeter add.
proc characterise::junction_netlist {} {
    variable width
    variable junction_models
    variable junction_ramp
    set junction [row::junctions $width finger]
    set areas "ad=[dict get $junction ad] pd=[dict get $junction pd]"
    set lines {}
    foreach {model type} $junction_models {
        set name [subckt $model]
        if {$type eq "n"} {
            set ramp "pwl 0 0 0.1n 0 [expr {0.1 + $junction_ramp}]n {supply}"
            set rail 0
        } else {
            set ramp "pwl 0 {supply} 0.1n {supply} [expr {0.1 + $junction_ramp}]n 0"
            set rail vdd
        }
        foreach variant {1 0} {
            lappend lines "VJ${type}$variant j${type}$variant 0 $ramp"
            set line "XJ${type}$variant j${type}$variant $rail $rail $rail $name w=$width l=0.35"
            if {$variant} {
                append line " $areas"
            }
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc characterise::resistor_netlist {} {
    variable resistor_lengths
    set lines {}
    foreach length $resistor_lengths {
        lappend lines "VR$length r$length 0 1"
        lappend lines "XR$length r$length 0 0 [subckt res_high_po_0p69] l=$length"
    }
    return [join $lines \n]
}

proc characterise::capacitor_netlist {} {
    variable capacitor_sides
    set lines {}
    foreach side $capacitor_sides {
        lappend lines "VC$side c$side 0 0 ac 1"
        lappend lines "XC$side c$side 0 [subckt cap_mim_m3_1] w=$side l=$side"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

proc characterise::print {name expression} {
    return "let $name = $expression\necho \"$name = \$&$name\""
}

# The gate capacitance that ngspice reports as cgg leaves out the overlap
# capacitances, which it reports on their own. The total adds them back.
proc characterise::diode_print {tag} {
    variable transistors
    set lines {}
    set index 0
    foreach {model type length density} $transistors {
        incr index
        set device @m.xd$index.m[subckt $model]
        if {$type eq "n"} {
            lappend lines [print ${model}_vgs_$tag "v(d$index)"]
        } else {
            lappend lines [print ${model}_vgs_$tag "v(vdd) - v(d$index)"]
        }
        lappend lines [print ${model}_gm_$tag "$device\[gm\]"]
        lappend lines [print ${model}_id_$tag "abs($device\[id\])"]
        lappend lines [print ${model}_cgg_$tag \
            "$device\[cgg\] + $device\[cgso\] + $device\[cgdo\] + $device\[cgbo\]"]
    }
    return [join $lines \n]
}

proc characterise::on_print {tag} {
    variable transistors
    set lines {}
    set index 0
    foreach {model type length density} $transistors {
        incr index
        set device @m.xon$index.m[subckt $model]
        lappend lines [print ${model}_cgg_on_$tag \
            "$device\[cgg\] + $device\[cgso\] + $device\[cgdo\] + $device\[cgbo\]"]
    }
    return [join $lines \n]
}

proc characterise::switch_print {tag} {
    return [print switch_r_$tag "0.01 / abs(i(vsd))"]
}

proc characterise::resistor_print {tag} {
    variable resistor_lengths
    set lines {}
    foreach length $resistor_lengths {
        lappend lines [print resistor_l${length}_$tag "1 / abs(i(vr$length))"]
    }
    return [join $lines \n]
}

proc characterise::junction_print {tag} {
    variable junction_models
    variable junction_ramp
    set stop [expr {0.2 + $junction_ramp}]n
    set lines {}
    foreach {model type} $junction_models {
        foreach variant {1 0} {
            lappend lines "meas tran charge_${type}$variant integ i(vj${type}$variant) from=0 to=$stop"
        }
        lappend lines [print ${model}_cjd_$tag "abs(charge_${type}1 - charge_${type}0) / v(vdd)\[0\]"]
        lappend lines [print ${model}_cdo_$tag "abs(charge_${type}0) / v(vdd)\[0\]"]
    }
    return [join $lines \n]
}

proc characterise::capacitor_print {tag} {
    variable capacitor_sides
    variable frequency
    set lines {}
    foreach side $capacitor_sides {
        lappend lines [print capacitor_${side}_$tag \
            "-imag(i(vc$side)) / (2 * pi * $frequency)"]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc characterise::deck {section supply runs} {
    variable frequency
    variable junction_ramp
    set parts {}
    foreach {temperature names} $runs {
        foreach name $names {
            if {$name ni $parts} {
                lappend parts $name
            }
        }
    }
    set netlist {}
    foreach name $parts {
        lappend netlist "* $name" [${name}_netlist] ""
    }
    set control {}
    foreach {temperature names} $runs {
        set tag [tag $temperature]
        lappend control "option temp = $temperature" op
        foreach name $names {
            if {$name ni {capacitor junction}} {
                lappend control [${name}_print $tag]
            }
        }
        if {"capacitor" in $names} {
            lappend control "ac lin 1 $frequency $frequency" [capacitor_print $tag]
        }
        if {"junction" in $names} {
            lappend control "tran 2p [expr {0.2 + $junction_ramp}]n" [junction_print $tag]
        }
    }
    return "* alftiles device figures, $section models, supply $supply V
.lib [spice::models] $section
.temp 27
.param supply = $supply
VDD vdd 0 $supply

[join $netlist \n]
.control
set num_threads=1
[join $control \n]
.endc
.end
"
}

proc characterise::decks {} {
    variable decks
    set list {}
    foreach {section supply runs} $decks {
        lappend list $section [deck $section $supply $runs]
    }
    return $list
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc characterise::printed {outputs section name} {
    if {![dict exists $outputs $section]} {
        error "no output of deck $section"
    }
    return [lindex [spice::figures [dict get $outputs $section] [list $name]] 0]
}

proc characterise::table {outputs} {
    variable width
    variable transistors
    variable vgs_conditions
    variable ron_conditions
    variable junction_models
    variable switch_width
    variable resistor_lengths
    variable resistor_width
    variable resistor_corners
    variable capacitor_sides
    variable capacitor_corners
    set table {}

    # transistors
    foreach {model type length density} $transistors {
        foreach {condition section tag} $vgs_conditions {
            dict set table $model,vgs,$condition \
                [printed $outputs $section ${model}_vgs_$tag]
        }
        set gm [printed $outputs tt ${model}_gm_27]
        set id [printed $outputs tt ${model}_id_27]
        dict set table $model,gm_id,tt [expr {$gm / $id}]
        set cgg [printed $outputs tt ${model}_cgg_27]
        dict set table $model,cgg_sat,tt [expr {$cgg * 1e15 / $width}]
        set cgg [printed $outputs tt ${model}_cgg_on_27]
        dict set table $model,cgg_on,tt [expr {$cgg * 1e15 / $width}]
        if {[dict exists $junction_models $model]} {
            foreach figure {cjd cdo} {
                set capacitance [printed $outputs tt ${model}_${figure}_27]
                dict set table $model,$figure,tt [expr {$capacitance * 1e15 / $width}]
            }
        }
        if {$model eq "nfet_01v8_lvt"} {
            foreach {condition section tag} $ron_conditions {
                set resistance [printed $outputs $section switch_r_$tag]
                dict set table $model,ron,$condition [expr {$resistance * $switch_width}]
            }
        }
    }

    # resistor
    lassign $resistor_lengths short long
    set squares [expr {($long - $short) / $resistor_width}]
    foreach {corner section tag} $resistor_corners {
        set r_short [printed $outputs $section resistor_l${short}_$tag]
        set r_long  [printed $outputs $section resistor_l${long}_$tag]
        dict set table res_high_po_0p69,ohm_per_square,$corner \
            [expr {($r_long - $r_short) / $squares}]
        if {$corner eq "tt"} {
            dict set table res_high_po_0p69,ohm_per_head,tt \
                [expr {($r_short * $long - $r_long * $short) / ($long - $short)}]
        }
    }

    # capacitor, C = area term x side^2 + perimeter term x 4 side
    lassign $capacitor_sides small large
    foreach {corner section} $capacitor_corners {
        set c_small [expr {[printed $outputs $section capacitor_${small}_27] * 1e15}]
        set c_large [expr {[printed $outputs $section capacitor_${large}_27] * 1e15}]
        set area [expr {($c_large / $large - $c_small / $small) / ($large - $small)}]
        set perimeter [expr {($c_small / $small - $area * $small) / 4.0}]
        dict set table cap_mim_m3_1,ff_per_um2,$corner $area
        dict set table cap_mim_m3_1,ff_per_um,$corner $perimeter
    }
    return $table
}

# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

proc characterise::group_labels {} {
    variable width
    variable transistors
    variable junction_models
    set labels {}
    foreach {model type length density} $transistors {
        set label "$model at L $length um and $density uA/um, vgs V, gm_id 1/V, cgg fF/um"
        if {[dict exists $junction_models $model]} {
            append label ", cjd and cdo fF/um"
        }
        if {$model eq "nfet_01v8_lvt"} {
            append label ", ron ohm um"
        }
        lappend labels $model $label
    }
    lappend labels res_high_po_0p69 "res_high_po_0p69 at W 0.69 um, body ohm per square, both heads ohm"
    lappend labels cap_mim_m3_1 "cap_mim_m3_1, area fF/um2, perimeter fF/um"
    return $labels
}

proc characterise::write {path table} {
    set rule [string repeat = 78]
    set lines [list "# $rule" \
        "# devices.tcl : device figures for the hand-sizing script" \
        "# $rule" \
        "# Generated by make characterise (tclsh sizing/characterise.tcl) and not edited by hand."]
    set column 0
    dict for {key value} $table {
        set column [expr {max($column, [string length "set device($key)"])}]
    }
    dict for {model label} [group_labels] {
        lappend lines "" "# $label"
        dict for {key value} $table {
            if {[lindex [split $key ,] 0] eq $model} {
                lappend lines [format "%-*s  %.6g" $column "set device($key)" $value]
            }
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# A table line is exactly "set device(key) number". Any other line that is
# not blank or a comment fails the read.
proc characterise::read_table {path} {
    if {![file readable $path]} {
        error "device table $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^set\s+device\(([^()\s]+)\)\s+(\S+)$} $line -> key value]} {
            error "$path line $number is not a device figure: '$line'"
        }
        if {![string is double -strict $value]} {
            error "$path line $number: device($key) = '$value' is not a number"
        }
        if {[dict exists $table $key]} {
            error "$path line $number: device($key) is set twice"
        }
        dict set table $key $value
    }
    return $table
}

proc characterise::figure {path key} {
    set table [read_table $path]
    if {![dict exists $table $key]} {
        error "$path has no device figure $key"
    }
    return [dict get $table $key]
}

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

# Runs the decks of the table and any extra decks into folders under base,
# two at a time, writes the table to path and returns the output of every
# deck.
proc characterise::main {path base {extra {}}} {
    set jobs [lmap {name deck} [concat [decks] $extra] {
        list $name $deck [file join $base $name]
    }]
    set outputs [spice::batch $jobs 2]
    write $path [table $outputs]
    return $outputs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh sizing/characterise.tcl ?table?"
        exit 2
    }
    set path [file join $characterise::root sizing devices.tcl]
    if {[llength $argv] == 1} {
        set path [file normalize [lindex $argv 0]]
    }
    characterise::main $path [file join $characterise::root build characterise]
    puts "wrote $path"
}
