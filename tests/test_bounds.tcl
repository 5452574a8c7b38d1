# ==============================================================================
# test_bounds.tcl : ring study curves and the control range bounds
# ==============================================================================

source [file join $root sizing bounds.tcl]

proc study_case {name} {
    return [file join $::tests_dir cases $name]
}

# writes a small study into a scratch folder and returns its path
proc study_text {name text} {
    set path [file join [scratch_dir study_$name] $name.csv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc study_result {results bound condition} {
    foreach result $results {
        if {[dict get $result bound] eq $bound
                && [dict get $result condition] eq $condition} {
            return $result
        }
    }
    error "no $bound result for $condition"
}

proc expect_bound {results bound condition measured met} {
    set result [study_result $results $bound $condition]
    set got [dict get $result measured]
    if {[string is double -strict $measured]} {
        if {![string is double -strict $got] || abs($got - $measured) > 1e-9} {
            error "$bound of $condition measured $got, expected $measured"
        }
    } elseif {$got ne $measured} {
        error "$bound of $condition measured '$got', expected '$measured'"
    }
    expect_equal "$bound of $condition met" [dict get $result met] $met
}

proc bounds_near {what got want} {
    if {![string is double -strict $got] || abs($got - $want) > 1e-9} {
        error "$what is $got, expected $want"
    }
}

proc unmet_bounds {results} {
    set unmet {}
    foreach result $results {
        if {![dict get $result met]} {
            lappend unmet "[dict get $result bound] [dict get $result condition]"
        }
    }
    return $unmet
}

set study_settle {{ss_cold 1.08} 0.0009 {ff_cold 1.2} -0.0009}

# ------------------------------------------------------------------------------
# Start current and interpolation
# ------------------------------------------------------------------------------

test curve_start_after_stopped_points {
    expect_equal "start" [curve::start {{10 0 0} {20 180 1} {30 300 1}}] 20
}
test curve_start_above_a_stop_inside_the_sweep {
    expect_equal "start" [curve::start {{40 420 1} {10 50 1} {20 0 0} {30 300 1}}] 30
}
test curve_start_fails_when_the_top_point_stops {
    expect_error {curve::start {{10 0 0} {20 180 1} {30 0 0}}} "no start"
}
test curve_start_fails_when_nothing_starts {
    expect_error {curve::start {{10 0 0} {20 0 0}}} "no start"
}

# Between 20 uA at 180 MHz and 30 uA at 300 MHz, 25 uA gives 240 MHz.
test curve_freq_interpolates {
    set points {{10 0 0} {20 180 1} {30 300 1}}
    bounds_near "f(25)" [curve::freq_at $points 25] 240
    bounds_near "f(20)" [curve::freq_at $points 20] 180
}
test curve_freq_below_start_is_no_start {
    set points {{10 0 0} {20 180 1} {30 300 1}}
    expect_error {curve::freq_at $points 15} "no start"
    expect_error {curve::freq_at $points 5} "no start"
}
test curve_freq_above_range_names_the_current {
    expect_error {curve::freq_at {{10 0 0} {20 180 1} {30 300 1}} 35} \
        "current 35 uA is above the highest measured, 30 uA"
}

# 240 MHz lies halfway from 180 to 300 MHz, at 25 uA. The first crossing of
# a curve that dips is taken.
test curve_current_interpolates {
    bounds_near "I(240)" [curve::current_at {{10 0 0} {20 180 1} {30 300 1}} 240] 25
    bounds_near "I(250)" [curve::current_at {{10 200 1} {20 300 1} {30 250 1} {40 400 1}} 250] 15
}
test curve_current_never_reached_names_the_highest {
    expect_error {curve::current_at {{10 0 0} {20 180 1} {30 300 1}} 400} \
        "the curve never reaches 400 MHz, the highest measured is 300 MHz"
}
test curve_current_below_the_start_frequency_fails {
    expect_error {curve::current_at {{10 0 0} {20 180 1} {30 300 1}} 100} \
        "the ring starts at 180 MHz, above 100 MHz"
}

# ------------------------------------------------------------------------------
# Slope
# ------------------------------------------------------------------------------

# f = 50 + 3 I + 0.02 I^2 on an uneven grid. Any three points of a quadratic
# give the quadratic itself, so the slope at 200 MHz is 3 + 0.04 I there.
test curve_slope_of_a_quadratic_is_exact {
    set points [lmap current {5 12 20 33 47 70} {
        list $current [expr {50 + 3.0 * $current + 0.02 * $current ** 2}] 1
    }]
    set current [curve::current_at $points 200]
    bounds_near "slope at 200 MHz" [curve::slope_at $points 200] \
        [expr {3 + 0.04 * $current}]
}

# The steep curve of study_slopes_ab.csv, tt 1.2, is f = 6 I + I^2 / 10.
# 475 MHz lies halfway from 400 MHz at 40 uA to 550 MHz at 50 uA, at 45 uA,
# where the slope is 6 + 45 / 5 = 15 MHz/uA.
test curve_slope_of_the_steep_case {
    set points [dict get [curve::read [study_case study_slopes_ab.csv]] {tt 1.2}]
    bounds_near "slope at 400 MHz" [curve::slope_at $points 400] 14
    bounds_near "slope at 475 MHz" [curve::slope_at $points 475] 15
    bounds_near "slope at 550 MHz" [curve::slope_at $points 550] 16
}
test curve_slope_needs_three_started_points {
    expect_error {curve::slope_at {{10 0 0} {20 180 1} {30 300 1}} 200} \
        "the slope needs three started points, the curve has 2"
}

# ------------------------------------------------------------------------------
# Reading the study
# ------------------------------------------------------------------------------

# ss_cold 1.08 starts at 20 uA, at 12 x (20 - 8) = 144 MHz.
test curve_read_keys_and_sorts {
    set curves [curve::read [study_case study_limits.csv]]
    expect_equal "conditions" [dict size $curves] 14
    expect_equal "ss_cold 1.08" [lrange [dict get $curves {ss_cold 1.08}] 0 1] \
        {{10.0 0.0 0} {20.0 144.0 1}}
}
test curve_read_ignores_row_order {
    set forward  [curve::read [study_case study_slopes_ab.csv]]
    set backward [curve::read [study_case study_slopes_ba.csv]]
    foreach condition [dict keys $forward] {
        expect_equal $condition [dict get $backward $condition] [dict get $forward $condition]
    }
}
# The current 010 reads as 10 uA, not as octal 8.
test curve_read_takes_columns_in_any_order {
    set path [study_text columns "started,freq_mhz,vdd,corner,current_ua\n1,300,1.20,tt,30\n0,0,1.2,tt,010\n"]
    expect_equal "tt 1.2" [dict get [curve::read $path] {tt 1.2}] {{10.0 0.0 0} {30.0 300.0 1}}
}
test curve_missing_column_fails {
    expect_error {curve::read [study_case study_missing_column.csv]} \
        "*study_missing_column.csv line 1: header lacks column started"
}
test curve_unknown_column_fails {
    set path [study_text unknown "corner,vdd,current_ua,freq_mhz,started,temp\n"]
    expect_error {curve::read $path} "*unknown.csv line 1: unknown column 'temp'"
}

# The header is line 1 and each condition has six rows, so tt_hot 1.2, the
# third, holds lines 14 to 19 and its 40 uA point is line 17.
test curve_non_numeric_frequency_fails {
    expect_error {curve::read [study_case study_bad_frequency.csv]} \
        "*study_bad_frequency.csv line 17: freq_mhz '4o8' is not a number"
}
test curve_empty_file_fails {
    expect_error {curve::read [study_case study_empty.csv]} "*study_empty.csv: the file is empty"
}
test curve_missing_file_fails {
    expect_error {curve::read [study_case study_nothing.csv]} "*study_nothing.csv: no such file"
}
test curve_header_without_rows_fails {
    set path [study_text header "corner,vdd,current_ua,freq_mhz,started\n"]
    expect_error {curve::read $path} "*header.csv: no rows after the header on line 1"
}
test curve_wrong_field_count_fails {
    set path [study_text fields "corner,vdd,current_ua,freq_mhz,started\ntt,1.2,10,60\n"]
    expect_error {curve::read $path} "*fields.csv line 2: 4 fields, the header has 5"
}
test curve_started_other_than_0_or_1_fails {
    set path [study_text started "corner,vdd,current_ua,freq_mhz,started\ntt,1.2,10,60,yes\n"]
    expect_error {curve::read $path} "*started.csv line 2: started 'yes' is not 0 or 1"
}
test curve_started_point_without_frequency_fails {
    set path [study_text zero "corner,vdd,current_ua,freq_mhz,started\ntt,1.2,10,0,1\n"]
    expect_error {curve::read $path} "*zero.csv line 2: a started point has freq_mhz 0"
}
test curve_stopped_point_with_frequency_fails {
    set path [study_text stopped "corner,vdd,current_ua,freq_mhz,started\ntt,1.2,10,60,0\n"]
    expect_error {curve::read $path} "*stopped.csv line 2: a point that did not start has freq_mhz 60, expected 0"
}
test curve_negative_current_fails {
    set path [study_text negative "corner,vdd,current_ua,freq_mhz,started\ntt,1.2,-10,60,1\n"]
    expect_error {curve::read $path} "*negative.csv line 2: current_ua -10 is negative"
}
test curve_non_numeric_vdd_fails {
    set path [study_text vdd "corner,vdd,current_ua,freq_mhz,started\ntt,1.2V,10,60,1\n"]
    expect_error {curve::read $path} "*vdd.csv line 2: vdd '1.2V' is not a number"
}
test curve_repeated_current_fails {
    set path [study_text repeated "corner,vdd,current_ua,freq_mhz,started\ntt,1.2,10,60,1\ntt,1.20,10.0,61,1\n"]
    expect_error {curve::read $path} \
        "*repeated.csv line 3: a second row of tt 1.2 at 10 uA, the first is on line 2"
}

# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

# study_limits.csv runs at f = 12 x (I - I0). At IMIN 30 uA and IT 40 uA the
# binding conditions are ss_cold 1.08 (I0 8, start 20 uA), reaching
# 12 x 62 = 744 MHz at 70 uA, and ff_cold 1.2 (I0 2), at 12 x 28 = 336 MHz at
# 30 uA and 12 x 68 = 816 MHz at 70 uA.
test bounds_all_met_at_the_design_point {
    set results [bounds::check [study_case study_limits.csv] 30 40 $study_settle]
    expect_equal "results" [llength $results] 37
    expect_equal "unmet" [unmet_bounds $results] {}
    expect_bound $results start      {ss_cold 1.08} 20  1
    expect_bound $results reach_high {ss_cold 1.08} 744 1
    expect_bound $results reach_low  {ff_cold 1.2}  336 1
    expect_bound $results settle     {ff_cold 1.2}  -0.0009 1
}

# Only ss_cold 1.08 starts at 20 uA and needs IMIN of 26 uA, the others
# start at 10 uA and need 13 uA.
test bounds_start_just_past {
    set results [bounds::check [study_case study_limits.csv] 25.99 40 $study_settle]
    expect_bound $results start {ss_cold 1.08} 20 0
    expect_equal "unmet starts" [lsearch -all -inline [unmet_bounds $results] start*] \
        {{start ss_cold 1.08}}
}
test bounds_start_just_inside {
    set results [bounds::check [study_case study_limits.csv] 26 40 $study_settle]
    expect_bound $results start {ss_cold 1.08} 20 1
    expect_equal "unmet starts" [lsearch -all -inline [unmet_bounds $results] start*] {}
}

# At IMIN + IT = 66.3 uA ss_cold 1.08 gives 12 x 58.3 = 699.6 MHz and
# ss_hot 1.08 (I0 7.5) 12 x 58.8 = 705.6 MHz. At 66.34 uA ss_cold 1.08 gives
# 700.08 MHz.
test bounds_reach_high_just_short {
    set results [bounds::check [study_case study_limits.csv] 30 36.3 $study_settle]
    expect_bound $results reach_high {ss_cold 1.08} 699.6 0
    expect_bound $results reach_high {ss_hot 1.08}  705.6 1
    expect_equal "unmet" [unmet_bounds $results] {{reach_high ss_cold 1.08}}
}
test bounds_reach_high_just_met {
    set results [bounds::check [study_case study_limits.csv] 30 36.34 $study_settle]
    expect_bound $results reach_high {ss_cold 1.08} 700.08 1
    expect_equal "unmet" [lsearch -all -inline [unmet_bounds $results] reach_high*] {}
}

# ff_cold 1.2 gives 12 x 28.375 = 340.5 MHz at 30.375 uA and 339 MHz at
# 30.25 uA. The next fastest, I0 3, gives 328.5 MHz at 30.375 uA.
test bounds_reach_low_just_past {
    set results [bounds::check [study_case study_limits.csv] 30.375 40 $study_settle]
    expect_bound $results reach_low {ff_cold 1.2} 340.5 0
    expect_bound $results reach_low {ff_hot 1.2}  328.5 1
    expect_equal "unmet reach low" [lsearch -all -inline [unmet_bounds $results] reach_low*] \
        {{reach_low ff_cold 1.2}}
}
test bounds_reach_low_just_inside {
    set results [bounds::check [study_case study_limits.csv] 30.25 40 $study_settle]
    expect_bound $results reach_low {ff_cold 1.2} 339 1
    expect_equal "unmet reach low" [lsearch -all -inline [unmet_bounds $results] reach_low*] {}
}

# Settle errors just past 0.1% in either sense, one condition at a time.
test bounds_settle_just_past {
    set csv [study_case study_limits.csv]
    set results [bounds::check $csv 30 40 {{ss_cold 1.08} 0.0011 {ff_cold 1.2} -0.0009}]
    expect_equal "unmet" [unmet_bounds $results] {{settle ss_cold 1.08}}
    set results [bounds::check $csv 30 40 {{ss_cold 1.08} 0.0009 {ff_cold 1.20} -0.0011}]
    expect_equal "unmet" [unmet_bounds $results] {{settle ff_cold 1.2}}
}
test bounds_settle_just_inside {
    set results [bounds::check [study_case study_limits.csv] 30 40 $study_settle]
    expect_bound $results settle {ss_cold 1.08} 0.0009 1
    expect_bound $results settle {ff_cold 1.2}  -0.0009 1
}
test bounds_settle_for_an_unknown_condition_fails {
    expect_error {bounds::check [study_case study_limits.csv] 30 40 {{tt 1.2} 0 {ss_cold 1.08} 0 {ff_cold 1.2} 0}} \
        "settle error given for tt 1.2, which has no settle bound"
    expect_error {bounds::check [study_case study_limits.csv] 30 40 {{ss_cold 1.08} 0}} \
        "no settle error for ff_cold 1.2"
    expect_error {bounds::check [study_case study_limits.csv] 30 40 {{ss_cold 1.08} 0 {ff_cold 1.2} O.1}} \
        "settle error of ff_cold 1.2 'O.1' is not a number"
}
test bounds_settle_reads_the_converter_study {
    global root
    set settle [bounds::read_settle [file join $root doc converter.csv]]
    expect_equal "conditions" [lsort [dict keys $settle]] {{ff_cold 1.2} {ss_cold 1.08}}
    expect_error {bounds::read_settle [study_case no_such_converter.csv]} "*no such file"
}
test bounds_above_the_measured_range_is_unmet {
    set results [bounds::check [study_case study_limits.csv] 30 60 $study_settle]
    expect_bound $results reach_high {tt 1.08} "beyond 80 uA measured" 0
}
test bounds_missing_condition_fails {
    expect_error {bounds::check [study_case study_missing_condition.csv] 30 40 $study_settle} \
        "*study_missing_condition.csv: condition ff_hot 1.08 is missing"
}
test bounds_unknown_condition_fails {
    set channel [open [study_case study_limits.csv]]
    set text [read $channel]
    close $channel
    set path [study_text extra "${text}tt,1.32,10,60,1\n"]
    expect_error {bounds::slopes $path} "*extra.csv: condition tt 1.32 is not a study condition"
}
test bounds_unread_study_fails {
    foreach {name pattern} {
        study_missing_column.csv "*line 1: header lacks column started"
        study_bad_frequency.csv  "*line 17: freq_mhz '4o8' is not a number"
        study_empty.csv          "*study_empty.csv: the file is empty"
        study_nothing.csv        "*study_nothing.csv: no such file"
    } {
        expect_error {bounds::check [study_case $name] 30 40 $study_settle} $pattern
        expect_error {bounds::slopes [study_case $name]} $pattern
    }
}
test bounds_non_numeric_imin_fails {
    expect_error {bounds::check [study_case study_limits.csv] 3O 40 $study_settle} \
        "IMIN '3O' is not a number"
}

# ------------------------------------------------------------------------------
# Ring that never starts
# ------------------------------------------------------------------------------

test bounds_never_started_ring_is_unmet {
    set results [bounds::check [study_case study_no_start.csv] 30 40 $study_settle]
    foreach bound {start reach_high reach_low} {
        expect_bound $results $bound {ss_cold 1.08} "no start" 0
    }
    expect_equal "unmet" [llength [unmet_bounds $results]] 3
}
test curve_never_started_ring_has_no_frequency {
    set points [dict get [curve::read [study_case study_no_start.csv]] {ss_cold 1.08}]
    expect_error {curve::start $points} "no start"
    expect_error {curve::freq_at $points 40} "no start"
    expect_error {curve::current_at $points 400} "no start"
    expect_error {curve::slope_at $points 400} "no start"
}
test bounds_never_started_ring_has_no_slope {
    set slopes [bounds::slopes [study_case study_no_start.csv]]
    expect_equal "ss_cold 1.08" [dict get $slopes {ss_cold 1.08}] {400 {no start} 550 {no start}}
}

# ------------------------------------------------------------------------------
# Slopes and spread
# ------------------------------------------------------------------------------

# The steep curve peaks at 16 MHz/uA at 550 MHz and the shallow one has its
# least, 7 MHz/uA, at 400 MHz. The twelve linear curves have 12 MHz/uA, so
# the spread is 16 / 7 = 2.2857.
test bounds_spread_follows_the_steep_curve {
    set ab   [bounds::spread [bounds::slopes [study_case study_slopes_ab.csv]]]
    set ba   [bounds::spread [bounds::slopes [study_case study_slopes_ba.csv]]]
    set swap [bounds::spread [bounds::slopes [study_case study_slopes_swap.csv]]]
    bounds_near "spread" [dict get $ab spread] [expr {16.0 / 7}]
    foreach {key want} {largest_condition {tt 1.2} largest_edge 550
                        smallest_condition {ss_hot 1.08} smallest_edge 400} {
        expect_equal $key [dict get $ab $key] $want
        expect_equal "$key with rows reversed" [dict get $ba $key] $want
    }
    bounds_near "largest" [dict get $ab largest_value] 16
    bounds_near "smallest" [dict get $ab smallest_value] 7
    bounds_near "spread with rows reversed" [dict get $ba spread] [dict get $ab spread]
    bounds_near "spread with curves swapped" [dict get $swap spread] [dict get $ab spread]
    expect_equal "largest with curves swapped" [dict get $swap largest_condition] {ss_hot 1.08}
    expect_equal "smallest with curves swapped" [dict get $swap smallest_condition] {tt 1.2}
}

# The pick goes by value whatever order the slopes are given in.
test bounds_spread_ignores_slope_order {
    set slopes {{tt 1.2} {400 9 550 11} {ff_cold 1.2} {400 {no start} 550 20} {ss_cold 1.08} {400 5 550 6}}
    set forward [bounds::spread $slopes]
    set reversed {}
    foreach condition [lreverse [dict keys $slopes]] {
        dict set reversed $condition [dict get $slopes $condition]
    }
    set backward [bounds::spread $reversed]
    expect_equal "spread" $backward $forward
    expect_equal "largest" [dict get $forward largest_condition] {ff_cold 1.2}
    expect_equal "smallest" [dict get $forward smallest_condition] {ss_cold 1.08}
    bounds_near "spread value" [dict get $forward spread] 4
}
test bounds_spread_needs_two_slopes {
    expect_error {bounds::spread {{tt 1.2} {400 12 550 {reaches only 500 MHz}}}} \
        "the spread needs two numeric slopes, there are 1"
}
test bounds_slope_short_of_an_edge_gives_a_reason {
    set path [study_text short "corner,vdd,current_ua,freq_mhz,started
tt,1.2,10,420,1\ntt,1.2,20,480,1\ntt,1.2,30,520,1\n"]
    set points [dict get [curve::read $path] {tt 1.2}]
    expect_error {curve::slope_at $points 550} "the curve never reaches 550 MHz, the highest measured is 520 MHz"
    expect_error {curve::slope_at $points 400} "the ring starts at 420 MHz, above 400 MHz"
}

# ------------------------------------------------------------------------------
# Report and command line
# ------------------------------------------------------------------------------

proc study_report {name imin it settle} {
    set path [file join [scratch_dir study_report_$name] report.txt]
    set channel [open $path w]
    set code [catch {bounds::report [study_case $name] $imin $it $settle $channel} unmet]
    close $channel
    if {$code} {
        error $unmet
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [list $unmet $text]
}

# runs sizing/bounds.tcl in its own tclsh, returns {exit_code stdout stderr}
proc study_command {args} {
    set error_path [file join [scratch_dir study_command] stderr.txt]
    set script [file join $::root sizing bounds.tcl]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2> $error_path} output options]
    set channel [open $error_path]
    set errors [read $channel]
    close $channel
    if {$code == 0} {
        return [list 0 $output $errors]
    }
    set errorcode [dict get $options -errorcode]
    if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
        error "bounds.tcl did not run: $output"
    }
    # exec adds this line to the output of a child that exits nonzero
    regsub {\n?child process exited abnormally$} $output "" output
    return [list [lindex $errorcode 2] $output $errors]
}

test bounds_report_counts_unmet {
    lassign [study_report study_limits.csv 30 40 $study_settle] unmet text
    expect_equal "unmet" $unmet 0
    if {![string match "*settle * ss_cold 1.08 * +0.090 % * max abs 0.1 % * met*" $text]
            || ![string match "*spread 1,*0 of 37 bounds unmet*" $text]} {
        error "report does not read as expected: $text"
    }
    lassign [study_report study_no_start.csv 30 40 $study_settle] unmet text
    expect_equal "unmet" $unmet 3
    if {![string match "*start * ss_cold 1.08 * no start * unmet*" $text]} {
        error "report shows no unmet start: $text"
    }
}
test bounds_command_exits_0_with_unmet_bounds {
    lassign [study_command [study_case study_no_start.csv] 30 40 [file join $::root doc converter.csv]] \
        code output errors
    expect_equal "exit code" $code 0
    if {![string match "*reach_low * ss_cold 1.08 * no start * unmet*of 37 bounds unmet*" $output]} {
        error "command output shows no unmet bound: $output $errors"
    }
}
test bounds_command_exits_1_on_a_garbled_study {
    lassign [study_command [study_case study_bad_frequency.csv] 30 40 [file join $::root doc converter.csv]] \
        code output errors
    expect_equal "exit code" $code 1
    expect_equal "output" $output ""
    if {![string match "*line 17: freq_mhz '4o8' is not a number*" $errors]} {
        error "stderr does not name the bad value: $errors"
    }
}
test bounds_command_exits_1_on_missing_arguments {
    lassign [study_command [study_case study_limits.csv] 30 40] code output errors
    expect_equal "exit code" $code 1
    if {![string match "usage:*" $errors]} {
        error "stderr shows no usage: $errors"
    }
}
