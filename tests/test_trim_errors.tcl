# ==============================================================================
# test_trim_errors.tcl : trim law at every code of every condition
# ==============================================================================

source [file join $root study trim.tcl]

proc errors_rows {name} {
    return [trim::read [file join $::tests_dir cases $name] trim]
}

proc errors_worst {errors} {
    set worst [dict get $errors worst]
    return [list [dict get $worst corner] [dict get $worst vdd] [dict get $worst code]]
}

# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

# Every code of the fourteen conditions is at IBIAS x 8/(8 + code) but
# ss_cold 1.08 code 5, which is 1.9% high in the inside case and 2.1% in
# the past case.
test trim_errors_just_inside_tolerance {
    set errors [trim::errors [errors_rows errors_inside.csv] [fourteen_conditions] 10 0.02 sink_ua]
    expect_equal "met" [dict get $errors met] 1
    expect_equal "worst" [errors_worst $errors] {ss_cold 1.08 5}
    expect_near "worst error" [dict get $errors worst error] 0.019
}
test trim_errors_just_past_tolerance {
    set errors [trim::errors [errors_rows errors_past.csv] [fourteen_conditions] 10 0.02 replica_ua]
    expect_equal "met" [dict get $errors met] 0
    expect_equal "worst" [errors_worst $errors] {ss_cold 1.08 5}
    expect_near "worst error" [dict get $errors worst error] 0.021
    expect_equal "ss_cold 1.08 met" [dict get $errors conditions {ss_cold 1.08} met] 0
    expect_equal "ss_cold 1.2 met" [dict get $errors conditions {ss_cold 1.2} met] 1
}

# ------------------------------------------------------------------------------
# Worst
# ------------------------------------------------------------------------------

# tt_hot 1.2 code 1 is 1.8% low and ff_cold 1.08 code 6 1.5% high. Reversed
# rows give the same worst, and exchanging the sizes moves it to ff_cold.
test trim_errors_worst_in_row_order {
    set errors [trim::errors [errors_rows errors_worst_ab.csv] [fourteen_conditions] 10 0.02 sink_ua]
    expect_equal "worst" [errors_worst $errors] {tt_hot 1.2 1}
    expect_near "worst error" [dict get $errors worst error] -0.018
    expect_equal "ff_cold 1.08 worst code" [dict get $errors conditions {ff_cold 1.08} worst_code] 6
    expect_near "ff_cold 1.08 worst error" [dict get $errors conditions {ff_cold 1.08} worst_error] 0.015
}
test trim_errors_worst_in_reverse_order {
    set errors [trim::errors [errors_rows errors_worst_ba.csv] [fourteen_conditions] 10 0.02 sink_ua]
    expect_equal "worst" [errors_worst $errors] {tt_hot 1.2 1}
    expect_near "worst error" [dict get $errors worst error] -0.018
}
test trim_errors_worst_follows_the_larger_error {
    set errors [trim::errors [errors_rows errors_worst_swap.csv] [fourteen_conditions] 10 0.02 sink_ua]
    expect_equal "worst" [errors_worst $errors] {ff_cold 1.08 6}
    expect_near "worst error" [dict get $errors worst error] 0.018
}

# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

test trim_errors_missing_condition_fails {
    set rows [errors_rows errors_missing_condition.csv]
    expect_error {trim::errors $rows [fourteen_conditions] 10 0.02 sink_ua} \
        "ff_hot 1.08 V has no row for code 0"
}
test trim_errors_extra_condition_fails {
    set rows [errors_rows errors_extra_condition.csv]
    expect_error {trim::errors $rows [fourteen_conditions] 10 0.02 sink_ua} \
        "the trim table holds 8 rows outside the conditions judged"
}
test trim_errors_garbled_table_fails {
    expect_error {errors_rows errors_garbled.csv} \
        "*errors_garbled.csv line 37: column replica_ua is '8.0o0000', not a number"
}
test trim_errors_without_conditions_fail {
    set rows [errors_rows errors_inside.csv]
    expect_error {trim::errors $rows {} 10 0.02 sink_ua} "no condition was given for the trim errors"
}
test trim_errors_of_a_voltage_column_fail {
    set rows [errors_rows errors_inside.csv]
    expect_error {trim::errors $rows [fourteen_conditions] 10 0.02 vrp_mv} \
        "vrp_mv is not a current of the trim law, sink_ua or replica_ua"
}
