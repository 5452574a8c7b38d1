# ==============================================================================
# test_transfer.tcl : SC converter bench measurement
# ==============================================================================

source [file join $root study transfer.tcl]

proc transfer_case {name} {
    return [file join $::tests_dir cases transfer_$name.txt]
}

# Each record is read once for all the tests.
proc transfer_average {name} {
    global transfer_averages
    if {![info exists transfer_averages($name)]} {
        set transfer_averages($name) [transfer::average [transfer_case $name] 1.2]
    }
    return $transfer_averages($name)
}

proc transfer_near {what got want} {
    if {abs($got - $want) > 1e-6 * abs($want)} {
        error "$what is $got, the hand figure is $want"
    }
}

proc transfer_verdicts {pairs} {
    set verdicts {}
    foreach {key verdict} $pairs {
        dict set verdicts $key $verdict
    }
    return $verdicts
}

# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

# The generator's deck pushes a current pulse of 4 (I + Icm) into XA and
# draws one of 4 (I - Icm) from XB on every phase edge. Each pulse averages
# a quarter of its height over a whole period, so i(vxa) averages I + Icm
# and i(vxb) -(I - Icm). I is 2 f C VRP of the run's table. VRP rests
# 1 mV above its average and dips by 4 mV with each pulse, a quarter of the
# dip on average. All sources are straight between corners that ngspice
# steps onto, so the trapezoid rule is exact and the figures must agree to
# one part in 1e6.
#   case                 MHz   periods   I uA         Icm uA   VRP V
set transfer_hand {
    sc_low_inside        500   10        12.2625      0.10     0.250
    sc_low_past          500   10        12.2375      0.10     0.250
    sc_high_inside       500   10        12.7375      0.10     0.250
    sc_high_past         500   10        12.7625      0.10     0.250
    sc_400               400   10        9.85         0.10     0.250
    sc_800               800   10        20.2        -0.20     0.250
    settle_slow          100   10        2.5          0.05     0.250
    settle_low_inside    800   10        19.822144    0.10     0.248
    settle_low_past      800   10        19.818176    0.10     0.248
    settle_high_inside   800   10        19.857856    0.10     0.248
    settle_high_past     800   10        19.861824    0.10     0.248
    eight_periods        500   8         12.2625      0.10     0.250
}

test transfer_averages_match_hand_figures {
    foreach {name frequency periods diff common vrp} $transfer_hand {
        set average [transfer_average $name]
        expect_equal "$name periods" [dict get $average periods] $periods
        transfer_near "$name frequency" [dict get $average freq_mhz] $frequency
        transfer_near "$name differential current" [dict get $average diff_ua] $diff
        transfer_near "$name common-mode current" [dict get $average common_ua] $common
        transfer_near "$name average VRP" [dict get $average vrp_v] $vrp
    }
}

# The record ends inside a current pulse, so an average that took in the
# parts of periods at its ends would be 2.3% low and fail the SC check.
test transfer_whole_record_average_is_off {
    set rows [edges::load [transfer_case sc_low_inside] 4]
    set from [lindex $rows 0 0]
    set to   [lindex $rows end 0]
    lassign [transfer::integrate $rows $from $to] p1 charge_a charge_b
    set diff [expr {($charge_a - $charge_b) / (2.0 * ($to - $from)) * 1e6}]
    if {abs($diff / 12.2625 - 1.0) < 0.02} {
        error "the whole record averages $diff uA, too near the 12.2625 uA of whole periods"
    }
}

# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

# A triangle of height 2 from 0 to 2 s holds 1.5 V s between 0.5 and 1.5 s.
test transfer_integrate_interpolates_the_span_ends {
    set rows {{0.0 0.0 1.0} {1.0 2.0 1.0} {2.0 0.0 1.0}}
    lassign [transfer::integrate $rows 0.5 1.5] triangle flat
    transfer_near "triangle" $triangle 1.5
    transfer_near "flat" $flat 1.0
}

test transfer_integrate_refuses_a_span_outside_the_record {
    set rows {{0.0 0.0} {1.0 2.0}}
    expect_error {transfer::integrate $rows -0.1 0.5} "*leaves the record*"
    expect_error {transfer::integrate $rows 0.5 1.1} "*leaves the record*"
    expect_error {transfer::integrate $rows 0.5 0.5} "*is empty"
}

# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

test transfer_seven_periods_fail {
    expect_error {transfer_average seven_periods} "*holds 7 whole periods of P1, fewer than 8"
}

test transfer_p1_that_never_switches_fails {
    expect_error {transfer_average p1_stuck} "P1 never switches through 0.6 V in *"
}

# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

test transfer_record_cut_inside_a_line_fails {
    expect_error {transfer_average cut_line} "*ends inside line 61, the record is cut"
}

# The cut leaves 2.482 of 2.48200000e-01, which is still a number.
test transfer_record_cut_inside_its_last_number_fails {
    expect_error {transfer_average cut_number} "*ends inside line 61, the record is cut"
}

test transfer_garbled_record_fails {
    expect_error {transfer_average garbled} "*line 40: '4.94500000e--05' is not a number"
}

test transfer_missing_record_fails {
    expect_error {transfer_average absent} "waveform * is missing"
}

test transfer_empty_record_fails {
    set path [file join [scratch_dir transfer_empty] wave.txt]
    close [open $path w]
    expect_error {transfer::average $path 1.2} "waveform * is empty"
}

# Only a header before the first row is read as comment.
test transfer_comment_between_rows_fails {
    set channel [open [transfer_case sc_low_inside]]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join [scratch_dir transfer_comment] wave.txt]
    set channel [open $path w]
    puts -nonewline $channel [join [linsert $lines 10 "# a note"] \n]
    close $channel
    expect_error {transfer::average $path 1.2} "*line 11 has 3 fields, not 8"
}

# Tcl's expr would read 010 as octal 8 and accept 0x10.
test transfer_values_read_as_decimals {
    set path [file join [scratch_dir transfer_decimal] wave.txt]
    set channel [open $path w]
    puts $channel "0.0 010\n1.0 010"
    close $channel
    expect_equal "value" [lindex [edges::load $path 1] 0 1] 10.0
    set channel [open $path w]
    puts $channel "0.0 0x10\n1.0 010"
    close $channel
    expect_error {edges::load $path 1} "*line 1: '0x10' is not a number"
}

test transfer_supply_must_be_positive {
    expect_error {transfer::average [transfer_case sc_low_inside] 0} "vdd '0' is not a positive number"
    expect_error {transfer::average [transfer_case sc_low_inside] x} "vdd 'x' is not a positive number"
}

# ------------------------------------------------------------------------------
# SC current
# ------------------------------------------------------------------------------

test transfer_sc_just_inside_passes {
    foreach {name ratio} {sc_low_inside 0.981 sc_high_inside 1.019} {
        set verdict [transfer::sc_compare [transfer_average $name] 50]
        transfer_near "$name ratio" [dict get $verdict ratio] $ratio
        expect_equal "$name verdict" [dict get $verdict met] 1
        transfer::require $verdict
    }
}

test transfer_sc_just_past_fails {
    foreach {name ratio current} {sc_low_past 0.979 12.2375 sc_high_past 1.021 12.7625} {
        set verdict [transfer::sc_compare [transfer_average $name] 50]
        transfer_near "$name ratio" [dict get $verdict ratio] $ratio
        expect_equal "$name verdict" [dict get $verdict met] 0
        expect_error {transfer::require $verdict} "the SC current is $current uA against\
            2 f Cf (VRP - VRN) = 12.5000 uA at 500.00 MHz, 50 fF and 0.2500 V, a ratio\
            of [format %.4f $ratio], off by more than 2%"
    }
}

