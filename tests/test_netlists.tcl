# ==============================================================================
# test_netlists.tcl : placeholder filling of tile netlists
# ==============================================================================

source [file join $root scripts netlists.tcl]

test netlist_fills_numbers {
    set text "XM D G S B model w={W} l={L} m={NF}"
    expect_equal "filled line" \
        [expr {[fill alf_finger_n $text {W 1.0 L 0.35 NF 4}] eq "XM D G S B model w=1.0 l=0.35 m=4"}] 1
}
test netlist_unknown_placeholder {
    expect_error {fill alf_finger_n "w={WIDTH}" {W 1.0}} \
        "alf_finger_n: placeholder {WIDTH} has no value*"
}
test netlist_stray_brace {
    expect_error {fill alf_finger_n "w=\{W\} l=\{L" {W 1.0 L 0.35}} \
        "alf_finger_n: a brace is left*"
}
test netlist_built_finger_is_numeric {
    set channel [open [file join $root build netlists alf_finger_n.spice]]
    set text [read $channel]
    close $channel
    if {[regexp {[{}]} $text]} {
        error "the built netlist still holds a placeholder"
    }
    if {![regexp {XM\s+D\s+G\s+S\s+B\s+sky130_fd_pr__nfet_01v8_lvt\s+w=1.0\s+l=0.35\s+m=4} $text]} {
        error "the built netlist does not hold the default finger row"
    }
}
test netlist_missing_source {
    set dir [scratch_dir netlist_missing]
    expect_error {write_netlist [file join $dir alf_nothing.spice] [file join $dir out.spice]} \
        "couldn't open*alf_nothing.spice*"
    expect_equal "output written" [file exists [file join $dir out.spice]] 0
}
test netlist_ports_against_pins {
    set text ".subckt alf_mirror_n G D1 D2 S B\nXREF G G S B model\n.ends\n"
    check_ports alf_mirror_n $text {G D1 D2 S B}
    expect_error {check_ports alf_mirror_n $text {G D1 D2 D3 S B}} \
        "alf_mirror_n: the netlist ports {G D1 D2 S B} differ from the tile pins {G D1 D2 D3 S B}"
    expect_error {check_ports alf_mirror_p $text {G S B}} \
        "alf_mirror_p: the netlist holds no .subckt alf_mirror_p line"
}

# ------------------------------------------------------------------------------
# Junction areas
# ------------------------------------------------------------------------------

proc junction_words {line} {
    set values {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[regexp {^(ad|as|pd|ps|w|m)=(\S+)$} $word -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

# Drain and source area and perimeter of every finger of the device whose
# gate is on gate, summed by the net each side lies on. Magic may write a
# finger with its drain and source exchanged, so a side is found by its net.
proc junction_sums {path gate} {
    set sums {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* $line] || [lindex $words 2] ne $gate} {
            continue
        }
        set values [junction_words $line]
        foreach {net area perimeter} [list [lindex $words 1] ad pd [lindex $words 3] as ps] {
            foreach {figure key} [list area $area perimeter $perimeter] {
                if {![dict exists $sums $net,$figure]} {
                    dict set sums $net,$figure 0.0
                }
                dict set sums $net,$figure [expr {[dict get $sums $net,$figure] + [dict get $values $key]}]
            }
        }
    }
    close $channel
    return $sums
}

# The writer's figures for device M of a finger tile, per finger times the
# finger count, against Magic's extraction of the same tile at a size that
# no default holds. The drain takes ad and pd, the source as and ps.
proc junction_against_extraction {cell params} {
    set text [netlist_text [file join $::root netlists $cell.spice] $params]
    if {![regexp -line {^XM\s.*$} $text line]} {
        error "the written $cell netlist has no device XM"
    }
    set written [junction_words $line]
    set fingers [dict get $written m]
    set extracted [junction_sums [extract_tile $cell $params [scratch_dir junction_$cell]] G]
    set report {}
    foreach {net figure key} {D area ad D perimeter pd S area as S perimeter ps} {
        set want [expr {$fingers * [dict get $written $key]}]
        set got  [dict get $extracted $net,$figure]
        lappend report [format "%s %s %.4g written, %.4g extracted" $net $figure $want $got]
        if {abs($want / $got - 1.0) > 0.10} {
            error "$cell $net $figure: the writer gives [format %.4g $want], Magic extracts [format %.4g $got]"
        }
    }
    puts "      [join $report {; }]"
}

test junction_finger_n_against_extraction {
    junction_against_extraction alf_finger_n {W 1.5 L 0.5 NF 6 kit sky130A}
}
test junction_finger_p_against_extraction {
    junction_against_extraction alf_finger_p {W 2.5 L 0.35 NF 4 kit sky130A}
}

# The source node of a finger row also holds the dummies and both end
# regions, 2.52 um2 as drawn at this size. Magic's extraction writes the
# whole node on one dummy terminal and the shares of the other fingers as
# well, 4.41 um2 in all, so this case fails and is a listed miss.
test junction_source_node_against_extraction {
    set params {W 1.5 L 0.5 NF 6 kit sky130A}
    set text [netlist_text [file join $root netlists alf_finger_n.spice] $params]
    set written 0.0
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set words  [regexp -all -inline {\S+} $line]
        set values [junction_words $line]
        foreach {net key} [list [lindex $words 1] ad [lindex $words 3] as] {
            if {$net eq "S"} {
                set written [expr {$written + [dict get $values m] * [dict get $values $key]}]
            }
        }
    }
    set path [extract_tile alf_finger_n $params [scratch_dir junction_source]]
    set extracted 0.0
    foreach gate {G B} {
        set sums [junction_sums $path $gate]
        set extracted [expr {$extracted + [dict get $sums S,area]}]
    }
    if {abs($written / $extracted - 1.0) > 0.10} {
        error "the source node has [format %.4g $written] um2 written and [format %.4g $extracted] um2 extracted"
    }
}

