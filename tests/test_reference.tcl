# ==============================================================================
# test_reference.tcl : reference trim law, load drop and settling checks
# ==============================================================================

source [file join $root study reference_study.tcl]

proc trim_case {name} {
    return [file join $::tests_dir cases $name]
}

proc trim_rows {name kind} {
    return [trim::read [trim_case $name] $kind]
}

# ------------------------------------------------------------------------------
# Trim law
# ------------------------------------------------------------------------------

# Code 4 is 1.9% over IBIAS x 8/12 in the inside case and 2.1% in the past
# case, every other code is at the formula.
test trim_law_just_inside_tolerance {
    set law [trim::law [trim_rows trim_inside.csv trim] tt 1.2 10 0.02 sink_ua]
    expect_equal "met" [dict get $law met] 1
    expect_equal "worst code" [dict get $law worst_code] 4
    expect_near "worst error" [dict get $law worst_error] 0.019
}
test trim_law_just_past_tolerance {
    set law [trim::law [trim_rows trim_past.csv trim] tt 1.2 10 0.02 sink_ua]
    expect_equal "met" [dict get $law met] 0
    expect_equal "worst code" [dict get $law worst_code] 4
    expect_near "worst error" [dict get $law worst_error] 0.021
}

# Code 2 is 1.5% under and code 6 1.2% over. Reversed rows give the same
# worst code, and exchanging the sizes moves it to code 6.
test trim_law_worst_in_code_order {
    set law [trim::law [trim_rows trim_worst_ab.csv trim] tt 1.2 10 0.02 sink_ua]
    expect_equal "worst code" [dict get $law worst_code] 2
    expect_near "worst error" [dict get $law worst_error] -0.015
    expect_equal "met" [dict get $law met] 1
}
test trim_law_worst_in_reverse_order {
    set law [trim::law [trim_rows trim_worst_ba.csv trim] tt 1.2 10 0.02 sink_ua]
    expect_equal "worst code" [dict get $law worst_code] 2
    expect_near "worst error" [dict get $law worst_error] -0.015
}
test trim_law_worst_follows_the_larger_error {
    set law [trim::law [trim_rows trim_worst_swap.csv trim] tt 1.2 10 0.02 sink_ua]
    expect_equal "worst code" [dict get $law worst_code] 6
    expect_near "worst error" [dict get $law worst_error] 0.015
}

# Code 0 alone carries the error, so the range is off 15/8 by the same part.
test trim_range_just_inside_tolerance {
    set rows [trim_rows trim_inside.csv trim]
    set low  [trim::range $rows ss_hot 1.2 0.02 sink_ua]
    set high [trim::range $rows ff_cold 1.2 0.02 sink_ua]
    expect_near "ss_hot error" [dict get $low error] -0.019
    expect_near "ff_cold error" [dict get $high error] 0.019
    expect_equal "ss_hot met" [dict get $low met] 1
    expect_equal "ff_cold met" [dict get $high met] 1
}
test trim_range_just_past_tolerance {
    set rows [trim_rows trim_past.csv trim]
    set low  [trim::range $rows ss_hot 1.2 0.02 sink_ua]
    set high [trim::range $rows ff_cold 1.2 0.02 sink_ua]
    expect_near "ss_hot error" [dict get $low error] -0.021
    expect_near "ff_cold error" [dict get $high error] 0.021
    expect_equal "ss_hot met" [dict get $low met] 0
    expect_equal "ff_cold met" [dict get $high met] 0
}

