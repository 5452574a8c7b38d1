# ==============================================================================
# converter_study.tcl : SC converter and reference on the running ring
# ==============================================================================

namespace eval converter {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    variable step     5
    variable ramp     5
    variable settling 250
    variable window   40
    variable periods  16
    variable drop_limit 0.05
    variable sweep      {30 100}

    variable supply_target 1200
    variable buffer_load   50
    variable buffer_taper  4

    variable results {}
}

source [file join $converter::root study ring_study.tcl]
source [file join $converter::root study transfer.tcl]

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# The ring runs from a bench current into node S, or from the control stage
# held at a bench Vod. XA and XB are held at the design level by bench
# sources, whose currents are the SC currents. Each cell has its own supply
# source, so that the supply current splits by cell.
proc converter::bench {corner vdd code current {vod ""}} {
    variable root
    variable ramp
    set netlists [file join $root build netlists]
    set level [sizing::value switch_level]
    set bits {}
    foreach bit {0 1 2} {
        lappend bits [format "VT%d       t%d     0      %s" $bit $bit \
            [expr {($code >> $bit) & 1 ? $vdd : 0}]]
    }
    if {$vod eq ""} {
        set drive "IS       s      0      dc ${current}u"
    } else {
        set drive "VDDC     vddc   0      pwl 0 0 ${ramp}n $vdd
IB       vddc   ib     dc [sizing::value control_bias]u
VCM      cm     0      [study::common_mode [dict get $corner name] $vdd]
EOP      vop    cm     vd   0    0.5
EON      von    cm     vd   0    -0.5
VD       vd     0      $vod
XCONTROL vop    von    s    ib   vddc  0  alf_control"
    }
    set includes {}
    foreach cell {alf_xpair_n alf_ring alf_sc alf_mirror_n alf_res_hpo alf_reference alf_control} {
        lappend includes ".include [file join $netlists $cell.spice]"
    }
    return "* converter at [dict get $corner name], $vdd V, code $code, $current uA
[spice::library $corner]
[join $includes \n]
.temp [dict get $corner temp]

VDDR     vddr   0      pwl 0 0 ${ramp}n $vdd
VDDF     vddf   0      $vdd
IREF     vddf   iref   dc [sizing::value ibias]u
[join $bits \n]
XREF     iref   t0     t1   t2   vrp  vddf  0  alf_reference

$drive
XRING    s vgn r1a r1b r2a r2b r3a r3b p1 p2 vddr 0  alf_ring
XSC      xa     xb     vrp  0    p1   p2    0  alf_sc
VXA      xa     0      $level
VXB      xb     0      $level

* wiring estimate
[study::wires]
"
}

# The window holds at least the stated number of periods at the frequency
# that the ring study gives for the current.
proc converter::timing {frequency} {
    variable settling
    variable window
    variable periods
    set span $window
    if {[string is double -strict $frequency] && $frequency > 0} {
        set span [expr {max($window, ceil(1e3 * $periods / $frequency))}]
    }
    return [list [expr {$settling + $span}] $settling]
}

proc converter::deck {corner vdd code current frequency wave {vod ""}} {
    variable step
    lassign [timing $frequency] stop from
    return "[bench $corner $vdd $code $current $vod]
.control
set num_threads=1
tran ${step}p ${stop}n ${from}n
meas tran vrp_average avg v(vrp) from=${from}n to=${stop}n
meas tran ring_average avg i(vddr) from=${from}n to=${stop}n
meas tran reference_average avg i(vddf) from=${from}n to=${stop}n
let vrp_v = vrp_average
let ring_ua = -ring_average * 1e6
let reference_ua = -reference_average * 1e6
echo \"vrp_v = \$&vrp_v\"
echo \"ring_ua = \$&ring_ua\"
echo \"reference_ua = \$&reference_ua\"
[control_lines $vod $from $stop]wrdata $wave v(p1) i(vxa) i(vxb) v(vrp)
.endc
.end
"
}

