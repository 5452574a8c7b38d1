# ==============================================================================
# sizing.tcl : hand sizing of the PFM modulator
# ==============================================================================

namespace eval sizing {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]
    variable table  {}
    variable order  {}
}

source [file join $sizing::root sizing characterise.tcl]
source [file join $sizing::root sizing bounds.tcl]

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# Each row is a name, a value and its unit. A value is a number or an
# expression of earlier rows, written as $name.
proc sizing::row {name expression unit} {
    variable table
    variable order
    if {[dict exists $table $name]} {
        error "sizing value $name is set twice"
    }
    dict set table $name [dict create expression $expression unit $unit]
    lappend order $name
}

proc sizing::value {name} {
    variable table
    if {![dict exists $table $name]} {
        error "sizing value $name does not exist"
    }
    if {![dict exists $table $name value]} {
        error "sizing value $name is not evaluated yet"
    }
    return [dict get $table $name value]
}

proc sizing::rows {text} {
    foreach {name expression unit} $text {
        row $name $expression $unit
    }
}

proc sizing::evaluate {} {
    variable table
    variable order
    set scope [dict create]
    foreach name $order {
        set result [apply {{scope text} {
            dict with scope {}
            expr $text
        }} $scope [dict get $table $name expression]]
        if {![string is double -strict $result]} {
            error "sizing value $name = '$result' is not a number"
        }
        dict set scope $name $result
        dict set table $name value $result
    }
}

# ------------------------------------------------------------------------------
# Specification and frequency plan
# ------------------------------------------------------------------------------

sizing::rows {
    freq_low            400                                         MHz
    freq_high           550                                         MHz
    vid_max             0.2                                         V
    ibias               10                                          uA
    vdd                 1.2                                         V
    vdd_min             1.08                                        V
}

# The span sets x = 0.1/(Rin IF) and the centre sets VRP - VRN. The trim
# mirror has a base of 23 half units and legs of 2, 4 and 8, so that its
# range passes 1.6 and its first step stays under 9%.
sizing::rows {
    freq_centre         {($freq_low + $freq_high) / 2.0}            MHz
    span_x              0.26                                        1
    rin                 32.0                                        kohm
    current_feedback    {0.1 / ($rin * $span_x) * 1e3}              uA
    cap_feedback        50                                          fF
    vref                {$current_feedback / (2.0 * $cap_feedback * $freq_centre) * 1e6}  mV
    trim_base           23                                          units
    trim_leg            2                                           units
    trim_code_tt        3                                           1
}

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

# The keeper pair is one NMOS cross-coupled pair tile at its smallest size,
# four fingers of 0.42 um a side, with its sources on the starved node. Tied
# to the rail, a pair that size holds the ring latched to several tens of uA.
# Each starve device has twice the fingers of its bias diode, so the ring
# stages carry twice the control current IS. The starve devices are wide so
# that they keep their drain room at the top of the control range, which
# sets the reach at ss, 85 C, 1.08 V once junctions and wiring load the ring.
sizing::rows {
    ring_l              0.35                                        um
    ring_wn             4.0                                         um
    ring_wp             8.0                                         um
    ring_starve_wn      12.0                                        um
    ring_starve_wp      24.0                                        um
    ring_starve_nf      8                                           fingers
    ring_diode_nf       4                                           fingers
    ring_keeper_w       0.42                                        um
    ring_keeper_nf      4                                           fingers
}

# ------------------------------------------------------------------------------
# Clock phases and switch load
# ------------------------------------------------------------------------------

# The switches are the SC converter's, four on each phase. The clock gap is
# the largest that the ring study measured at ss, -40 C, 1.08 V up to the
# top of the control range. The driver chains have three times as much
# PMOS as NMOS width. In exploratory runs, which the project does not
# keep, chains with twice as much rose more slowly than they fell at
# ss, 85 C, 1.08 V, so the high pulses shrank along the chain and the
# phases failed near 720 MHz.
sizing::rows {
    clock_input_wn      1.0                                         um
    clock_input_wp      2.0                                         um
    clock_latch_wn      0.5                                         um
    clock_latch_wp      1.0                                         um
    clock_second_wn     2.0                                         um
    clock_second_wp     4.0                                         um
    clock_nand_wn       6.0                                         um
    clock_nand_wp       6.0                                         um
    clock_buffer_wn     2.0                                         um
    clock_buffer_wp     6.0                                         um
    clock_predriver_wn  5.0                                         um
    clock_predriver_wp  15.0                                        um
    clock_driver_wn     12.0                                        um
    clock_driver_wp     36.0                                        um
    switch_w            14.0                                        um
    switch_l            0.35                                        um
    switch_count        4                                           1
    switch_level        0.3                                         V
    clock_gap           112                                         ps
}