test trim_range_missing_code_fails {
    set rows [trim_rows trim_missing_code.csv trim]
    expect_error {trim::range $rows tt 1.2 0.02 sink_ua} "tt 1.2 V has no row for code 5"
}
test trim_law_missing_code_fails {
    set rows [trim_rows trim_missing_code.csv trim]
    expect_error {trim::law $rows tt 1.2 10 0.02 sink_ua} "tt 1.2 V has no row for code 5"
}
test trim_law_missing_condition_fails {
    set rows [trim_rows trim_inside.csv trim]
    expect_error {trim::law $rows tt 1.08 10 0.02 sink_ua} "tt 1.08 V has no row for code 0"
}
test trim_table_garbled_fails {
    expect_error {trim_rows trim_garbled.csv trim} "*trim_garbled.csv line 6: column sink_ua is '7.2o3', not a number"
}
test trim_table_missing_fails {
    expect_error {trim_rows trim_none.csv trim} "*trim_none.csv: no such file"
}
test trim_table_of_the_wrong_kind_fails {
    expect_error {trim_rows trim_inside.csv load} "*trim_inside.csv line 2: the header is*"
}

# ------------------------------------------------------------------------------
# Load drop
# ------------------------------------------------------------------------------

# Every row moves by 1% but ss_cold 1.08 code 7, whose VRP of 180 mV moves by
# 4.9% in the inside case and 5.1% in the past case.
test load_drop_just_inside_limit {
    set drop [trim::drop [trim_rows load_inside.csv load] [fourteen_conditions] 0.05]
    set worst [dict get $drop worst]
    expect_equal "met" [dict get $drop met] 1
    expect_equal "worst" [list [dict get $worst corner] [dict get $worst vdd] [dict get $worst code]] \
        {ss_cold 1.08 7}
    expect_near "worst drop" [dict get $worst drop] 0.049
}
test load_drop_just_past_limit {
    set drop [trim::drop [trim_rows load_past.csv load] [fourteen_conditions] 0.05]
    set worst [dict get $drop worst]
    expect_equal "met" [dict get $drop met] 0
    expect_near "worst drop" [dict get $worst drop] 0.051
    expect_near "resistance (kohm)" [dict get $worst resistance] [expr {180 * 0.051 / 16}]
    expect_near "bound (kohm)" [dict get $worst bound] [expr {180 * 0.05 / 16}]
}

# ss_cold 1.08 code 7 moves 3% of 180 mV, 0.34 kohm, and ff_hot 1.2 code 0
# 4% of 320 mV, 0.8 kohm. The swap case exchanges the parts, so the worst
# drop and the largest resistance fall on different rows.
test load_drop_worst_in_row_order {
    set drop [trim::drop [trim_rows load_worst_ab.csv load] [fourteen_conditions] 0.05]
    set worst [dict get $drop worst]
    expect_equal "worst" [list [dict get $worst corner] [dict get $worst vdd] [dict get $worst code]] \
        {ff_hot 1.2 0}
    expect_near "worst drop" [dict get $worst drop] 0.04
    expect_near "largest resistance" [dict get $drop largest resistance] 0.8
}
test load_drop_worst_in_reverse_order {
    set drop [trim::drop [trim_rows load_worst_ba.csv load] [fourteen_conditions] 0.05]
    set worst [dict get $drop worst]
    expect_equal "worst" [list [dict get $worst corner] [dict get $worst vdd] [dict get $worst code]] \
        {ff_hot 1.2 0}
    expect_near "largest resistance" [dict get $drop largest resistance] 0.8
}
test load_drop_worst_follows_the_larger_drop {
    set drop [trim::drop [trim_rows load_worst_swap.csv load] [fourteen_conditions] 0.05]
    set worst [dict get $drop worst]
    set largest [dict get $drop largest]
    expect_equal "worst" [list [dict get $worst corner] [dict get $worst vdd] [dict get $worst code]] \
        {ss_cold 1.08 7}
    expect_near "worst drop" [dict get $worst drop] 0.04
    expect_equal "largest" [list [dict get $largest corner] [dict get $largest vdd] [dict get $largest code]] \
        {ff_hot 1.2 0}
    expect_near "largest resistance" [dict get $largest resistance] 0.6
}

