# ==============================================================================
# test_ota.tcl : OTA study readers and the cell on schematic
# ==============================================================================

source [file join $root study ota_study.tcl]

proc case {name} {
    global root
    return [file join $root tests cases $name]
}

proc near {what got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        error "$what is $got, expected $want within $tolerance"
    }
}

# ------------------------------------------------------------------------------
# Gain and unity-gain frequency
# ------------------------------------------------------------------------------

test ota_gain_just_below_the_limit {
    set gain [ac::gain [case ac_gain_below.txt]]
    near "gain" [dict get $gain gain_db] 31.9 1e-9
    expect_equal "result" [ac::met [dict get $gain gain_db] $ota::gain_limit min] 0
}

test ota_gain_just_above_the_limit {
    set gain [ac::gain [case ac_gain_above.txt]]
    expect_equal "result" [ac::met [dict get $gain gain_db] $ota::gain_limit min] 1
}

# The curves fall through 0 dB halfway between 10 and 100 MHz in log
# frequency, which is 31.62 MHz.
# The phase falls from -180 degrees at the first point to the mean of -230
# and -250 degrees at unity gain, a lag of 60 degrees.
test ota_unity_gain_frequency_by_log_interpolation {
    set gain [ac::gain [case ac_gain_above.txt]]
    near "unity-gain frequency" [dict get $gain ugf_mhz] [expr {sqrt(10.0 * 100.0)}] 1e-6
    near "phase lag" [dict get $gain lag_deg] 60.0 1e-6
}

test ota_worst_gain_in_both_orders {
    set below [dict merge {corner ss_hot vdd 1.08} [ac::gain [case ac_gain_below.txt]]]
    set above [dict merge {corner tt vdd 1.2} [ac::gain [case ac_gain_above.txt]]]
    expect_equal "worst of below, above" [dict get [ac::worst [list $below $above] gain_db min] corner] ss_hot
    expect_equal "worst of above, below" [dict get [ac::worst [list $above $below] gain_db min] corner] ss_hot
}

test ota_greatest_error_in_both_orders {
    set small {corner tt vdd 1.2 error_mv 19.9}
    set large {corner ff_hot vdd 1.2 error_mv 20.1}
    expect_equal "worst of small, large" [dict get [ac::worst [list $small $large] error_mv max] corner] ff_hot
    expect_equal "worst of large, small" [dict get [ac::worst [list $large $small] error_mv max] corner] ff_hot
    expect_equal "result of 20.1 mV" [ac::met 20.1 $ota::error_limit max] 0
    expect_equal "result of 19.9 mV" [ac::met 19.9 $ota::error_limit max] 1
}

test ota_curve_that_never_reaches_unity_gain_fails {
    expect_error {ac::gain [case ac_never_unity.txt]} "*never falls through unity gain*"
}

test ota_curve_that_starts_below_unity_gain_fails {
    expect_error {ac::gain [case ac_below_unity.txt]} "*at or below unity gain*"
}

test ota_missing_curve_fails {
    expect_error {ac::gain [case ac_none.txt]} "*is missing*"
}

test ota_garbled_curve_fails {
    expect_error {ac::gain [case ac_garbled.txt]} "*is not a number*"
}

test ota_cut_curve_fails {
    expect_error {ac::loop [case ac_cut.txt]} "*the record is cut*"
}

test ota_worst_of_no_entry_fails {
    expect_error {ac::worst {} gain_db min} "no entry*"
}

# ------------------------------------------------------------------------------
# Common-mode error
# ------------------------------------------------------------------------------

# The largest error is 20.1 mV at either end of the sweep, just past the limit.
test ota_largest_common_mode_error_at_either_end {
    foreach name {cm_low_worst.txt cm_high_worst.txt} {
        set largest [ota::largest_error [ota::cm_errors [case $name]]]
        near "$name largest error" $largest 20.1 1e-6
        expect_equal "$name result" [ac::met $largest $ota::error_limit max] 0
    }
}

test ota_common_mode_sweep_with_a_point_short_fails {
    expect_error {ota::cm_errors [case cm_two_points.txt]} "*holds 2 points, not 3"
}

test ota_common_mode_sweep_at_other_points_fails {
    expect_error {ota::cm_errors [case cm_shifted.txt]} "*has a point at 0.1 V where 0 V was swept"
}

test ota_garbled_common_mode_sweep_fails {
    expect_error {ota::cm_errors [case cm_garbled.txt]} "*is not a number*"
}