# ------------------------------------------------------------------------------
# Control range
# ------------------------------------------------------------------------------

# The floor keeps f(IMIN) about 30 MHz under the reach bound at ff, 85 C,
# 1.2 V. The top brings ss, -40 C, 1.08 V, the slowest corner there, just
# over the reach limit of the sizing. It costs IT of the control stage in
# every state of the loop.
sizing::rows {
    imin                10                                          uA
    it                  210                                         uA
}

# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

# Tiles whose block is not sized yet keep the sizes they were drawn with.
proc sizing::tiles {} {
    return [dict create \
        alf_ring_ptap    {W 2.0 H 2.0} \
        alf_ring_ntap    {W 2.0 H 2.0} \
        alf_finger_n     {W 1.0 L 0.35 NF 4} \
        alf_finger_p     {W 2.0 L 0.35 NF 4} \
        alf_pair_abba_n  {W 1.0 L 0.5 U 2} \
        alf_pair_abba_p  {W 2.0 L 0.5 U 2} \
        alf_mirror_n     {W 1.0 L 0.5 LEGS {11 1 2 4 11}} \
        alf_mirror_p     {W 2.0 L 0.5 LEGS {2 1 1 2}} \
        alf_xpair_n      [list W [value ring_keeper_w] L [value ring_l] \
                              U [expr {int([value ring_keeper_nf]) / 2}]] \
        alf_xpair_p      {W 1.0 L 0.35 U 2} \
        alf_follower_nvt {W 1.0 L 0.5 U 2} \
        alf_res_hpo      {W 0.69 L 5.0 N 4}]
}

# ------------------------------------------------------------------------------
# Corner figures
# ------------------------------------------------------------------------------

namespace eval sizing {
    variable corners  {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
}

proc sizing::device {devices key} {
    if {![dict exists $devices $key]} {
        error "the device table has no figure $key"
    }
    return [dict get $devices $key]
}

proc sizing::cap_corner {corner} {
    switch -glob -- $corner {
        tt* {return tt}
        ss* {return high}
        ff* {return low}
    }
    error "corner $corner has no capacitor corner"
}

proc sizing::resistor_ratio {devices corner} {
    set sheet [device $devices res_high_po_0p69,ohm_per_square,$corner]
    return [expr {$sheet / [device $devices res_high_po_0p69,ohm_per_square,tt]}]
}

# Cf is a square plate whose side gives the table's value at tt.
proc sizing::cap_value {devices corner} {
    set area      [device $devices cap_mim_m3_1,ff_per_um2,tt]
    set perimeter [device $devices cap_mim_m3_1,ff_per_um,tt]
    set target    [value cap_feedback]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $target))
        / (2.0 * $area)}]
    set which [cap_corner $corner]
    return [expr {[device $devices cap_mim_m3_1,ff_per_um2,$which] * $side ** 2
        + 4.0 * [device $devices cap_mim_m3_1,ff_per_um,$which] * $side}]
}

proc sizing::span {devices corner} {
    return [expr {[value span_x] / [resistor_ratio $devices $corner]}]
}

proc sizing::trim_factor {code} {
    set base [value trim_base]
    set leg  [value trim_leg]
    return [expr {double($base + $leg * $code) / ($base + $leg * [value trim_code_tt])}]
}

# The centre moves as 1/(RR Cf) with the corner and as the trim factor with
# the code. The best code brings the centre closest to the band centre.
proc sizing::centre {devices corner code} {
    set cap_ratio [expr {[cap_value $devices $corner] / [value cap_feedback]}]
    return [expr {[value freq_centre] * [trim_factor $code]
        / ([resistor_ratio $devices $corner] * $cap_ratio)}]
}