test load_drop_missing_row_fails {
    set rows [trim_rows load_missing_row.csv load]
    expect_error {trim::drop $rows [fourteen_conditions] 0.05} "tt 1.2 V has no row for code 3"
}
test load_drop_extra_rows_fail {
    set rows [trim_rows load_inside.csv load]
    expect_error {trim::drop $rows {{tt 1.2}} 0.05} "the load table holds 104 rows outside the conditions judged"
}
test load_table_garbled_fails {
    expect_error {trim_rows load_garbled.csv load} "*load_garbled.csv line 45: column vrp_loaded_mv is '2o0.5', not a number"
}
test load_table_missing_fails {
    expect_error {trim_rows load_none.csv load} "*load_none.csv: no such file"
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Windows settle at 100 mV over a tail of four. A dip of 10 mV with an
# overshoot of 0.9 mV is inside 10%, and one of 1.1 mV is past it.
test settle_without_overshoot {
    set settle [trim::settle {104 90 95 98 99.5 100 100 100 100} 4 0.1]
    expect_near "dip" [dict get $settle dip] 10
    expect_near "overshoot" [dict get $settle overshoot] 0
    expect_equal "met" [dict get $settle met] 1
}
test settle_overshoot_just_inside_limit {
    set settle [trim::settle {104 90 96 100.9 100.3 100 100 100 100} 4 0.1]
    expect_near "ratio" [dict get $settle ratio] 0.09
    expect_equal "met" [dict get $settle met] 1
}
test settle_overshoot_just_past_limit {
    set settle [trim::settle {104 90 96 101.1 100.3 100 100 100 100} 4 0.1]
    expect_near "ratio" [dict get $settle ratio] 0.11
    expect_equal "met" [dict get $settle met] 0
}

# Two dips of 10 and 6 mV in either order. The deeper one is the dip, and
# the overshoot is taken after it only.
test settle_deeper_dip_first {
    set settle [trim::settle {90 100.5 94 99 100 100 100 100} 4 0.1]
    expect_near "dip" [dict get $settle dip] 10
    expect_equal "lowest window" [dict get $settle lowest] 0
    expect_near "overshoot" [dict get $settle overshoot] 0.5
}
test settle_deeper_dip_second {
    set settle [trim::settle {94 100.5 90 99 100 100 100 100} 4 0.1]
    expect_near "dip" [dict get $settle dip] 10
    expect_equal "lowest window" [dict get $settle lowest] 2
    expect_near "overshoot" [dict get $settle overshoot] 0
}

# Overshoots of 0.5 and 0.8 mV after the dip, in either order
test settle_highest_overshoot_in_either_order {
    foreach windows {{90 100.5 100.8 100 100 100 100} {90 100.8 100.5 100 100 100 100}} {
        set settle [trim::settle $windows 4 0.1]
        expect_near "overshoot of {$windows}" [dict get $settle overshoot] 0.8
    }
}

test settle_garbled_window_fails {
    expect_error {trim::settle {104 90 9o 100 100 100 100 100} 4 0.1} "window 2 is '9o', not a number"
}
test settle_without_dip_fails {
    expect_error {trim::settle {100 100 100 100 100 100} 4 0.1} "no window falls under*"
}
test settle_too_few_windows_fails {
    expect_error {trim::settle {90 100 100 100 100} 4 0.1} "5 windows are too few for a tail of 4"
}

# ------------------------------------------------------------------------------
# Probe copy and corner models
# ------------------------------------------------------------------------------

proc written_reference {} {
    set path [file join $::root build netlists alf_reference.spice]
    if {![file exists $path]} {
        error "$path is not built, run make netlists"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test reference_probe_copy_splices_each_branch {
    set copy [reference::probe_copy [written_reference]]
    foreach expected {
        {^\.subckt alf_reference_probe IREF T0 T1 T2 VRP VDD VSS$}
        {^XCO PG_PROBE IREF MOUT VSS sky130_fd_pr__nfet_01v8_lvt }
        {^VSINK\s+PG PG_PROBE\s+0$}
        {^XRR RP_PROBE VSS VSS alf_res_hpo$}
        {^VREPLICA\s+RP RP_PROBE\s+0$}
        {^XPFC X_PROBE PG DF VDD }
        {^VFEED\s+X_PROBE X\s+0$}
    } {
        if {![regexp -line -- $expected $copy]} {
            error "the probe copy has no line matching $expected"
        }
    }
}
test reference_probe_copy_refuses_a_moved_net {
    set text [regsub -line {^XRR(\s+)RP} [written_reference] {XRR\1RQ}]
    expect_error {reference::probe_copy $text} "XRR has 'RQ' at terminal 1, not RP"
}
test reference_probe_copy_refuses_another_cell {
    set text [regsub {\.subckt alf_reference } [written_reference] {.subckt alf_other }]
    expect_error {reference::probe_copy $text} "the netlist holds no single .subckt alf_reference line"
}

test reference_models_swap_the_passive_corner {
    set lines {
        {.include /kit/continuous/parameters_fet_ss.spice}
        {.include /kit/continuous/parameters_res_nom.spice}
        {.include /kit/continuous/parameters_cap_nom.spice}
        {.include /kit/rescap/res_typical__cap_typical.spice}
    }
    set swapped [list \
        {.include /kit/continuous/parameters_fet_ss.spice} \
        {.include /kit/continuous/parameters_res_high.spice} \
        {.include /kit/continuous/parameters_cap_high.spice} \
        {.include /kit/rescap/res_high__cap_high.spice}]
    expect_equal "swapped" [spice::swap $lines high high] $swapped
}
test reference_models_refuse_a_section_without_a_nominal_corner {
    expect_error {spice::swap {{.include /kit/parameters_fet_ss.spice}} low low} \
        "the section names no nominal resistor corner to replace"
}
test reference_section_refuses_a_nested_section {
    expect_error {spice::section ".lib ss\n.lib other.spice ff\n.endl ss\n" ss /kit} \
        "section ss calls section other.spice ff, which this reader does not follow"
}
test reference_section_refuses_a_missing_section {
    expect_error {spice::section ".lib tt\n.endl tt\n" ss /kit} "the kit library has no section ss"
}

test corners_carry_the_passive_corner {
    set corners [study::corners [file join $::root signoff pfm.limits.toml]]
    set tt  [lsearch -inline -exact -index 1 $corners tt]
    set hot [lsearch -inline -exact -index 1 $corners ss_hot]
    expect_equal "tt passives" [list [dict get $tt res] [dict get $tt cap]] {typ typ}
    expect_equal "ss_hot passives" [list [dict get $hot res] [dict get $hot cap]] {high high}
}
test corners_refuse_a_corner_without_name {
    set path [file join [scratch_dir reference_limits] nameless.toml]
    set channel [open $path w]
    puts -nonewline $channel "\[\[corner\]\]\nprocess = \"tt\"\ntemp = 27\n"
    close $channel
    expect_error {study::corners $path} "*: a corner has no name"
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# One DC run of the written cell at tt, 1.2 V, all eight codes, made by the
# first test that asks for it and read by the law and hand-figure tests.
set tt_cell_run ""
proc tt_cell_run {} {
    global tt_cell_run
    if {$tt_cell_run eq ""} {
        sizing::evaluate
        set corners [study::corners [file join $::root signoff pfm.limits.toml]]
        set base [file join $::root build reference_study test]
        file delete -force $base
        set tt_cell_run [reference::dc $corners {{tt 1.2}} 1 $base]
    }
    return $tt_cell_run
}

# the run judged as the study judges it
test reference_trim_law_of_the_cell_at_tt {
    lassign [tt_cell_run] trim_rows
    set path [file join $::root build reference_study test trim.csv]
    reference::csv $path [dict get $trim::tables trim] $trim_rows
    set law [trim::law [trim::read $path trim] tt 1.2 [sizing::value ibias] 0.02 sink_ua]
    if {![dict get $law met]} {
        error "code [dict get $law worst_code] is off by [dict get $law worst_error]"
    }
}

# The same run at the two ends of the corners, where the PMOS mirror has the
# least room and where the cascodes' drain voltages differ most.
test reference_trim_law_of_the_cell_at_the_extremes {
    sizing::evaluate
    set corners [study::corners [file join $::root signoff pfm.limits.toml]]
    set base [file join $::root build reference_study test_extremes]
    file delete -force $base
    set conditions {{ss_cold 1.08} {ff_hot 1.2}}
    lassign [reference::dc $corners $conditions 2 $base] trim_rows
    set path [file join $base trim.csv]
    reference::csv $path [dict get $trim::tables trim] $trim_rows
    set rows [trim::read $path trim]
    foreach name {sink_ua replica_ua} {
        set law [trim::errors $rows $conditions [sizing::value ibias] 0.02 $name]
        if {![dict get $law met]} {
            error "$name misses at [dict get $law worst]"
        }
    }
}

# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

proc startup_rows {name} {
    return [edges::load [file join $::tests_dir cases $name] 1]
}

# VRP is 0 V to 190 ns, 0.19 V to 290 ns and 0.2 V after, so the last
# sample outside 1% of 0.2 V is at 290 ns, 200 ns after VDD at 90%.
test startup_settle_after_a_step {
    set time [reference::settle_time [startup_rows startup_step.txt] 0.2 0.01 90]
    expect_near "settle time" $time 200
}

# One sample at 500 ns sits 0.99% or 1.01% over 0.2 V, the rest as above.
test startup_settle_just_inside_the_band {
    set time [reference::settle_time [startup_rows startup_inside.txt] 0.2 0.01 90]
    expect_near "settle time" $time 200
}
test startup_settle_just_past_the_band {
    set time [reference::settle_time [startup_rows startup_past.txt] 0.2 0.01 90]
    expect_near "settle time" $time 410
}

# Excursions of 2% over at 400 ns and 2% under at 600 ns, and the reverse.
# The later one decides in either order.
test startup_settle_takes_the_last_excursion_over_then_under {
    set time [reference::settle_time [startup_rows startup_over_under.txt] 0.2 0.01 90]
    expect_near "settle time" $time 510
}
test startup_settle_takes_the_last_excursion_under_then_over {
    set time [reference::settle_time [startup_rows startup_under_over.txt] 0.2 0.01 90]
    expect_near "settle time" $time 510
}

test startup_settle_refuses_a_run_that_ends_outside {
    expect_error {reference::settle_time [startup_rows startup_unsettled.txt] 0.2 0.01 90} \
        "VRP ends outside 1% of 0.2 V, so it has not settled"
}
test startup_settle_refuses_a_garbled_sample {
    expect_error {startup_rows startup_garbled.txt} "*startup_garbled.txt line 12: '0.1q9' is not a number"
}
test startup_settle_refuses_time_that_does_not_rise {
    expect_error {startup_rows startup_backwards.txt} "*startup_backwards.txt line 13: time does not rise"
}
test startup_settle_refuses_a_missing_file {
    expect_error {startup_rows startup_none.txt} "waveform *startup_none.txt is missing"
}

# ------------------------------------------------------------------------------
# Mismatch against the hand figure
# ------------------------------------------------------------------------------

# The hand figure takes gm/Id from one DC run of the written cell at tt,
# 1.2 V and the kit's matching constants, and the samples are those that the
# study wrote. The two agree within a factor of 1.5 at codes 0, 3 and 7.
test reference_mismatch_against_the_hand_figure {
    lassign [tt_cell_run] trim_rows load_rows currents rooms hands
    set samples [mismatch::samples [file join $::root doc reference_mismatch.csv]]
    set constants [reference::constants]
    foreach code {0 3 7} row [lmap code {0 3 7} {lsearch -inline -index 2 $trim_rows $code}] {
        set hand [reference::hand_sigma [dict get $hands $code] $code [lindex $row 5] $constants]
        set spread [mismatch::statistics $samples reference tt 1.2 vrp_mv_$code $mismatch::seeds]
        set ratio [expr {[dict get $spread relative] / [dict get $hand vrp]}]
        if {$ratio > $reference::hand_factor || $ratio < 1.0 / $reference::hand_factor} {
            error "code $code: samples give [format %.2f%% [expr {100 * [dict get $spread relative]}]],\
                hand [format %.2f%% [expr {100 * [dict get $hand vrp]}]]"
        }
    }
}