test ota_missing_common_mode_sweep_fails {
    expect_error {ota::cm_errors [case cm_none.txt]} "*is missing"
}

# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

test ota_phase_margin_just_past_the_limit {
    set loop [ac::loop [case ac_margin_past.txt]]
    near "phase margin" [dict get $loop pm_deg] 44.9 1e-6
    expect_equal "result" [ac::met [dict get $loop pm_deg] $ota::margin_limit min] 0
}

test ota_phase_margin_just_inside_the_limit {
    set loop [ac::loop [case ac_margin_inside.txt]]
    near "phase margin" [dict get $loop pm_deg] 45.1 1e-6
    expect_equal "result" [ac::met [dict get $loop pm_deg] $ota::margin_limit min] 1
}

test ota_phase_margin_of_a_curve_turned_by_a_revolution {
    set loop [ac::loop [case ac_margin_turned.txt]]
    near "phase margin" [dict get $loop pm_deg] 44.9 1e-6
}

test ota_loop_of_positive_feedback_fails {
    expect_error {ac::loop [case ac_positive_feedback.txt]} "*positive feedback*"
}

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

namespace eval opcase {
    variable devices {
        {xota.xsinka sky130_fd_pr__nfet_01v8_lvt}
        {xota.xloada sky130_fd_pr__pfet_01v8_lvt}
    }
}

proc op_case {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return [op::read $text $opcase::devices]
}

# The sink has 49 mV of room and the load 51 mV, in either printed order.
test ota_room_just_short_and_just_wide {
    foreach name {op_short_wide.txt op_wide_short.txt} {
        set rooms [op::rooms [op_case $name]]
        set short [op::short $rooms $ota::room_limit]
        expect_equal "$name short devices" [lmap row $short {dict get $row device}] xota.xsinka
        near "$name sink room" [dict get [lindex $rooms 0] room] 0.049 1e-9
        near "$name load room" [dict get [lindex $rooms 1] room] 0.051 1e-9
    }
}

test ota_operating_point_with_a_parameter_missing_fails {
    expect_error {op_case op_missing.txt} "*printed no figure @m*xota*xsinka*gds*"
}

test ota_operating_point_with_a_garbled_value_fails {
    expect_error {op_case op_garbled.txt} "*is not a number"
}

test ota_operating_point_printed_twice_fails {
    expect_error {op_case op_twice.txt} "*more than once"
}

test ota_devices_follow_the_tiles_and_leave_out_dummies {
    set devices [ota::devices [file join $root build netlists]]
    set paths [lmap device $devices {lindex $device 0}]
    foreach path {xota.xpair.xa xota.xpair.xb xcmfb.xfollow.xf3 xcmfb.xpair.xa xin.xsource} {
        if {$path ni $paths} {
            error "$path is not among the devices"
        }
    }
    if {[lsearch -glob $paths *xdummy*] >= 0} {
        error "a dummy is among the devices: [lsearch -all -inline -glob $paths *xdummy*]"
    }
}

test ota_devices_of_a_missing_netlist_fail {
    expect_error {op::devices [file join $root build nokit] alf_ota} "*is missing"
}

# ------------------------------------------------------------------------------
# Cell at tt
# ------------------------------------------------------------------------------

# The gain bench at tt, 1.2 V, run once for the tests that read it.
proc ota_tt_run {} {
    global root ota_tt
    if {[info exists ota_tt]} {
        return $ota_tt
    }
    sizing::evaluate
    set corner [lindex [study::corners [file join $root signoff pfm.limits.toml]] 0]
    set dir [scratch_dir ota_gain_tt]
    spice::run [ota::gain_deck $corner 1.2 $dir] $dir
    set output [ota::printed [file join $dir op.txt]]
    set ota_tt [dict create dir $dir table [op::read $output [ota::devices [file join $root build netlists]]]]
    return $ota_tt
}

# By hand, the gain is gm of one input device times the output resistance,
# the load's 1/gds against the cascode's gain on top of the folding node,
# where the sinks and the input device meet.
test ota_dc_gain_against_gm_over_gds_at_tt {
    set run [ota_tt_run]
    set table [dict get $run table]
    foreach {name path} {pair xota.xpair.xa load xota.xloada cascode xota.xcasa
                         sink xota.xsinka trim xota.xtrima} {
        set $name [dict get $table $path]
    }
    set fold [expr {1.0 / ([dict get $sink gds] + [dict get $trim gds] + [dict get $pair gds])}]
    set gds_cascode [dict get $cascode gds]
    set down [expr {1.0 / $gds_cascode + $fold
        + ([dict get $cascode gm] + [dict get $cascode gmbs]) * $fold / $gds_cascode}]
    set up [expr {1.0 / [dict get $load gds]}]
    set hand [expr {[dict get $pair gm] * $up * $down / ($up + $down)}]
    set measured [expr {10 ** ([dict get [ac::gain [file join [dict get $run dir] gain.txt]] gain_db] / 20.0)}]
    if {abs($measured / $hand - 1.0) > 0.2} {
        error "the bench gives [format %.1f $measured] and gm/gds by hand [format %.1f $hand]"
    }
}

