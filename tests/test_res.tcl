# ==============================================================================
# test_res.tcl : res_high_po tile refusals, resistance and extraction
# ==============================================================================

set res_params {W 0.69 L 5.0 N 4 kit sky130A}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test res_width_of_each_kit_model {
    foreach width {0.35 0.69 1.41 2.85 5.73} {
        tiles::check alf_res_hpo [dict replace $res_params W $width]
    }
}
test res_width_not_a_kit_model {
    foreach width {0.5 0.7 0.345 1.0} {
        expect_error {tiles::check alf_res_hpo [dict replace $res_params W $width]} \
            "alf_res_hpo: parameter W = $width um is not a res_high_po width of the kit*"
    }
}
test res_length_at_limit {
    tiles::check alf_res_hpo [dict replace $res_params L 0.5]
}
test res_length_below_limit {
    expect_error {tiles::check alf_res_hpo [dict replace $res_params L 0.495]} \
        "alf_res_hpo: parameter L = 0.495 um is below 0.5 um"
}
test res_count_zero {
    expect_error {tiles::check alf_res_hpo [dict replace $res_params N 0]} \
        "alf_res_hpo: parameter N = 0 is below 1"
}
test res_count_not_whole {
    expect_error {tiles::check alf_res_hpo [dict replace $res_params N 2.5]} \
        "alf_res_hpo: parameter N = 2.5 is not a whole number"
}
test res_garbled_values {
    expect_error {tiles::check alf_res_hpo [dict replace $res_params N four]} \
        "alf_res_hpo: parameter N = 'four' is not a number"
    expect_error {tiles::check alf_res_hpo [dict replace $res_params W 0.69um]} \
        "alf_res_hpo: parameter W = '0.69um' is not a number"
}
test res_missing_parameters {
    foreach name {W L N kit} {
        expect_error {tiles::check alf_res_hpo [dict remove $res_params $name]} \
            "alf_res_hpo: parameter $name is missing"
    }
}

# One schematic line for each segment, at the l that Magic extracts.
test res_netlist_values {
    set values [tiles::values alf_res_hpo {W 0.69 L 5.0 N 4}]
    expect_equal "model" [expr {[dict get $values MODEL] eq "sky130_fd_pr__res_high_po_0p69"}] 1
    expect_equal "segment length" [dict get $values SEGMENT_LENGTH] 5.16
    set lines [split [dict get $values SEGMENTS] \n]
    expect_equal "segment lines" [llength $lines] 4
    expect_equal "first segment" [lrange [lindex $lines 0] 0 3] {XR1 PLUS R1 B}
    expect_equal "last segment" [lrange [lindex $lines 3] 0 3] {XR4 R3 MINUS B}
    set values [tiles::values alf_res_hpo {W 5.73 L 0.5 N 1}]
    expect_equal "model" [expr {[dict get $values MODEL] eq "sky130_fd_pr__res_high_po_5p73"}] 1
    expect_equal "segment length" [dict get $values SEGMENT_LENGTH] 0.66
    expect_equal "single segment" [lrange [dict get $values SEGMENTS] 0 3] {XR1 PLUS MINUS B}
}

test res_build_refuses_short_length {
    set dir [scratch_dir res_build_refusal]
    lassign [build_tile alf_res_hpo {L 0.495} $dir] code output
    expect_equal "exit code" [expr {$code != 0}] 1
    if {![string match "*parameter L = 0.495 um is below 0.5 um*" $output]} {
        error "the build did not name L: $output"
    }
    expect_equal "layout written" [file exists [file join $dir mag alf_res_hpo.mag]] 0
}

# ------------------------------------------------------------------------------
# Extraction of the default tile
# ------------------------------------------------------------------------------

# A slow step runs once, and each later call returns its result or its error.
proc res_once {name script} {
    global res_done
    if {![info exists res_done($name)]} {
        set res_done($name) [list [catch {uplevel #0 $script} result] $result]
    }
    lassign $res_done($name) code result
    if {$code != 0} {
        error $result
    }
    return $result
}

# the default tile in um, with the l that Magic extracts
proc res_default {} {
    global tile
    set size [res::size alf_res_hpo $tile(alf_res_hpo)]
    set width  [expr {[dict get $size W] / 1000.0}]
    set length [expr {[dict get $size L] / 1000.0 + 0.16}]
    return [list $width $length [dict get $size N]]
}

# Resistor lines of a flat netlist as a list of {terminals model params}.
proc res_devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 5} {
            error "device line '$line' holds no model"
        }
        set params [dict create]
        foreach word [lrange $words 5 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
                error "device line '$line' holds '$word', which is no parameter"
            }
            dict set params $name $value
        }
        lappend devices [list [lrange $words 1 3] [lindex $words 4] $params]
    }
    return $devices
}

