# ==============================================================================
# test_mismatch.tcl : mismatch sample statistics and matching constants
# ==============================================================================

source [file join $root study mismatch.tcl]

proc mismatch_case {name} {
    return [file join $::tests_dir cases $name]
}

proc mismatch_rows {name} {
    return [mismatch::samples [mismatch_case $name]]
}

proc mismatch_near {what got want} {
    if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
        error "$what is $got, expected $want"
    }
}

proc mismatch_extremes {statistics} {
    return [lmap key {least least_seed greatest greatest_seed} {dict get $statistics $key}]
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# VRP at code 3 over seeds 1 to 16 is 233.0, 231.5, 232.5, 234.0, 232.0,
# 232.5, 233.5, 231.0, 233.0, 232.0, 232.5, 233.5, 231.5, 233.0, 232.0 and
# 232.5 mV. They sum to 3720 mV, a mean of 232.5 mV. Their squared
# deviations are six of 0.25, four of 1 and two of 2.25, 10 mV² in all, so
# sigma is sqrt(10/15) = 0.8164966 mV, 0.35118% of the mean.
test mismatch_statistics_of_sixteen_seeds {
    set statistics [mismatch::statistics [mismatch_rows mismatch_samples.csv] \
        reference tt 1.2 vrp_mv_3 $mismatch::seeds]
    expect_equal "count" [dict get $statistics count] 16
    mismatch_near "mean (mV)" [dict get $statistics mean] 232.5
    mismatch_near "sigma (mV)" [dict get $statistics sigma] [expr {sqrt(10.0 / 15)}]
    mismatch_near "relative sigma" [dict get $statistics relative] [expr {sqrt(10.0 / 15) / 232.5}]
    expect_equal "extremes" [mismatch_extremes $statistics] {231.0 8 234.0 4}
}

# ss_hot 1.08 holds the same deviations 20 mV lower, asked with its supply
# written as 1.080.
test mismatch_statistics_pick_their_condition {
    set statistics [mismatch::statistics [mismatch_rows mismatch_samples.csv] \
        reference ss_hot 1.080 vrp_mv_3 $mismatch::seeds]
    mismatch_near "mean (mV)" [dict get $statistics mean] 212.5
    mismatch_near "sigma (mV)" [dict get $statistics sigma] [expr {sqrt(10.0 / 15)}]
}

test mismatch_failed_run_fails {
    set rows [mismatch_rows mismatch_failed.csv]
    expect_error {mismatch::statistics $rows reference tt 1.2 vrp_mv_3 $mismatch::seeds} \
        "reference tt 1.2 V seed 7 failed for vrp_mv_3"
}
test mismatch_missing_seed_fails {
    set rows [mismatch_rows mismatch_missing_seed.csv]
    expect_error {mismatch::statistics $rows reference tt 1.2 vrp_mv_3 $mismatch::seeds} \
        "reference tt 1.2 V has no vrp_mv_3 for seed 11"
}
test mismatch_seed_outside_the_list_fails {
    set rows [mismatch_rows mismatch_samples.csv]
    expect_error {mismatch::statistics $rows reference tt 1.2 vrp_mv_3 [lrange $mismatch::seeds 0 14]} \
        "reference tt 1.2 V has vrp_mv_3 for seed 16, which is not one of the seeds judged"
}
test mismatch_equal_samples_fail {
    set rows [lmap seed {1 2 3} {
        dict create set reference corner tt vdd 1.2 seed $seed figure vrp_mv_3 value 232.5
    }]
    expect_error {mismatch::statistics $rows reference tt 1.2 vrp_mv_3 {1 2 3}} \
        "reference tt 1.2 V has vrp_mv_3 232.5 at all 3 seeds, so the runs held no mismatch"
    lset rows 2 [dict replace [lindex $rows 2] value 232.6]
    mismatch_near "sigma (mV)" [dict get [mismatch::statistics $rows reference tt 1.2 vrp_mv_3 {1 2 3}] sigma] \
        [expr {0.1 / sqrt(3.0)}]
}
test mismatch_one_seed_fails {
    set rows [mismatch_rows mismatch_samples.csv]
    expect_error {mismatch::statistics $rows reference tt 1.2 vrp_mv_3 {1}} \
        "1 seeds are too few for a sigma of vrp_mv_3"
}

# ------------------------------------------------------------------------------
# Least and greatest
# ------------------------------------------------------------------------------

# IF is 4 uA at every seed but seed 3 at 3.9 uA and seed 12 at 4.2 uA. The
# swap case exchanges them, and the tie case holds 3.9 uA at seeds 4 and 13
# and 4.2 uA at seeds 6 and 10, rows from seed 16 down.
test mismatch_extremes_in_row_order {
    set statistics [mismatch::statistics [mismatch_rows mismatch_extremes_ab.csv] \
        input ss_hot 1.08 if_ua $mismatch::seeds]
    expect_equal "extremes" [mismatch_extremes $statistics] {3.9 3 4.2 12}
}
test mismatch_extremes_in_reverse_order {
    set statistics [mismatch::statistics [mismatch_rows mismatch_extremes_ba.csv] \
        input ss_hot 1.08 if_ua $mismatch::seeds]
    expect_equal "extremes" [mismatch_extremes $statistics] {3.9 3 4.2 12}
}
test mismatch_extremes_follow_the_values {
    set statistics [mismatch::statistics [mismatch_rows mismatch_extremes_swap.csv] \
        input ss_hot 1.08 if_ua $mismatch::seeds]
    expect_equal "extremes" [mismatch_extremes $statistics] {3.9 12 4.2 3}
}
test mismatch_extremes_tie_to_the_lower_seed {
    set statistics [mismatch::statistics [mismatch_rows mismatch_tie.csv] \
        input ss_hot 1.08 if_ua $mismatch::seeds]
    expect_equal "extremes" [mismatch_extremes $statistics] {3.9 4 4.2 6}
}

# ------------------------------------------------------------------------------
# Sample table
# ------------------------------------------------------------------------------

test mismatch_garbled_value_fails {
    expect_error {mismatch_rows mismatch_garbled.csv} \
        "*mismatch_garbled.csv line 11: column value is '233.o', neither a number nor failed"
}
test mismatch_missing_file_fails {
    expect_error {mismatch_rows mismatch_none.csv} "*mismatch_none.csv: no such file"
}
test mismatch_wrong_header_fails {
    expect_error {mismatch_rows mismatch_header.csv} \
        "*mismatch_header.csv line 2: the header is {set,corner,vdd,seed,value,figure}, not {set,corner,vdd,seed,figure,value}"
}
test mismatch_duplicate_row_fails {
    expect_error {mismatch_rows mismatch_twice.csv} \
        "*mismatch_twice.csv line 19: reference tt 1.2 V seed 5 vrp_mv_3 is given twice, first on line 7"
}

# ------------------------------------------------------------------------------
# Matching constants
# ------------------------------------------------------------------------------

test mismatch_kit_coefficients {
    set path [mismatch::kit_file]
    foreach {name value} {
        sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt   5.456e-03
        sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt   1.089e-02
        sw_mm_sky130_fd_pr__res_high_po          2.060e-02
        sw_mm_cmim                               4.700e-03
    } {
        expect_equal $name [mismatch::coefficient $path $name] $value
    }
}
test mismatch_absent_coefficient_fails {
    set path [mismatch::kit_file]
    expect_error {mismatch::coefficient $path sw_mm_vth0_sky130_fd_pr__nfet_01v8_ulvt} \
        "*models_global.spice: no line gives sw_mm_vth0_sky130_fd_pr__nfet_01v8_ulvt"
}
test mismatch_expression_coefficient_fails {
    expect_error {mismatch::coefficient [mismatch_case models_expression.spice] \
            sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt} \
        "*models_expression.spice line 4: sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt is '{5.456e-03\\*sw_mm_scale}', not a plain number"
}
test mismatch_coefficient_given_twice_fails {
    expect_error {mismatch::coefficient [mismatch_case models_twice.spice] \
            sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt} \
        "*models_twice.spice line 5: sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt is given again, first on line 3"
}

# 2 x 8 um in 4 fingers is 64 um², so sigma is the constant over 8.
test mismatch_device_sigma_by_hand {
    mismatch_near "sigma (V)" [mismatch::device_sigma 5.456e-3 2 8 4] [expr {5.456e-3 / 8}]
}
test mismatch_device_sigma_refuses_no_width {
    expect_error {mismatch::device_sigma 5.456e-3 0 8 4} "width '0' is not a positive number"
}