# ------------------------------------------------------------------------------
# Crossed CMFB
# ------------------------------------------------------------------------------

# The patch swaps VCMSENSE and VCMREF at the error pair in a copy of the
# source, and the CMFB bench at tt must then show the outputs far off.
test ota_crossed_cmfb_gives_a_large_common_mode_error {
    global root
    set dir [scratch_dir ota_crossed]
    set netlists [file join $dir netlists]
    file copy [file join $root build netlists] $netlists
    set source [file join $dir alf_cmfb.spice]
    file copy [file join $root netlists alf_cmfb.spice] $source
    exec patch -s $source [case cmfb_crossed.patch]
    set here [pwd]
    cd $root
    exec tclsh scripts/netlists.tcl $source [file join $netlists alf_cmfb.spice]
    cd $here
    sizing::evaluate
    set corner [lindex [study::corners [file join $root signoff pfm.limits.toml]] 0]
    spice::run [ota::cmfb_deck $corner 1.2 $dir $netlists] $dir
    set errors [ota::cm_errors [file join $dir cm.txt]]
    set least [tcl::mathfunc::min {*}[lmap value $errors {expr {abs($value)}}]]
    if {$least <= 100} {
        error "the crossed CMFB leaves errors of [join $errors {, }] mV, not all over 100 mV"
    }
}

# ------------------------------------------------------------------------------
# Middlebrook probe
# ------------------------------------------------------------------------------

# A loop of known gain: a gain of -100 behind two RC poles drives node L
# through 1 kohm, and node R loads it with 10 kohm. By hand T is
# 100 x 10/11 over the two poles, since the probe must take out the divider
# that the break leaves. The probe lines of the CMFB bench must give its
# phase margin within a degree.
test ota_probe_against_a_loop_known_by_hand {
    global root
    set dir [scratch_dir ota_probe_fixture]
    set path [file join $dir probe.txt]
    set deck "* loop of known gain
EGAIN    a      0      r      0      -100
R1       a      b      10k
C1       b      0      1p
EBUF1    c      0      b      0      1
R2       c      d      10k
C2       d      0      0.2p
EBUF2    e      0      d      0      1
RS       e      l      1k
VPROBE   r      l      dc 0   ac 0
IPROBE   0      r      dc 0   ac 0
RL       r      0      10k
.control
set num_threads=1
op
[ota::probe_lines vprobe iprobe l r $path]
.endc
.end
"
    spice::run $deck $dir
    set loop [ac::loop $path]

    # the same loop by hand, the crossing found by bisection
    set pi [expr {acos(-1)}]
    set dc [expr {100.0 * 10.0 / 11.0}]
    set p1 [expr {1.0 / (2 * $pi * 10e3 * 1e-12)}]
    set p2 [expr {1.0 / (2 * $pi * 10e3 * 0.2e-12)}]
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$dc / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set margin [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $pi}]
    near "phase margin" [dict get $loop pm_deg] $margin 1.0
    near "DC gain" [dict get $loop gain_db] [expr {20 * log10($dc)}] 0.1
    near "unity-gain frequency" [dict get $loop ugf_mhz] [expr {$f * 1e-6}] [expr {0.02 * $f * 1e-6}]
}

# The unity-gain frequency with CI as the load is gm/(2 pi (CI + Co)), so
# against gm/(2 pi CI) it must lie below one and above the share that an
# output capacitance of two thirds of CI would leave.
test ota_unity_gain_frequency_against_gm_over_ci_at_tt {
    set run [ota_tt_run]
    set gm [dict get [dict get [dict get $run table] xota.xpair.xa] gm]
    set ci [expr {[sizing::value cap_integrator] * 1e-15}]
    set hand [expr {$gm / (2 * acos(-1) * $ci) * 1e-6}]
    set measured [dict get [ac::gain [file join [dict get $run dir] gain.txt]] ugf_mhz]
    set ratio [expr {$measured / $hand}]
    if {$ratio > 1.0 || $ratio < 0.6} {
        error "the bench gives [format %.2f $measured] MHz against gm/(2 pi CI) of [format %.2f $hand] MHz"
    }
}