test transfer_sc_refuses_bad_inputs {
    set average [transfer_average sc_low_inside]
    expect_error {transfer::sc_compare $average 0} "Cf '0' is not a positive number"
    expect_error {transfer::sc_compare $average -50} "Cf '-50' is not a positive number"
    expect_error {transfer::sc_compare [dict remove $average diff_ua] 50} "the average holds no figure diff_ua"
    expect_error {transfer::sc_compare [dict replace $average vrp_v 0.0] 50} "VRP - VRN '0.0' is not a positive number"
    expect_error {transfer::sc_compare [dict replace $average diff_ua NaN] 50} "*diff_ua 'NaN', not a finite number"
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

test transfer_settle_just_inside_passes {
    set slow [transfer_average settle_slow]
    foreach {name error} {settle_low_inside 0.0009 settle_high_inside -0.0009} {
        set verdict [transfer::settle [transfer_average $name] $slow]
        transfer_near "$name settle error" [dict get $verdict error] $error
        expect_equal "$name verdict" [dict get $verdict met] 1
        transfer::require $verdict
    }
}

test transfer_settle_just_past_fails_either_way {
    set slow [transfer_average settle_slow]
    foreach {name error figure} {settle_low_past 0.0011 49.9450 settle_high_past -0.0011 50.0550} {
        set verdict [transfer::settle [transfer_average $name] $slow]
        transfer_near "$name settle error" [dict get $verdict error] $error
        expect_equal "$name verdict" [dict get $verdict met] 0
        expect_error {transfer::require $verdict} "the transfer is $figure fF at 800.00 MHz and\
            50.0000 fF on the slow clock at 100.00 MHz, a settle error of\
            [format %.4f [expr {100.0 * $error}]]%, past 0.1%"
    }
}

test transfer_settle_refuses_a_broken_average {
    set slow [transfer_average settle_slow]
    expect_error {transfer::settle [dict remove [transfer_average settle_low_inside] freq_mhz] $slow} \
        "the average holds no figure freq_mhz"
    expect_error {transfer::settle [transfer_average settle_low_inside] [dict replace $slow diff_ua 0.0]} \
        "the slow-clock run transfers 0.0000 fF, not a positive charge"
}

# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------

# 400 MHz is 1.5% low and 800 MHz 1.0% high, so a signed pick would take
# 800 MHz.
test transfer_worst_sc_in_both_orders {
    set low  [transfer::sc_compare [transfer_average sc_400] 50]
    set high [transfer::sc_compare [transfer_average sc_800] 50]
    foreach pairs [list [list "400 MHz" $low "800 MHz" $high] [list "800 MHz" $high "400 MHz" $low]] {
        lassign [transfer::worst [transfer_verdicts $pairs]] key verdict
        expect_equal "worst" $key "400 MHz"
        transfer_near "worst ratio" [dict get $verdict ratio] 0.985
    }
    foreach pairs [list [list "400 MHz" $high "800 MHz" $low] [list "800 MHz" $low "400 MHz" $high]] {
        expect_equal "worst" [lindex [transfer::worst [transfer_verdicts $pairs]] 0] "800 MHz"
    }
}

test transfer_worst_settle_in_both_orders {
    set slow   [transfer_average settle_slow]
    set inside [transfer::settle [transfer_average settle_low_inside] $slow]
    set past   [transfer::settle [transfer_average settle_high_past] $slow]
    foreach pairs [list [list "ss_cold 1.08" $inside "ff_cold 1.2" $past] \
                        [list "ff_cold 1.2" $past "ss_cold 1.08" $inside]] {
        expect_equal "worst" [lindex [transfer::worst [transfer_verdicts $pairs]] 0] "ff_cold 1.2"
    }
    foreach pairs [list [list "ss_cold 1.08" $past "ff_cold 1.2" $inside] \
                        [list "ff_cold 1.2" $inside "ss_cold 1.08" $past]] {
        expect_equal "worst" [lindex [transfer::worst [transfer_verdicts $pairs]] 0] "ss_cold 1.08"
    }
}

test transfer_worst_tie_goes_to_the_first_key {
    set verdict [transfer::sc_compare [transfer_average sc_low_inside] 50]
    foreach pairs [list [list "550 MHz" $verdict "400 MHz" $verdict] \
                        [list "400 MHz" $verdict "550 MHz" $verdict]] {
        expect_equal "worst" [lindex [transfer::worst [transfer_verdicts $pairs]] 0] "400 MHz"
    }
}

test transfer_worst_refuses_broken_results {
    expect_error {transfer::worst {}} "there is no result to pick the worst from"
    expect_error {transfer::worst {one}} "*not a dictionary of verdicts"
    expect_error {transfer::worst {a {error 0.01} b {met 1}}} "result b holds no figure error"
    expect_error {transfer::require {ratio 0.9}} "the verdict holds no figure met"
}
