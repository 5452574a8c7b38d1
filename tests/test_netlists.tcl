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
        "XM D G S B sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 m=4  mult=4  ad=0.14  as=0.14  pd=1.28  ps=1.28"
    expect_equal "dummy" [lindex $lines 2] \
        "XDUMMY S B S B sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 m=2  mult=2  ad=0.14  as=0.28  pd=1.28  ps=2.56"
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

# ------------------------------------------------------------------------------
# Mismatch multiplier
# ------------------------------------------------------------------------------

test mult_follows_m {
    set text "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=8"
    expect_equal "line with m" [junction::add cell $text 0] \
        "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=8  mult=8  ad=0.28  as=0.28  pd=2.28  ps=2.28"
}

test mult_absent_without_m {
    set text "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35"
    expect_equal "line without m" [junction::add cell $text 0] \
        "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35  ad=0.28  as=0.28  pd=2.28  ps=2.28"
}

test mult_given_is_refused {
    expect_error {junction::add cell "XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=4 mult=4" 0} \
        "cell: XN already gives mult, which the writer sets from m"
    expect_error {junction::add cell "XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 MULT=2" 0} \
        "cell: XP already gives mult, which the writer sets from m"
}

test mult_on_every_built_line_with_m {
    set count 0
    foreach path [glob [file join $root build netlists *.spice]] {
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {![string match X* $line] || ![string match *fet* [lindex $line 5]]} {
                continue
            }
            set mults [regexp -all -inline {(?:^|\s)mult=(\S+)} $line]
            if {![regexp {\sm=(\S+)} $line -> multiple]} {
                if {[llength $mults] > 0} {
                    error "[file tail $path]: '$line' has mult without m"
                }
                continue
            }
            incr count
            if {[llength $mults] != 2 || [lindex $mults 1] ne $multiple} {
                error "[file tail $path]: '$line' does not have one mult of m = $multiple"
            }
        }
        close $channel
    }
    if {$count < 20} {
        error "only $count transistor lines with m in the built netlists"
    }
}

# Drain current in uA of three forms of alf_finger_n at one seed, the
# written line with m and mult, the same line without mult, and the fingers
# of the extracted tile.
proc mult_deck {seed netlists} {
    set includes [join [lmap path $netlists {string cat ".include " $path}] \n]
    return "* drain current of a 32-finger nfet_01v8_lvt under mismatch
.lib [spice::models] tt_mm
.option seed=$seed
$includes
.temp 27
VG       g        0  0.45
VMULT    dmult    0  0.6
VSINGLE  dsingle  0  0.6
VFINGER  dfinger  0  0.6
XMULT    dmult    g  0  0  alf_finger_n_mult
XSINGLE  dsingle  g  0  0  alf_finger_n_m_only
XFINGER  dfinger  g  0  0  alf_finger_n
.control
set num_threads=1
op
let id_mult    = -i(vmult) * 1e6
let id_m_only  = -i(vsingle) * 1e6
let id_fingers = -i(vfinger) * 1e6
echo \"id_mult = \$&id_mult\"
echo \"id_m_only = \$&id_m_only\"
echo \"id_fingers = \$&id_fingers\"
.endc
.end
"
}

proc mult_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# mean and sample standard deviation
proc mult_spread {values} {
    set count [llength $values]
    set mean  [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum   0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Runs seeds 1 to 8 and seed 1 once more, each in its own folder, and
# returns a dict of each form's mean and standard deviation. The rerun and
# seed 2 show that the seed sets the kit's draws, since without a seed
# ngspice draws anew in every run.
proc mult_spread_figures {} {
    global root
    set params {W 1.0 L 0.5 NF 32 kit sky130A}
    set seeds  {1 2 3 4 5 6 7 8}
    set forms  {id_mult id_m_only id_fingers}
    set dir    [scratch_dir mult_spread]

    # netlists
    set written [netlist_text [file join $root netlists alf_finger_n.spice] $params]
    if {![regexp -line {^XM\s.*\sm=32\s+mult=32\s} $written]} {
        error "the written alf_finger_n at NF 32 has no line XM with m=32 mult=32"
    }
    set netlists {}
    foreach {name text} [list \
            alf_finger_n_mult   $written \
            alf_finger_n_m_only [regsub -all {\s+mult=\S+} $written ""]] {
        set text [regsub -line {^\.subckt\s+alf_finger_n\s} $text ".subckt $name "]
        lappend netlists [mult_write [file join $dir $name.spice] $text]
    }
    lappend netlists [extract_tile alf_finger_n $params [scratch_dir mult_spread_tile]]

    # runs
    set jobs {}
    foreach seed $seeds {
        lappend jobs [list $seed [mult_deck $seed $netlists] [file join $dir seed_$seed]]
    }
    lappend jobs [list again [mult_deck 1 $netlists] [file join $dir seed_1_again]]
    set currents {}
    dict for {name output} [spice::batch $jobs 3] {
        dict set currents $name [spice::figures $output $forms]
    }

    # seed check
    if {[dict get $currents again] ne [dict get $currents 1]} {
        error "seed 1 gives {[dict get $currents 1]} uA in one run and {[dict get $currents again]} uA in another"
    }
    foreach form $forms first [dict get $currents 1] second [dict get $currents 2] {
        if {$first == $second} {
            error "seeds 1 and 2 give the same $form of $first uA, so the seed sets no draw"
        }
    }

    # spread
    set figures {}
    foreach form $forms {
        set index [lsearch $forms $form]
        dict set figures $form [mult_spread [lmap seed $seeds {
            lindex [dict get $currents $seed] $index
        }]]
    }
    return $figures
}

# The m-only line draws the mismatch of one finger and carries it in all 32
# copies, so its spread is that of a single finger, sqrt(32) times that of
# 32 fingers that vary apart. It is printed and not judged.
test mult_spread_against_extracted_fingers {
    set figures [mult_spread_figures]
    foreach {form label} {
        id_mult     "m and mult       "
        id_m_only   "m only           "
        id_fingers  "extracted fingers"
    } {
        lassign [dict get $figures $form] mean sigma
        puts [format "      %s  mean %.4f uA  sigma %.4f uA" $label $mean $sigma]
    }
    set ratio [expr {[lindex [dict get $figures id_mult] 1] / [lindex [dict get $figures id_fingers] 1]}]
    if {$ratio > 1.5 || $ratio < 1.0 / 1.5} {
        error "the m and mult sigma is [format %.3g $ratio] times the extracted fingers' sigma, outside a factor of 1.5"
    }
}