# ------------------------------------------------------------------------------
# Committed study
# ------------------------------------------------------------------------------

test ota_row_of_a_condition_and_its_columns {
    set row [study::ota_row ss_hot 1.08 {vocm_v idd_ua} [case ota_rows.csv]]
    near "VOCM at ss_hot 1.08" [dict get $row vocm_v] 0.8008 1e-9
}

test ota_row_with_a_field_short_fails {
    expect_error {study::ota_row tt 1.2 vocm_v [case ota_rows_short.csv]} "*line 3 has 3 fields, not 4"
}

test ota_row_of_a_missing_condition_fails {
    expect_error {study::ota_row ff_cold 1.2 vocm_v [case ota_rows.csv]} "*holds 0 rows for ff_cold at 1.2 V*"
}

test ota_row_with_a_garbled_column_fails {
    expect_error {study::ota_row tt 1.2 vocm_v [case ota_rows_garbled.csv]} "*no number vocm_v for tt at 1.2 V"
}

proc ota_rows {} {
    set rows [study::ota_rows]
    if {[llength $rows] != 14} {
        error "ota.csv holds [llength $rows] conditions, not 14"
    }
    return $rows
}

# Every sizing value that the study lists in its first table must still be
# the sizing table's.
test ota_study_matches_the_sizing {
    global root
    sizing::evaluate
    set channel [open [file join $root doc ota.rst]]
    set text [read $channel]
    close $channel
    set sizing_rows 0
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+(\S+)\s+\S+$} $line -> name value] && [dict exists $sizing::table $name]} {
            incr sizing_rows
            if {abs($value - [sizing::value $name]) > 1e-5 * max(1.0, abs($value))} {
                error "the study ran with $name = $value, the sizing has [sizing::value $name]"
            }
        }
    }
    if {$sizing_rows < 20} {
        error "ota.rst lists $sizing_rows sizing values"
    }
}

# An unmet worst figure of the study must stand in its pending row.
test pending_names_unmet_ota_figures {
    global root
    set channel [open [file join $root signoff pending]]
    set pending [read $channel]
    close $channel
    foreach {key row sense limit} [list gain_db ota_gain min $ota::gain_limit \
            cmfb_pm_deg cmfb_phase_margin min $ota::margin_limit \
            error_mv cm_error max $ota::error_limit] {
        set worst [dict get [ac::worst [ota_rows] $key $sense] $key]
        if {[ac::met $worst $limit $sense]} {
            continue
        }
        if {![regexp -line "^pfm:spec:$row\\*\\s+(.*)$" $pending -> reason]
                || [string first [format %.1f $worst] $reason] < 0} {
            error "signoff/pending does not name the unmet $row of [format %.1f $worst]"
        }
    }
}

# With CI alone from each summing node to its output, the integrator lags
# 1/(s CI) by the right-half-plane zero gm/(2 pi CI), atan(f/fz), plus a
# few degrees of the folding node. At 12 MHz the bench must lie within
# 8 degrees above that, which a zero twice or half as far would miss.
test ota_bare_integrator_lag_against_its_zero_at_tt {
    global root
    set run [ota_tt_run]
    set gm [dict get [dict get [dict get $run table] xota.xpair.xa] gm]
    set devices [characterise::read_table [file join $root sizing devices.tcl]]
    set ci [expr {[sizing::cap_value $devices tt cap_integrator] * 1e-15}]
    set zero [expr {$gm / (2 * acos(-1) * $ci)}]
    set hand [expr {atan(12e6 / $zero) * 180 / acos(-1)}]
    set corner [lindex [study::corners [file join $root signoff pfm.limits.toml]] 0]
    set dir [scratch_dir ota_bare_tt]
    spice::run [ota::bare_deck $corner 1.2 $dir] $dir
    set measured [ota::integrator_lag [file join $dir integrator.txt] 12e6]
    if {$measured < $hand || $measured > $hand + 8} {
        error "the bare integrator lags [format %.1f $measured] degrees at 12 MHz, the zero alone [format %.1f $hand]"
    }
}

test ota_phase_at_a_frequency_by_log_interpolation {
    near "phase" [ac::phase_at [case ac_gain_above.txt] [expr {sqrt(1e6 * 1e7)}]] -35.0 1e-6
    expect_error {ac::phase_at [case ac_gain_above.txt] 1e9} "*does not reach*"
}