# Checks the devices of one tile and follows the chain from PLUS to MINUS.
proc res_expect_devices {path width length count} {
    set devices [res_devices $path]
    expect_equal "device count" [llength $devices] [expr {$count + 2}]
    set code  [string map {. p} [format %.2f $width]]
    set chain {}
    set dummies 0
    foreach device $devices {
        lassign $device terminals model params
        if {$model ne "sky130_fd_pr__res_high_po_$code"} {
            error "model $model is not sky130_fd_pr__res_high_po_$code"
        }
        if {[dict exists $params w]} {
            expect_equal "width" [dict get $params w] $width
        }
        if {![dict exists $params l]} {
            error "a device has no l"
        }
        expect_equal "length" [dict get $params l] $length
        if {[lindex $terminals 2] ne "B"} {
            error "a device sits on substrate [lindex $terminals 2], not B"
        }
        if {[lrange $terminals 0 1] eq {B B}} {
            incr dummies
        } else {
            lappend chain [lrange $terminals 0 1]
        }
    }
    expect_equal "shorted dummies" $dummies 2
    set net PLUS
    for {set step 0} {$step < $count} {incr step} {
        set index [lsearch -all [lmap pair $chain {expr {$net in $pair}}] 1]
        if {[llength $index] != 1} {
            error "net $net touches [llength $index] chain devices, not 1"
        }
        set pair  [lindex $chain $index]
        set net   [lindex $pair [expr {[lindex $pair 0] eq $net}]]
        set chain [lreplace $chain $index $index]
    }
    expect_equal "chain ends on MINUS" [expr {$net eq "MINUS"}] 1
}

test res_extracted_default_devices {
    res_expect_devices [res_once extract {signoff_extract alf_res_hpo}] {*}[res_default]
}

# An odd count ends the chain at the top, and the narrowest width.
test res_extracted_three_narrow {
    set netlist [extract_tile alf_res_hpo {W 0.35 L 1.0 N 3} [scratch_dir res_extract_three]]
    res_expect_devices $netlist 0.35 1.16 3
}

# ------------------------------------------------------------------------------
# Resistance against a hand figure
# ------------------------------------------------------------------------------

# Per segment of the sized tile of W 0.69 um and L 15.7 um, from the kit's
# figures at the extracted l:
#   body  319.8 ohm/sq x 15.86 um / 0.69 um = 7350.86 ohm
#   heads 2 x 194.82 ohm                    =  389.64 ohm
#   total 7740.50 ohm, and 4 segments make 30962.0 ohm.
# The sheet resistance is Magic's resist xhrpoly 319800 mohm/sq and 194.82 ohm
# is the term of each head in the kit's res_high_po device defaults.
proc res_hand {count width length} {
    set sheet 319.8
    set head  194.82
    return [expr {$count * ($sheet * $length / $width + 2 * $head)}]
}

# The model sky130_fd_pr__res_high_po reads 3.3% above the hand figure at the
# sized tile, 31981.5 against 30961.6 ohm in make test. Its body has 325
# ohm/sq at tt, a length of l + 0.247 um and a width of w - 0.001 um, 3.3%
# more in all at l = 15.86 um, less 0.15% for the run at 27 C against the
# model's 30 C. Its heads take 345.83 ohm x um / (w + 0.1548 um),
# which is 409.4 ohm at 0.69 um, 5.1% more than 2 x 194.82 ohm. A tolerance of
# 10% holds that gap and stays below 1/N, so one segment too few or too many
# fails.
set res_tolerance 0.10

proc res_compare {measured hand tolerance} {
    set error [expr {$measured / $hand - 1.0}]
    if {abs($error) > $tolerance} {
        error [format "measured %.1f ohm is %+.1f%% from the hand figure %.1f ohm, over %.0f%%" \
            $measured [expr {100 * $error}] $hand [expr {100 * $tolerance}]]
    }
    return $error
}

# resistance from PLUS to MINUS by ngspice at 1 V, with B at 0 V
proc res_simulate {netlist name} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck "* alf_res_hpo at 1 V across PLUS and MINUS
.lib $library tt
.include $netlist
XTILE   plus  0  0  alf_res_hpo
VPLUS   plus  0  1
.control
set num_threads=1
op
let current = -i(vplus)
echo \"current = \$&current\"
.endc
.end
"
    set current [spice::figures [spice::run $deck [scratch_dir res_resistance_$name]] current]
    if {$current <= 0} {
        error "ngspice gives a current of $current A into PLUS, which does not flow from PLUS"
    }
    return [expr {1.0 / $current}]
}

proc res_extracted {} {
    return [res_once simulate {res_simulate [res_once extract {signoff_extract alf_res_hpo}] extracted}]
}

test res_resistance_against_hand {
    global res_tolerance
    lassign [res_default] width length count
    if {$res_tolerance >= 1.0 / $count} {
        error "a tolerance of $res_tolerance would not catch one segment of $count"
    }
    set measured [res_extracted]
    res_compare $measured [res_hand $count $width $length] $res_tolerance
    puts [format "      %.1f ohm extracted, %.1f ohm by hand" $measured [res_hand $count $width $length]]
}
test res_resistance_catches_a_missing_segment {
    global res_tolerance
    lassign [res_default] width length count
    expect_error {res_compare [res_extracted] \
        [res_hand [expr {$count - 1}] $width $length] $res_tolerance} \
        "measured * ohm is +*% from the hand figure *"
}
test res_resistance_catches_double_segments {
    global res_tolerance
    lassign [res_default] width length count
    expect_error {res_compare [res_extracted] \
        [res_hand [expr {2 * $count}] $width $length] $res_tolerance} \
        "measured * ohm is -*% from the hand figure *"
}

# The schematic has the same segments and heads, so it must agree closely.
test res_schematic_matches_extracted {
    global root
    set schematic [res_simulate [file join $root build netlists alf_res_hpo.spice] schematic]
    set extracted [res_extracted]
    if {abs($schematic / $extracted - 1.0) > 0.001} {
        error "the schematic gives $schematic ohm and the extracted tile $extracted ohm"
    }
}