proc converter::control_lines {vod from stop} {
    if {$vod eq ""} {
        return ""
    }
    return "meas tran control_average avg i(vddc) from=${from}n to=${stop}n
let control_ua = -control_average * 1e6
echo \"control_ua = \$&control_ua\"
"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc converter::run_all {corners jobs} {
    variable root
    variable results
    variable sweep
    set curves [curve::read [file join $root doc ring_study.csv]]
    set gains  [control_points]
    set devices [characterise::read_table [file join $root sizing devices.tcl]]
    set top [expr {[sizing::value imin] + [sizing::value it]}]
    set tt_code [sizing::value trim_code_tt]

    # name, corner, vdd, code, current, Vod
    set plan {}
    foreach edge {400 550} {
        lappend plan [list sc_$edge tt 1.2 $tt_code \
            [format %.2f [curve::current_at [dict get $curves "tt 1.2"] $edge]] ""]
    }
    lappend plan [list idle tt 1.2 $tt_code 0 ""]
    lappend plan [list top tt 1.2 $tt_code $top ""]
    foreach condition {{ss_cold 1.08} {ff_cold 1.2}} {
        lassign $condition name vdd
        set code [sizing::best_code $devices $name]
        lappend plan [list settle_top_$name $name $vdd $code $top ""]
        lappend plan [list settle_slow_$name $name $vdd $code [sizing::value imin] ""]
    }
    foreach current $sweep {
        lappend plan [list sweep_$current ff_cold 1.2 [sizing::best_code $devices ff_cold] $current ""]
    }
    foreach condition {{tt 1.2} {ss_hot 1.08}} {
        lassign $condition name vdd
        set code [sizing::best_code $devices $name]
        set current [curve::current_at [dict get $curves $condition] 550]
        lappend plan [list supply_$name $name $vdd $code [format %.2f $current] \
            [dict get $gains $condition 550]]
    }

    set batch {}
    foreach item $plan {
        lassign $item name corner_name vdd code current vod
        set corner [lsearch -inline -exact -index 1 $corners $corner_name]
        if {$corner eq ""} {
            error "the specification has no corner $corner_name"
        }
        set frequency 0
        if {$current > 0} {
            set frequency [curve::freq_at [dict get $curves "$corner_name $vdd"] $current]
        }
        set dir [file join $root build converter_study $name]
        file delete -force $dir
        lappend batch [list $name [deck $corner $vdd $code $current $frequency \
            [file join $dir wave.txt] $vod] $dir]
    }
    set outputs [spice::batch $batch $jobs]

    set results {}
    foreach item $plan job $batch {
        lassign $item name corner_name vdd code current vod
        set dir [lindex $job 2]
        set output [dict get $outputs $name]
        set figures {vrp_v ring_ua reference_ua}
        if {$vod ne ""} {
            lappend figures control_ua
        }
        set result [dict create corner $corner_name vdd $vdd code $code current $current]
        foreach figure $figures value [spice::figures $output $figures] {
            dict set result $figure $value
        }
        if {$name ne "idle"} {
            dict set result average [transfer::average [file join $dir wave.txt] $vdd]
        }
        dict set results $name $result
        puts [format "%-22s %-8s %-5s code %d %7s uA  VRP %.4f V" $name $corner_name $vdd \
            $code $current [dict get $result vrp_v]]
    }
}

