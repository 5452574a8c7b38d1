# ==============================================================================
# test_sizing.tcl : sizing table, its two outputs and its figures
# ==============================================================================

source [file join $root sizing sizing.tcl]

proc sizing_devices {} {
    return [characterise::read_table [file join $::root sizing devices.tcl]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Table outputs
# ------------------------------------------------------------------------------

test sizing_writes_one_table_twice {
    sizing::evaluate
    set dir [scratch_dir sizing_outputs]
    sizing::write_spice [file join $dir params.spice]
    sizing::write_tcl   [file join $dir params.tcl]
    set spice [dict create]
    foreach {line name value} [regexp -all -inline -line {^\.param\s+(\S+)\s+=\s+(\S+)} \
            [read_text [file join $dir params.spice]]] {
        dict set spice $name $value
    }
    set reader [interp create]
    $reader eval [list source [file join $dir params.tcl]]
    foreach name $sizing::order {
        expect_equal "$name in params.spice" [dict get $spice $name] [sizing::value $name]
        expect_equal "$name in params.tcl" [$reader eval [list set sizing($name)]] \
            [sizing::value $name]
    }
    expect_equal "alf_xpair_n tile" [$reader eval {set tile(alf_xpair_n)}] \
        [list W [sizing::value ring_keeper_w] L [sizing::value ring_l] U 2]
    interp delete $reader
}

test sizing_keeps_an_unchanged_file {
    set dir [scratch_dir sizing_unchanged]
    set path [file join $dir params.tcl]
    sizing::write_tcl $path
    file mtime $path 1000000000
    sizing::write_tcl $path
    expect_equal "modification time" [file mtime $path] 1000000000
}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test sizing_refuses_a_value_set_twice {
    expect_error {sizing::row ring_l 0.5 um} "sizing value ring_l is set twice"
}

test sizing_refuses_an_unknown_value {
    expect_error {sizing::value ring_length} "sizing value ring_length does not exist"
}

test sizing_refuses_a_missing_device_figure {
    set devices [dict remove [sizing_devices] res_high_po_0p69,ohm_per_square,ss_hot]
    expect_error {sizing::span $devices ss_hot} "*has no figure res_high_po_0p69,ohm_per_square,ss_hot"
}

test sizing_refuses_a_non_numeric_result {
    set saved [list $sizing::table $sizing::order]
    sizing::row broken {"wide"} um
    set code [catch {sizing::evaluate} message]
    lassign $saved sizing::table sizing::order
    if {!$code || ![string match "*broken*" $message]} {
        error "a word as a value was taken: $message"
    }
}

# ------------------------------------------------------------------------------
# Figures against hand values
# ------------------------------------------------------------------------------

# x = 0.1 / (Rin IF) with IF fixed, and Rin follows the sheet resistance.
# At tt that is the target 0.30. At ss_hot the sheet is 382.4 ohm against
# 325.0 ohm, so x falls to 0.30 x 325.0 / 382.4.
test sizing_span_at_tt_and_ss_hot {
    set devices [sizing_devices]
    sizing::evaluate
    set tt [sizing::span $devices tt]
    set hot [sizing::span $devices ss_hot]
    if {abs($tt - 0.30) > 0.001} {
        error "x at tt is $tt"
    }
    set hand [expr {0.30 * 324.972 / 382.377}]
    if {abs($hot - $hand) > 0.002} {
        error "x at ss_hot is $hot, hand [format %.4f $hand]"
    }
}

# The slow corner needs the highest code and the fast corner the lowest,
# and tt sits at the code that the table centres.
test sizing_trim_codes_at_both_ends {
    set devices [sizing_devices]
    sizing::evaluate
    expect_equal "code at tt" [sizing::best_code $devices tt] [sizing::value trim_code_tt]
    expect_equal "code at ss_hot" [sizing::best_code $devices ss_hot] 7
    expect_equal "code at ff_cold" [sizing::best_code $devices ff_cold] 0
}

# VRP - VRN = IR x RR = 10 uA x 8/11 x 32 kohm = 232.73 mV at the tt code,
# and Cf + Cp/2 = IF / (2 fc (VRP - VRN)) = 10.417 uA / (2 x 475 MHz x
# 232.73 mV) = 47.11 fF, with IF = 0.1 V / (32 kohm x 0.30). Cp/2 is the
# drain junction of one 14 um switch, 14 x 0.1375 = 1.925 fF, so Cf is
# 45.19 fF.
test sizing_reference_voltage_against_hand {
    sizing::evaluate
    set vref [sizing::value vref]
    if {abs($vref - 232.73) > 0.01} {
        error "VRP - VRN is $vref mV"
    }
    set cap [sizing::value cap_feedback]
    if {abs($cap - 45.19) > 0.01} {
        error "Cf is $cap fF"
    }
}

# ------------------------------------------------------------------------------
# Band ratios
# ------------------------------------------------------------------------------

# A frequency that the study cannot give, such as f(IMIN) under the start
# current, stands in for the ratio on either side, so the band bound prints
# it as unmet instead of failing the report.
test sizing_ratio_passes_a_reason_on_either_side {
    expect_equal "ratio" [sizing::ratio 290.0 300.0] 0.967
    expect_equal "numerator" [expr {[sizing::ratio "no start" 300.0] eq "no start"}] 1
    expect_equal "denominator" [expr {[sizing::ratio 290.0 "no start"] eq "no start"}] 1
}