test junction_inner_finger_by_hand {
    # region 0.17 + 2 x 0.055 = 0.28 um, W 2 um, half a region a side
    set values [row::junctions 2.0 finger]
    foreach {key want} {ad 0.28 as 0.28 pd 2.28 ps 2.28} {
        expect_equal $key [format %.6g [dict get $values $key]] $want
    }
    set values [row::junctions 2.0 dummy]
    foreach {key want} {ad 0.28 as 0.56 pd 2.28 ps 4.56} {
        expect_equal "dummy $key" [format %.6g [dict get $values $key]] $want
    }
}

test junction_tile_lines_and_dummies {
    set text ".subckt alf_finger_n D G S B\nXM D G S B sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 m=4\nXDUMMY S B S B sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 m=2\n.ends"
    set lines [split [junction::add alf_finger_n $text 1] \n]
    expect_equal "device" [lindex $lines 1] \
        "XM D G S B sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 m=4  ad=0.14  as=0.14  pd=1.28  ps=1.28"
    expect_equal "dummy" [lindex $lines 2] \
        "XDUMMY S B S B sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 m=2  ad=0.14  as=0.28  pd=1.28  ps=2.56"
    expect_equal "comment lines" [llength [lsearch -all $lines {\**}]] 0
}

test junction_composite_says_which_row {
    set text ".subckt cell A Y VDD VSS\nXN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35\nXP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35\nXSUB A Y VSS alf_xpair_n\n.ends"
    set lines [split [junction::add cell $text 0] \n]
    expect_equal "note" [lindex $lines 1] \
        "* No tile draws XN XP yet. Their junctions are those of an inner finger of"
    expect_equal "note end" [lindex $lines 2] "* alf_finger_n and alf_finger_p."
    expect_equal "subcircuit line" [lindex $lines 5] "XSUB A Y VSS alf_xpair_n"
}

test junction_unknown_device_is_refused {
    set text ".subckt cell A Y VDD VSS\nXHV Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends"
    expect_error {junction::add cell $text 0} \
        "cell: XHV is a sky130_fd_pr__nfet_g5v0d10v5, which no tile draws, so its junction geometry is unknown"
}

test junction_given_areas_are_refused {
    set text "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.5"
    expect_error {junction::add cell $text 0} "cell: XN already gives ad, which the writer computes"
}

test junction_missing_or_garbled_width_is_refused {
    expect_error {junction::add cell "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.35" 0} \
        "cell: XN gives no w"
    expect_error {junction::add cell "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 w=3 l=0.35" 0} \
        "cell: XN gives w 2 times"
    expect_error {junction::add cell "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2u l=0.35" 0} \
        "cell: XN has w = '2u', not a positive number"
}

test junction_continuation_is_refused {
    set text "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2\n+ l=0.35"
    expect_error {junction::add cell $text 0} "cell: XN goes on in a continuation line*"
}

test junction_every_built_transistor_line_has_areas {
    set count 0
    foreach path [glob [file join $root build netlists *.spice]] {
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[string match X* $line] && [string match *fet* [lindex $line 5]]} {
                incr count
                foreach key {ad as pd ps} {
                    if {![regexp "\\m$key=\[0-9.\]+" $line]} {
                        error "[file tail $path]: '$line' has no $key"
                    }
                }
            }
        }
        close $channel
    }
    if {$count < 40} {
        error "only $count transistor lines in the built netlists"
    }
}