# Vod at each band edge from the control stage study
proc converter::control_points {} {
    variable root
    set channel [open [file join $root doc control_study.csv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set points {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] corner vdd edge current vod
        dict set points "$corner [format %g $vdd]" [format %g $edge] $vod
    }
    return $points
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Cf as drawn, from the rounded side of the plate
proc converter::cap_drawn {} {
    set side [sizing::value cap_feedback_side]
    return [expr {[sizing::value mim_area] * $side ** 2 + 4.0 * [sizing::value mim_perimeter] * $side}]
}

# Cf at a corner against tt, from the characterised MIM figures
proc converter::corner_ratio {corner} {
    set devices [characterise::read_table [file join $converter::root sizing devices.tcl]]
    return [expr {[sizing::cap_value $devices $corner] / [sizing::cap_value $devices tt]}]
}

proc converter::result {name} {
    variable results
    if {![dict exists $results $name]} {
        error "the converter study has no run $name"
    }
    return [dict get $results $name]
}

# The SC current against 2 f Cf (VRP - VRN) with Cf as drawn, and against
# the sizing's law, which adds half the plate junction Cp to Cf.
proc converter::comparisons {} {
    set verdicts {}
    set law [expr {[cap_drawn] + [sizing::value cap_plate] / 2.0}]
    foreach edge {400 550} {
        set average [dict get [result sc_$edge] average]
        dict set verdicts $edge drawn [transfer::sc_compare $average [cap_drawn]]
        dict set verdicts $edge law   [transfer::sc_compare $average $law]
    }
    return $verdicts
}

proc converter::drops {} {
    variable drop_limit
    set idle [dict get [result idle] vrp_v]
    set drops {}
    foreach name {sc_400 sc_550 top} {
        set run [result $name]
        set drop [expr {1.0 - [dict get $run vrp_v] / $idle}]
        dict set drops $name [dict create vrp [dict get $run vrp_v] drop $drop \
            current [dict get $run average diff_ua] met [expr {abs($drop) <= $drop_limit}]]
    }
    return $drops
}

proc converter::settles {} {
    set verdicts {}
    foreach name {ss_cold ff_cold} {
        dict set verdicts $name [transfer::settle [dict get [result settle_top_$name] average] \
            [dict get [result settle_slow_$name] average]]
    }
    return $verdicts
}

proc converter::write_transfer_csv {path} {
    set lines {edge_mhz,is_ua,freq_mhz,vrp_v,sc_ua,cap_drawn_ff,cap_law_ff,ratio_drawn,ratio_law,idle_vrp_v}
    dict for {edge verdicts} [comparisons] {
        set run [result sc_$edge]
        set average [dict get $run average]
        lappend lines [format "%d,%s,%.3f,%.5f,%.4f,%.3f,%.3f,%.5f,%.5f,%.5f" $edge \
            [dict get $run current] [dict get $average freq_mhz] [dict get $average vrp_v] \
            [dict get $average diff_ua] [cap_drawn] [expr {[cap_drawn] + [sizing::value cap_plate] / 2.0}] \
            [dict get $verdicts drawn ratio] [dict get $verdicts law ratio] [dict get [result idle] vrp_v]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc converter::write_csv {path} {
    set lines {corner,vdd,code,top_mhz,slow_mhz,top_ff,slow_ff,error}
    dict for {name verdict} [settles] {
        set top  [result settle_top_$name]
        set slow [result settle_slow_$name]
        lappend lines [format "%s,%s,%d,%.2f,%.2f,%.4f,%.4f,%.6f" $name [dict get $top vdd] \
            [dict get $top code] [dict get $top average freq_mhz] [dict get $slow average freq_mhz] \
            [dict get $verdict top_ff] [dict get $verdict slow_ff] [dict get $verdict error]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ------------------------------------------------------------------------------
# Buffer and bias mirrors
# ------------------------------------------------------------------------------

# drain capacitance per gate capacitance, as the kit gives them at tt for an
# inner finger of each polarity, averaged over the two
proc converter::buffer_drain_share {} {
    set devices [characterise::read_table [file join $converter::root sizing devices.tcl]]
    set shares {}
    foreach type {nfet_01v8_lvt pfet_01v8_lvt} {
        lappend shares [expr {([sizing::device $devices $type,cdo,tt] + [sizing::device $devices $type,cjd,tt])
            / [sizing::device $devices $type,cgg_sat,tt]}]
    }
    return [expr {([lindex $shares 0] + [lindex $shares 1]) / 2.0}]
}

# Switched capacitance of both sides of the buffer, in fF, for a load per
# side. The output pair's gate is the load over the taper, and each earlier
# stage's gate a taper smaller again. Every node holds the next gate and the
# drain of the stage that drives it.
proc converter::buffer_capacitance {} {
    variable buffer_load
    variable buffer_taper
    set drain [buffer_drain_share]
    set side 0.0
    set next $buffer_load
    foreach stage {output second first} {
        set gate [expr {$next / double($buffer_taper)}]
        set side [expr {$side + $next + $drain * $gate}]
        set next $gate
    }
    return [expr {2.0 * $side}]
}

# average supply current in uA at 550 MHz
proc converter::buffer_estimate {vdd} {
    return [expr {[buffer_capacitance] * 1e-15 * $vdd * 550e6 * 1e6}]
}

# Sums {label tt hot budget} rows and judges the larger total against the
# target, and each part's larger figure against its budget. A figure that is
# not a number is an error.
proc converter::supply_judge {parts target} {
    if {[llength $parts] == 0 || [llength $parts] % 4 != 0} {
        error "the supply table needs rows of a label, two currents and a budget"
    }
    set tt 0.0
    set hot 0.0
    set budget 0.0
    set over {}
    foreach {label at_tt at_hot limit} $parts {
        foreach value [list $at_tt $at_hot $limit] {
            if {![string is double -strict $value]} {
                error "the supply of $label holds '$value', not a number"
            }
        }
        set tt     [expr {$tt + $at_tt}]
        set hot    [expr {$hot + $at_hot}]
        set budget [expr {$budget + $limit}]
        if {max($at_tt, $at_hot) > $limit} {
            lappend over $label
        }
    }
    set verdict within
    if {max($tt, $hot) > $target} {
        set verdict over
    }
    return [dict create tt $tt hot $hot budget [format %g $budget] verdict $verdict over $over]
}

# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

proc converter::percent {value} {
    return [format %+.2f%% [expr {100.0 * $value}]]
}

proc converter::write_rst {path cost} {
    variable supply_target
    variable buffer_load
    variable buffer_taper
    variable step
    variable settling
    variable window
    variable periods
    variable drop_limit
    set out {}
    lappend out ".. Generated by make converter-study (tclsh study/converter_study.tcl), with converter.csv and converter_transfer.csv. Not edited by hand." ""
    lappend out "Converter study" "===============" ""
    lappend out "This section gives the SC converter alf_sc and the reference alf_reference on schematic, clocked by the ring cell alf_ring and its clock phases."
    lappend out "The ring runs from a bench current into node S, except in the supply runs, where the control stage alf_control drives it from a bench Vod."
    lappend out "XA and XB are held at [sizing::value switch_level] V by bench sources, whose currents are the SC currents. VRN is VSS. The trim bits are bench levels and IREF is a bench source of [sizing::value ibias] uA."
    lappend out "Every transistor line carries its junction areas, and each ring stage output carries the study's [format %g $study::wiring] fF wiring capacitor. Each corner runs with its own resistor and capacitor corner swapped into the kit section of its transistors, as in the reference study."
    lappend out "Each run ramps the supplies of the ring and the control stage from 0 in $converter::ramp ns, settles for $settling ns and is measured over the following $window ns or $periods periods, whichever is longer, with a largest time step of $step ps. The reference's supply is on from the start, so the reference begins at its operating point, because its own power-up takes longer than the settling time and is the subject of the reference study."
    lappend out "Currents and VRP are averaged over whole periods of P1, from its first to its last rising edge in the window. The SC current is the per-side differential current, half of the current into XA less the current into XB." ""

    lappend out "1 Cells under test" "------------------" ""
    lappend out "The sizes of the converter are listed in the following table, as the sizing script wrote them for this study. The capacitor as drawn holds [format %.2f [cap_drawn]] fF at tt." ""
    set rows {}
    foreach name {cap_feedback cap_feedback_side switch_w switch_l switch_level vref resistor_reference current_reference} {
        lappend rows [list $name [format %.6g [sizing::value $name]] [dict get $sizing::table $name unit]]
    }
    lappend out [study::table {Name Value Unit} $rows] ""

    lappend out "2 SC current against its formula" "--------------------------------" ""
    lappend out "The SC current at tt, 1.2 V and the tt code [sizing::value trim_code_tt] is compared in the following table with 2 f Cf (VRP - VRN), with VRP the average of the same run. The drawn column takes Cf as drawn, [format %.2f [cap_drawn]] fF. The law column takes Cf + Cp/2, the sizing's law, where Cp = [format %.2f [sizing::value cap_plate]] fF is the drain junction of the two switches on each plate. The tolerance is [expr {round(100 * $transfer::sc_tolerance)}]%." ""
    set rows {}
    dict for {edge verdicts} [comparisons] {
        set average [dict get [result sc_$edge] average]
        set rows_drawn [dict get $verdicts drawn]
        set rows_law   [dict get $verdicts law]
        lappend rows [list [dict get [result sc_$edge] current] [format %.1f [dict get $average freq_mhz]] \
            [format %.4f [dict get $average vrp_v]] [format %.3f [dict get $rows_drawn measured_ua]] \
            [format %.4f [dict get $rows_drawn ratio]] [expr {[dict get $rows_drawn met] ? "met" : "unmet"}] \
            [format %.4f [dict get $rows_law ratio]] [expr {[dict get $rows_law met] ? "met" : "unmet"}] \
            [format %.3f [dict get $average common_ua]]]
    }
    lappend out [study::table {"IS (uA)" "f (MHz)" "VRP (V)" "SC (uA)" "Drawn ratio" Result "Law ratio" Result "Common mode (uA)"} $rows] ""

    lappend out "3 Reference drop" "----------------" ""
    lappend out "VRP at tt with the ring stopped, so that no SC current flows, is [format %.4f [dict get [result idle] vrp_v]] V. Its drop under SC current is listed in the following table, against a limit of [expr {round(100 * $drop_limit)}]%. The top run holds the ring at IMIN + IT." ""
    set rows {}
    dict for {name drop} [drops] {
        lappend rows [list $name [dict get [result $name] current] [format %.3f [dict get $drop current]] \
            [format %.4f [dict get $drop vrp]] [percent [dict get $drop drop]] \
            [expr {[dict get $drop met] ? "met" : "unmet"}]]
    }
    lappend out [study::table {Run "IS (uA)" "SC (uA)" "VRP (V)" Drop Result} $rows] ""

    lappend out "4 Settling at the top of the control range" "------------------------------------------" ""
    lappend out "The charge per transfer over VRP - VRN at IMIN + IT is compared in the following table with that of a slow-clock run at IMIN, at the same corner and code. The settle error is 1 - top/slow, against a limit of [format %g [expr {100 * $transfer::settle_limit}]]% either way." ""
    set rows {}
    dict for {name verdict} [settles] {
        set top  [result settle_top_$name]
        set slow [result settle_slow_$name]
        lappend rows [list $name [dict get $top vdd] [dict get $top code] \
            [format %.1f [dict get $top average freq_mhz]] [format %.1f [dict get $slow average freq_mhz]] \
            [format %.3f [dict get $verdict top_ff]] [format %.3f [dict get $verdict slow_ff]] \
            [percent [dict get $verdict error]] [expr {[dict get $verdict met] ? "met" : "unmet"}]]
    }
    lappend out [study::table {Corner "VDD (V)" Code "Top (MHz)" "Slow (MHz)" "Top (fF)" "Slow (fF)" Error Result} $rows] ""

    lappend out "5 Charge per transfer against frequency" "---------------------------------------" ""
    lappend out "The charge per transfer over VRP - VRN, an effective capacitance, is listed in the following table at tt, 1.2 V and at ff, -40 C, 1.2 V over the control range, against Cf as drawn at the corner. A DC current in XA or XB that does not scale with f lowers it as 1/f, and a transfer that has not settled lowers it at the top." ""
    set rows {}
    set ff_cap [expr {[cap_drawn] * [corner_ratio ff_cold]}]
    foreach {name cap} [list sc_400 [cap_drawn] sc_550 [cap_drawn] top [cap_drawn] \
            settle_slow_ff_cold $ff_cap sweep_30 $ff_cap sweep_100 $ff_cap settle_top_ff_cold $ff_cap] {
        set run [result $name]
        set average [dict get $run average]
        set effective [transfer::capacitance $average]
        lappend rows [list [dict get $run corner] [dict get $run current] \
            [format %.1f [dict get $average freq_mhz]] [format %.3f $effective] \
            [format %.2f $cap] [format %.4f [expr {$effective / $cap}]] \
            [format %.3f [dict get $average common_ua]]]
    }
    lappend out [study::table {Corner "IS (uA)" "f (MHz)" "Q/(VRP - VRN) (fF)" "Cf (fF)" Ratio "Common mode (uA)"} $rows] ""

    lappend out "6 Supply current at 550 MHz" "---------------------------" ""
    lappend out "The supply current of each part with the control stage set to the Vod at which the control stage study gives the 550 MHz current is listed in the following table, against the budget of the modulator's plan at tt. A part is over its budget when either of its two figures is. The control stage's share holds its bias current of [sizing::value control_bias] uA and the reference's share holds IREF, because both come from the block's bias mirrors. The ring's share holds its clock drivers under the switch load. The shares of the OTA, its CMFB and the input network come from the OTA study at the same condition, and hold their bias currents too."
    lappend out "The buffer and the bias mirrors are not drawn yet, so their lines are hand figures. The buffer line is the rated load of 2 x [format %g $buffer_load] fF switched at 550 MHz and VDD, and the buffer's own stages, two pseudo-differential stages and an output inverter pair that rise by a taper of [format %g $buffer_taper] towards the load, each node holding the gate of the next stage and a drain of [format %.2f [buffer_drain_share]] times its own gate, the kit's drain and gate figures at tt. The bias-mirror line is the PMOS master leg that carries IBIAS from VDD, because every output leg is already counted in the part that it feeds." ""
    set tt  [result supply_tt]
    set hot [result supply_ss_hot]
    set columns {idd_ua idd_input_ua idd_ota_ua idd_cmfb_ua}
    set ota_tt  [study::ota_row tt 1.2 $columns]
    set ota_hot [study::ota_row ss_hot 1.08 $columns]
    set parts [list \
        "Ring cell with clock drivers and switches" [dict get $tt ring_ua] [dict get $hot ring_ua] 750 \
        "Control stage" [dict get $tt control_ua] [dict get $hot control_ua] 80 \
        "OTA and CMFB" [expr {[dict get $ota_tt idd_ota_ua] + [dict get $ota_tt idd_cmfb_ua]}] \
            [expr {[dict get $ota_hot idd_ota_ua] + [dict get $ota_hot idd_cmfb_ua]}] 140 \
        "Input network" [dict get $ota_tt idd_input_ua] [dict get $ota_hot idd_input_ua] 30 \
        "Reference" [dict get $tt reference_ua] [dict get $hot reference_ua] 60 \
        "Buffer, hand figure" [buffer_estimate 1.2] [buffer_estimate 1.08] 100 \
        "Bias mirrors, hand figure" [sizing::value ibias] [sizing::value ibias] 30]
    set judged [supply_judge $parts $supply_target]
    set rows {}
    foreach {label at_tt at_hot limit} $parts {
        lappend rows [list $label [format %.0f $at_tt] [format %.0f $at_hot] $limit]
    }
    lappend rows [list Total [format %.0f [dict get $judged tt]] [format %.0f [dict get $judged hot]] \
        [dict get $judged budget]]
    lappend out [study::table {Part "tt, 1.2 V (uA)" "ss_hot, 1.08 V (uA)" "Budget at tt (uA)"} $rows] ""
    lappend out [format "The runs ran at %.1f MHz at tt, 1.2 V and at %.1f MHz at ss_hot, 1.08 V." \
        [dict get $tt average freq_mhz] [dict get $hot average freq_mhz]]
    lappend out [format "The total is %.0f uA at tt and %.0f uA at ss_hot, 1.08 V. The larger of the two is %s the target of %.0f uA on schematic, and the budgets add up to %s uA." \
        [dict get $judged tt] [dict get $judged hot] [dict get $judged verdict] $supply_target \
        [dict get $judged budget]]
    set over [lmap label [dict get $judged over] {string tolower $label 0 0}]
    if {[llength $over] == 1} {
        lappend out "The [lindex $over 0] is over its budget."
    } elseif {[llength $over] > 1} {
        lappend out "The [join [lrange $over 0 end-1] {, the }] and the [lindex $over end] are over their budgets."
    }
    lappend out ""

    lappend out "7 Simulation cost" "-----------------" ""
    lappend out [format "The study ran %d transients, %d at a time with one ngspice thread each, in %.0f s of wall time." \
        [dict get $cost runs] [dict get $cost jobs] [dict get $cost seconds]]

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
}

proc converter::main {jobs} {
    variable root
    variable results
    set corners [study::corners [file join $root signoff pfm.limits.toml]]
    sizing::evaluate
    set started [clock seconds]
    run_all $corners $jobs
    set cost [dict create runs [dict size $results] jobs $jobs seconds [expr {[clock seconds] - $started}]]
    write_csv [file join $root doc converter.csv]
    write_transfer_csv [file join $root doc converter_transfer.csv]
    write_rst [file join $root doc converter.rst] $cost
}

if {[info exists argv0] && [file normalize $argv0] eq $converter::script} {
    set jobs [exec nproc]
    if {[info exists env(ALF_JOBS)]} {
        set jobs $env(ALF_JOBS)
    }
    if {[catch {converter::main $jobs} message]} {
        puts stderr "converter_study.tcl: $message"
        exit 1
    }
}
