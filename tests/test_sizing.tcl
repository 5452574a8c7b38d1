# ==============================================================================
# test_sizing.tcl : sizing table, its two outputs and its figures
# ==============================================================================

source [file join $root sizing sizing.tcl]

proc sizing_devices {} {
    return [characterise::read_table [file join $::root sizing devices.tcl]]
}

proc sizing_case {name} {
    return [file join $::tests_dir cases $name]
}

proc expect_relative {what got want tolerance} {
    if {![string is double -strict $got] || abs($got / $want - 1.0) > $tolerance} {
        error "$what is $got, expected $want within [expr {100.0 * $tolerance}]%"
    }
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
# and tt sits at the code that the table centres. A reference table at the
# formula gives the formula's codes at both supplies.
test sizing_trim_codes_at_both_ends {
    set devices [sizing_devices]
    sizing::evaluate
    set voltages [sizing::reference_voltages [sizing_case sizing_reference_formula.csv]]
    foreach {condition code} [list {tt 1.2} [sizing::value trim_code_tt] {ss_hot 1.08} 7 \
            {ff_cold 1.2} 0 {ss_cold 1.08} 6] {
        expect_equal "code at $condition" [sizing::predicted_code $devices $voltages $condition] $code
        expect_equal "formula code at $condition" [sizing::best_code $devices [lindex $condition 0]] $code
    }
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

# ------------------------------------------------------------------------------
# Measured reference
# ------------------------------------------------------------------------------

# At the formula, VRP = IR x 32 kohm x the resistor ratio gives the
# formula's centre at every condition and code.
test sizing_centre_at_the_formula {
    set devices [sizing_devices]
    sizing::evaluate
    set voltages [sizing::reference_voltages [sizing_case sizing_reference_formula.csv]]
    foreach condition [bounds::conditions] {
        foreach code {0 1 2 3 4 5 6 7} {
            expect_relative "fc at $condition code $code" \
                [sizing::measured_centre $devices $voltages $condition $code] \
                [sizing::centre $devices [lindex $condition 0] $code] 1e-6
        }
    }
}

# At ss_hot the formula gives at code 7
#   fc = 475 x 15/11 / (382.377/324.972 x 1.1534) = 477.3 MHz,
# with Cf + Cp/2 = 2.2273 x 4.604^2 + 4 x 0.2832 x 4.604 + 1.925 = 54.34 fF
# against 47.11 fF at tt. VRP 5% over the formula at every code of ss_hot
# 1.08 gives 477.3 / 1.05 = 454.5 MHz there. Code 7 is already the top code,
# so the prediction stays at 7, and ss_hot 1.2 keeps 477.3 MHz.
test sizing_centre_falls_with_a_high_vrp {
    set devices [sizing_devices]
    sizing::evaluate
    set formula [sizing::reference_voltages [sizing_case sizing_reference_formula.csv]]
    set high    [sizing::reference_voltages [sizing_case sizing_reference_high.csv]]
    set band [sizing::measured_band $devices $high {ss_hot 1.08}]
    expect_equal "code at ss_hot 1.08" [dict get $band code] 7
    expect_relative "fc at ss_hot 1.08" [dict get $band fc] 454.5 0.001
    expect_relative "fc against the formula table" [dict get $band fc] \
        [expr {[sizing::measured_centre $devices $formula {ss_hot 1.08} 7] / 1.05}] 1e-6
    expect_relative "fc at ss_hot 1.2" [dict get [sizing::measured_band $devices $high {ss_hot 1.2}] fc] \
        477.3 0.001
}

test sizing_reference_missing_condition_fails {
    expect_error {sizing::reference_voltages [sizing_case sizing_reference_missing.csv]} \
        "*ss_hot 1.08 V has no row for code 0"
}

test sizing_reference_garbled_fails {
    expect_error {sizing::reference_voltages [sizing_case sizing_reference_garbled.csv]} \
        "*line 6: column vrp_mv is '232.7o7273', not a number"
}

test sizing_reference_extra_condition_fails {
    expect_error {sizing::reference_voltages [sizing_case sizing_reference_extra.csv]} \
        "*holds 8 rows outside the 14 conditions"
}

test sizing_reference_missing_file_fails {
    expect_error {sizing::reference_voltages [sizing_case sizing_reference_absent.csv]} \
        "*sizing_reference_absent.csv: no such file"
}

# ------------------------------------------------------------------------------
# Mismatch budget
# ------------------------------------------------------------------------------

# VRP 0.7%, IF 0.5%, Rin 0.5% and Cf 0.1% add to 1.0%, and the parts IR
# and RR of VRP are not added again. At 480 MHz that is 4.80 MHz, against a
# third of 14.43 MHz, 4.81 MHz, and of 14.37 MHz, 4.79 MHz.
proc budget_items {} {
    return [list \
        {name VRP source samples sigma 0.007 part {}} \
        {name IR  source samples sigma 0.006 part VRP} \
        {name RR  source kit     sigma 0.003 part VRP} \
        {name IF  source samples sigma 0.005 part {}} \
        {name Rin source kit     sigma 0.005 part {}} \
        {name Cf  source kit     sigma 0.001 part {}}]
}

test sizing_budget_just_inside_limit {
    set judgement [sizing::budget [budget_items] 480.0 {{ss_cold 1.08} 14.43 {ss_hot 1.08} 20.0}]
    expect_relative "total" [dict get $judgement total] 0.01 1e-9
    expect_relative "sigma" [dict get $judgement sigma] 4.80 1e-9
    expect_relative "limit" [dict get $judgement limit] 4.81 1e-9
    expect_equal "met" [dict get $judgement met] 1
}

test sizing_budget_just_past_limit {
    set judgement [sizing::budget [budget_items] 480.0 {{ss_cold 1.08} 14.37 {ss_hot 1.08} 20.0}]
    expect_relative "limit" [dict get $judgement limit] 4.79 1e-9
    expect_equal "met" [dict get $judgement met] 0
}

# The least margin is picked whichever ss corner holds it and whatever the
# order of the margins.
test sizing_budget_least_margin_in_both_orders {
    foreach {margins condition} {
        {{ss_cold 1.08} 14.37 {ss_hot 1.08} 20.0} {ss_cold 1.08}
        {{ss_hot 1.08} 20.0 {ss_cold 1.08} 14.37} {ss_cold 1.08}
        {{ss_cold 1.08} 20.0 {ss_hot 1.08} 14.37} {ss_hot 1.08}
        {{ss_hot 1.08} 14.37 {ss_cold 1.08} 20.0} {ss_hot 1.08}
    } {
        set judgement [sizing::budget [budget_items] 480.0 $margins]
        expect_equal "condition of {$margins}" [dict get $judgement condition] $condition
        expect_equal "margin of {$margins}" [dict get $judgement margin] 14.37
        expect_equal "met of {$margins}" [dict get $judgement met] 0
    }
}

test sizing_budget_refuses_a_word_for_a_sigma {
    set items [budget_items]
    lset items 3 [dict replace [lindex $items 3] sigma failed]
    expect_error {sizing::budget $items 480.0 {{ss_hot 1.08} 20.0}} \
        "*item IF has sigma 'failed'*"
}

test sizing_sampled_code_ties_to_the_higher {
    foreach {code sampled} {0 0 1 0 2 3 3 3 4 3 5 7 6 7 7 7} {
        expect_equal "sampled code of $code" [sizing::sampled_code $code] $sampled
    }
}

# Rin is the tile of 4 segments of 0.69 x 15.7 um, so each resistor has
#   s = 2.06e-2 / sqrt(0.69 x 15.7 x 4) = 3.1294e-3,
# which is also the RR item. The input resistors carry (0.45 - 0.3) V /
# 32 kohm = 4.6875 uA each, so the Rin item is
#   4.6875 uA x sqrt(2) x 3.1294e-3 / (2 x 10.417 uA) = 9.958e-4.
# The Cf plate has a side of 4.6 um, so the Cf item is
#   4.7e-3 / 4.6 / sqrt(2) = 7.225e-4.
# The sample case steps each figure by a fixed part of its mean, 0.5% for
# VRP, 0.4% for IR and 0.75% for IF, so its sigmas are those steps x
# sqrt(16/15) = 1.03280.
test sizing_mismatch_items_against_hand {
    sizing::evaluate
    set samples [mismatch::samples [sizing_case sizing_samples.csv]]
    set items [sizing::mismatch_items $samples [mismatch::kit_file] 7]
    set sigmas {}
    set parts  {}
    foreach item $items {
        dict set sigmas [dict get $item name] [dict get $item sigma]
        dict set parts  [dict get $item name] [dict get $item part]
    }
    expect_relative "VRP" [dict get $sigmas VRP] [expr {0.005 * 1.03280}] 1e-4
    expect_relative "IR" [dict get $sigmas IR] [expr {0.004 * 1.03280}] 1e-4
    expect_relative "RR" [dict get $sigmas RR] 3.1294e-3 1e-4
    expect_relative "IF" [dict get $sigmas IF] [expr {0.0075 * 1.03280}] 1e-4
    expect_relative "Rin" [dict get $sigmas Rin] 9.958e-4 1e-3
    expect_relative "Cf" [dict get $sigmas Cf] 7.225e-4 1e-3
    expect_equal "parts" [dict values $parts] {{} VRP VRP {} {} {}}
}

test sizing_budget_fails_on_a_failed_run {
    sizing::evaluate
    set samples [mismatch::samples [sizing_case sizing_samples_failed.csv]]
    expect_error {sizing::mismatch_items $samples [mismatch::kit_file] 7} \
        "*ss_hot 1.08 V seed 9 failed for vrp_mv_7"
}