proc sizing::best_code {devices corner} {
    set best {}
    for {set code 0} {$code < 8} {incr code} {
        set error [expr {abs(log([centre $devices $corner $code] / [value freq_centre]))}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    return [lindex $best 0]
}

# Each transfer passes through two switches in series. The capacitor has
# settled to 0.1% after ln(1000) time constants, and the clock gap is lost
# from every half period.
proc sizing::settle_frequency {devices condition} {
    lassign $condition corner vdd
    set figure [dict get {ss_cold nfet_01v8_lvt,ron,ss_cold@1.08
                          ff_cold nfet_01v8_lvt,ron,ff_cold@1.2} $corner]
    set resistance [expr {2.0 * [device $devices $figure] / [value switch_w]}]
    set tau [expr {$resistance * [cap_value $devices $corner] * 1e-3}]
    set half [expr {[value clock_gap] + log(1000.0) * $tau}]
    return [expr {1e6 / (2.0 * $half)}]
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

proc sizing::header {path comment} {
    set name [file tail $path]
    set rule [string repeat = 78]
    return [join [list "$comment $rule" "$comment $name : sizing values of the PFM modulator" \
        "$comment $rule" "$comment Generated by make sizing (tclsh sizing/sizing.tcl) and not edited by hand."] \n]
}

proc sizing::write_spice {path} {
    variable table
    variable order
    set lines [list [header $path *] ""]
    foreach name $order {
        lappend lines [format ".param %-20s = %-12s \$ %s" $name \
            [dict get $table $name value] [dict get $table $name unit]]
    }
    write_file $path [join $lines \n]
}

proc sizing::write_tcl {path} {
    variable table
    variable order
    set lines [list [header $path #] "" "array set sizing \{"]
    foreach name $order {
        lappend lines [format "    %-20s %s" $name [dict get $table $name value]]
    }
    lappend lines "\}" "" "array set tile \{"
    dict for {cell params} [tiles] {
        lappend lines [format "    %-18s %s" $cell [list $params]]
    }
    lappend lines "\}"
    write_file $path [join $lines \n]
}

# An unchanged table keeps its file, so make does not redraw the tiles.
proc sizing::write_file {path text} {
    if {[file readable $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq "$text\n"} {
            return
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc sizing::report {devices study} {
    variable corners
    puts "Span and trim"
    puts ""
    puts [format "%-9s %-7s %-6s %-11s %-11s %-11s %s" corner x code "fc MHz" \
        "f high MHz" "f low MHz" "margin MHz"]
    foreach corner $corners {
        set x    [span $devices $corner]
        set code [best_code $devices $corner]
        set fc   [centre $devices $corner $code]
        set high [expr {$fc * (1 + $x)}]
        set low  [expr {$fc * (1 - $x)}]
        set margin [expr {min($high - [value freq_high], [value freq_low] - $low)}]
        puts [format "%-9s %-7.3f %-6d %-11.1f %-11.1f %-11.1f %.1f" $corner $x $code $fc \
            $high $low $margin]
    }
    puts ""
    puts [format "trim range %.3f, largest step %.1f%%" \
        [expr {[trim_factor 7] / [trim_factor 0]}] \
        [expr {100.0 * ([trim_factor 1] / [trim_factor 0] - 1)}]]
    puts ""

    set settle [dict create]
    foreach condition {{ss_cold 1.08} {ff_cold 1.2}} {
        set frequency [settle_frequency $devices $condition]
        dict set settle $condition $frequency
        puts [format "settle frequency at %-13s %.0f MHz" $condition $frequency]
    }
    puts ""
    return [bounds::report $study [value imin] [value it] $settle]
}

proc sizing::main {devices_path study out} {
    set devices [characterise::read_table $devices_path]
    evaluate
    write_spice [file join $out params.spice]
    write_tcl   [file join $out params.tcl]
    set unmet [report $devices $study]
    puts ""
    puts "wrote [file join $out params.spice] and params.tcl"
    return $unmet
}

if {[info exists argv0] && [file normalize $argv0] eq $sizing::script} {
    set out   [file join $sizing::root build sizing]
    set study [file join $sizing::root doc ring_study.csv]
    if {[llength $argv] > 0} {
        set out [file normalize [lindex $argv 0]]
    }
    if {[catch {sizing::main [file join $sizing::root sizing devices.tcl] $study $out} message]} {
        puts stderr "sizing.tcl: $message"
        exit 1
    }
}
