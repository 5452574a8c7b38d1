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
source [file join $sizing::root sizing loop.tcl]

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

# side of a square MIM plate of the capacitance, from area and perimeter terms
proc sizing::mim_side {capacitance area perimeter} {
    return [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $capacitance))
        / (2.0 * $area)}]
}

# a characterised device figure, read once from the device table
proc sizing::figure {key} {
    variable root
    variable figures
    if {![info exists figures]} {
        set figures [characterise::read_table [file join $root sizing devices.tcl]]
    }
    if {![dict exists $figures $key]} {
        error "the device table has no figure $key"
    }
    return [dict get $figures $key]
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

# The span sets x = 0.1/(Rin IF). RR is drawn as the Rin tile, so that both
# follow one resistor corner, and IR at the tt code sets VRP - VRN. The trim
# mirror's diode has a base leg of 8
# units and legs of 1, 2 and 4, and its output leg has 8 units, so that
# IR = IBIAS x 8/(8 + code).
sizing::rows {
    freq_centre         {($freq_low + $freq_high) / 2.0}            MHz
    span_x              0.30                                        1
    rin                 32.0                                        kohm
    current_feedback    {0.1 / ($rin * $span_x) * 1e3}              uA
    trim_base           8                                           units
    trim_code_tt        3                                           1
    current_reference   {double($ibias) * $trim_base / ($trim_base + $trim_code_tt)}  uA
    resistor_reference  {$rin}                                      kohm
    vref                {$current_reference * $resistor_reference}  mV
}

# Rin and RR are the tile alf_res_hpo. Each segment is the kit's model at
# l = L + 0.16 um, the span between its contact slots, and its two heads add
# the characterised head resistance. L is rounded to 0.1 um, because at
# 15.71 um every edge of the tile falls on the 10 nm grid and the layout
# check refuses the file that Magic then writes.
sizing::rows {
    rin_width           0.69                                        um
    rin_segments        4                                           1
    res_sheet           {[sizing::figure res_high_po_0p69,ohm_per_square,tt]}  ohm
    res_head            {[sizing::figure res_high_po_0p69,ohm_per_head,tt]}    ohm
    rin_length          {round(10.0 * (($rin * 1e3 / $rin_segments - $res_head) * $rin_width / $res_sheet - 0.16)) / 10.0}  um
}

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

# The keeper pair is one NMOS cross-coupled pair tile at its smallest size,
# two units of two 0.42 by 0.35 um fingers a side, with its sources on the
# starved node. The ring study's keeper table holds the larger and longer
# candidates, and the tile draws no pair with fewer units. Each starve device
# has four times the fingers of its bias diode, so the control stage steers
# a quarter of a stage's current. The starve devices are wide so that they
# keep their drain room at the top of the control range.
#
# The PMOS bias diode and its copy are each an upper device and a lower
# device of twice its fingers in series, with all four gates on S and each
# lower device in its own well. The lower devices hold the drains of both
# upper devices at one voltage, so the copy gives the NMOS diode IS although
# VGN sits up to 0.6 V from S. A plain copy at L = 0.35 um carried up to five
# times IS at ff, 85 C.
sizing::rows {
    ring_l              0.35                                        um
    ring_wn             4.0                                         um
    ring_wp             8.0                                         um
    ring_starve_wn      12.0                                        um
    ring_starve_wp      24.0                                        um
    ring_starve_nf      8                                           fingers
    ring_diode_nf       2                                           fingers
    ring_cascode_nf     {2 * $ring_diode_nf}                        fingers
    ring_keeper_w       0.42                                        um
    ring_keeper_l       0.35                                        um
    ring_keeper_nf      4                                           fingers
}

# ------------------------------------------------------------------------------
# Clock phases and switch load
# ------------------------------------------------------------------------------

# The switches are the SC converter's, four on each phase, at the level of
# the summing nodes. The driver chains have three times as much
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
}

# ------------------------------------------------------------------------------
# SC converter
# ------------------------------------------------------------------------------

# Each plate of Cf carries the drain junctions of two switches. The plate
# that leaves VRP for XA and the one that leaves VRN for XB move those
# junctions by VRP between them, so each transfer carries Cp x VRP/2 more
# than Cf x VRP into each node. Cf is sized so that Cf + Cp/2 puts the
# centre at 475 MHz, and is a square MIM plate.
sizing::rows {
    cap_plate           {2.0 * $switch_w * [sizing::figure nfet_01v8_lvt,cjd,tt]}  fF
    cap_feedback        {$current_feedback / (2.0 * $freq_centre * $vref) * 1e6 - $cap_plate / 2.0}  fF
    mim_area            {[sizing::figure cap_mim_m3_1,ff_per_um2,tt]}  fF/um2
    mim_perimeter       {[sizing::figure cap_mim_m3_1,ff_per_um,tt]}   fF/um
    cap_feedback_side   {round(100.0 * [sizing::mim_side $cap_feedback $mim_area $mim_perimeter]) / 100.0}  um
}

# ------------------------------------------------------------------------------
# Control range
# ------------------------------------------------------------------------------

# IMIN holds at least 1.3 times the highest start current of the ring study, at
# ss, -40 C, 1.08 V, where the floor device also carries least, and keeps
# f(IMIN) at ff, 85 C, 1.2 V well under 0.95 of the bottom of the band. IT
# brings the slower of ss, -40 C and ss, 85 C at 1.08 V over the reach limit
# of the sizing with the top that the control stage reaches there, which
# lies a few percent under IMIN + IT. IT is a whole count of tail fingers.
sizing::rows {
    imin                4.5                                         uA
    it                  70                                          uA
}

# ------------------------------------------------------------------------------
# Control stage
# ------------------------------------------------------------------------------

# The pair runs near weak inversion at the smaller IT, where its gain rises
# with the current it sinks from node S. It keeps its size, because its
# gates load the OTA outputs and the CMFB's margin rests on that load, and
# the CMFB's replica of one finger sets the outputs' common mode. The tail
# and the floor are copies of the bias current, the floor device narrower
# by IMIN over that current. The tail fingers are 8 um wide so that the
# tail keeps 50 mV over its Vdsat at ff, 85 C, where the CMFB holds the OTA
# outputs near 0.70 V in the OTA study.
sizing::rows {
    control_w           8.0                                         um
    control_l           0.5                                         um
    control_nf          8                                           fingers
    control_bias        10                                          uA
    control_tail_w      8.0                                         um
    control_tail_l      1.0                                         um
    control_tail_nf     {round($it / $control_bias)}                fingers
    control_floor_w     {$control_tail_w * $imin / $control_bias}   um
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

# CI holds the largest crossover at a twelfth of the lowest band frequency.
# CI runs from each summing node to its output in series with one segment of
# the Rin tile, about twice 1/gm of the OTA's input pair, which moves the
# right-half-plane zero gm/(2 pi CI) of the Miller integrator out of the
# crossover window and into the left half plane.
sizing::rows {
    cap_integrator      1500                                        fF
    cap_integrator_side {round(100.0 * [sizing::mim_side $cap_integrator $mim_area $mim_perimeter]) / 100.0}  um
    integrator_resistor {$rin / $rin_segments}                      kohm
}

# ------------------------------------------------------------------------------
# Input network
# ------------------------------------------------------------------------------

# The SC converter draws a common-mode current from both summing nodes, 1.9
# and 2.6 uA at 400 and 550 MHz at tt in the converter study, so the sinks
# ICM carry the rest of what holds XA and XB at their level. The sinks are
# fingers of the bias diode's width scaled by their current, and IF leaves
# XA through an NMOS copy and enters XB through a PMOS mirror. The devices
# run in strong inversion at long lengths and are sized for a sigma of IF
# under 1%. In runs that the project does not keep, 1.6 times this gate area
# gave 0.75% against 0.95% over the same sixteen seeds, but took 550 ns
# against 341 ns to bring IF within 2% after power-up from an ideal IB.
sizing::rows {
    envelope_cm         0.45                                        V
    converter_common    2.3                                         uA
    input_level         0.3                                         V
    input_common        {($envelope_cm - $input_level) / $rin * 1e3 - $converter_common}  uA
    input_w             5.4                                         um
    input_l             9.6                                         um
    input_bias_nf       4                                           fingers
    input_common_w      {$input_w * $input_common * $input_bias_nf / $ibias}  um
    input_feedback_w    {$input_w * $current_feedback / $ibias}     um
    input_source_w      14.4                                        um
    input_source_l      5.4                                         um
    input_source_nf     4                                           fingers
}

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

# The input pair runs near 0.2 uA/um, so that its common source stays near
# 0.9 V at ss, -40 C, 1.08 V. The tail, the loads and the cascode bias are
# fingers of one PMOS unit at 2.5 uA. Half of each folding sink belongs to
# the CMFB, because a diode-loaded error pair moves its current by only
# about dV/(n Ut), too little for the 5 uA loads across the corners and too
# much gain over the whole 20 uA sink.
sizing::rows {
    ota_input_current   15                                          uA
    ota_output_current  5                                           uA
    ota_input_w         5.0                                         um
    ota_input_l         0.5                                         um
    ota_input_units     8                                           1
    ota_source_w        16.0                                        um
    ota_source_l        2.0                                         um
    ota_source_current  2.5                                         uA
    ota_bias_nf         {round($ibias / $ota_source_current)}       fingers
    ota_tail_nf         {round(2.0 * $ota_input_current / $ota_source_current)}  fingers
    ota_load_nf         {round($ota_output_current / $ota_source_current)}  fingers
    ota_cascode_bias_nf {round($ota_output_current / $ota_source_current)}  fingers
    ota_sink_w          4.0                                         um
    ota_sink_l          1.0                                         um
    ota_control_current 10                                          uA
    ota_sink_nf         {round(($ota_input_current + $ota_output_current - $ota_control_current) / $ibias)}  fingers
    ota_control_nf      {round($ota_control_current / $ibias)}      fingers
    ota_cascode_w       4.0                                         um
    ota_cascode_l       0.5                                         um
    ota_cascode_nf      4                                           fingers
    ota_cascode_bias_w  0.8                                         um
    ota_cascode_bias_l  2.0                                         um
}

# ------------------------------------------------------------------------------
# CMFB
# ------------------------------------------------------------------------------

# VCMIN is the gate-source voltage of one finger of the control pair device
# stacked on a Rin tile, both at 7.5 uA, so the outputs follow the control
# pair's threshold. The bypass capacitors across the averaging resistors
# keep the CMFB's phase margin with the integrator's series resistor.
sizing::rows {
    cmfb_level_current  7.5                                         uA
    cmfb_level_w        {$ota_source_w * $cmfb_level_current / $ota_source_current}  um
    follower_current    5                                           uA
    follower_bias_w     {$ota_sink_w * $follower_current / $ibias}  um
    cmfb_tail_current   {2.0 * $ibias}                              uA
    cmfb_tail_w         {$ota_sink_w * $cmfb_tail_current / $ibias}  um
    cmfb_pair_w         4.0                                         um
    cmfb_pair_l         0.5                                         um
    cmfb_pair_units     4                                           1
    cmfb_diode_w        4.0                                         um
    cmfb_diode_l        0.5                                         um
    cmfb_diode_nf       4                                           fingers
    follower_w          1.0                                         um
    follower_l          0.5                                         um
    follower_units      4                                           1
    cmfb_bypass         200                                         fF
    cmfb_bypass_side    {round(100.0 * [sizing::mim_side $cmfb_bypass $mim_area $mim_perimeter]) / 100.0}  um
}

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

# Every mirror leg of the reference stands under a cascode of equal density,
# so the lower devices of the diodes and of the outputs share one drain
# voltage. The trim cascodes take their gate from the top of a bias resistor
# that IREF crosses, and the PMOS cascodes share the gate of their lower
# devices. The trim mirror runs in weak inversion, because 10 uA spread over
# 92 fingers leaves no room for long fingers in one row, and its gate area
# is sized for matching instead.
#
# Six of the eight PMOS replica fingers feed RR directly, where they have
# room at every corner. Two feed the follower's replica device, whose
# source is RR's top, so RR still carries IR while the finger pair squeezed
# by the gate-source voltage at ss_cold and 1.08 V holds only a quarter of
# it. The output device carries the feed current at the replica's density,
# and a load source copies the PMOS gate into VRP beside it. A feed of 4
# fingers with a load source of 12 um held the DC load but rang under the
# switched load, with an overshoot of 0.44 of the dip at tt in a run that
# the project does not keep, so the feed keeps 16 fingers for the
# follower's gain and the load source tops it up.
#
# The bias resistor is three segments of the Rin tile, each written with the
# span between its contact slots as the tile writes it. The mirror gates
# hold about 10 pF each. A start-up kick pulls the trim gate up until a copy
# of the PMOS mirror carries more than a weak hold sink, so the reference
# does not wait for IREF to charge it.
sizing::rows {
    reference_trim_w            24.0                                um
    reference_trim_l            0.5                                 um
    reference_cascode_w         16.0                                um
    reference_cascode_l         1.0                                 um
    reference_bias_length       {$rin_length + 0.16}                um
    reference_switch_w          2.0                                 um
    reference_switch_l          0.35                                um
    reference_mirror_w          8.0                                 um
    reference_mirror_l          6.0                                 um
    reference_mirror_nf         8                                   fingers
    reference_direct_nf         6                                   fingers
    reference_share_nf          {$reference_mirror_nf - $reference_direct_nf}  fingers
    reference_feed_nf           16                                  fingers
    reference_mirror_cascode_w  32.0                                um
    reference_mirror_cascode_l  1.0                                 um
    reference_load_w            4.0                                 um
    reference_load_l            0.5                                 um
    reference_replica_w         8.0                                 um
    reference_replica_l         0.5                                 um
    reference_replica_nf        12                                  fingers
    reference_output_nf         {$reference_replica_nf * $reference_feed_nf / $reference_share_nf}  fingers
    reference_shunt_w           4.0                                 um
    reference_shunt_l           1.0                                 um
    reference_shunt_nf          4                                   fingers
    reference_sense_w           8.0                                 um
    reference_sense_l           1.0                                 um
    reference_hold_w            0.42                                um
    reference_hold_l            20.0                                um
    reference_kick_w            8.0                                 um
    reference_kick_l            1.0                                 um
    reference_decap             2000                                fF
    reference_decap_count       4                                   1
    reference_decap_side        {round(100.0 * [sizing::mim_side [expr {$reference_decap / $reference_decap_count}] $mim_area $mim_perimeter]) / 100.0}  um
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
        alf_pair_abba_n  [list W [value cmfb_pair_w] L [value cmfb_pair_l] U [value cmfb_pair_units]] \
        alf_pair_abba_p  [list W [value ota_input_w] L [value ota_input_l] U [value ota_input_units]] \
        alf_mirror_n     [list W [value reference_trim_w] L [value reference_trim_l] \
                              LEGS [list [value trim_base] 1 2 4 [value trim_base]] DIODE 0] \
        alf_mirror_p     {W 2.0 L 0.5 LEGS {2 1 1 2}} \
        alf_xpair_n      [list W [value ring_keeper_w] L [value ring_keeper_l] \
                              U [expr {int([value ring_keeper_nf]) / 2}]] \
        alf_xpair_p      {W 1.0 L 0.35 U 2} \
        alf_follower_nvt [list W [value follower_w] L [value follower_l] U [value follower_units]] \
        alf_res_hpo      [list W [value rin_width] L [value rin_length] N [value rin_segments]]]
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

# A MIM capacitor is a square plate whose side gives the table's value at tt.
proc sizing::cap_value {devices corner {name cap_feedback}} {
    set side [mim_side [value $name] [device $devices cap_mim_m3_1,ff_per_um2,tt] \
        [device $devices cap_mim_m3_1,ff_per_um,tt]]
    set which [cap_corner $corner]
    return [expr {[device $devices cap_mim_m3_1,ff_per_um2,$which] * $side ** 2
        + 4.0 * [device $devices cap_mim_m3_1,ff_per_um,$which] * $side}]
}

proc sizing::span {devices corner} {
    return [expr {[value span_x] / [resistor_ratio $devices $corner]}]
}

# Cf against its tt value, with the plate junctions of the switches held at
# their tt value
proc sizing::cap_ratio {devices corner} {
    set plate [expr {[value cap_plate] / 2.0}]
    return [expr {([cap_value $devices $corner] + $plate) / ([value cap_feedback] + $plate)}]
}

# The loop gain and the converter and control stage studies take the code
# and VRP of the trim formula at each corner, so these figures stay beside
# the measured ones below.
proc sizing::trim_factor {code} {
    set base [value trim_base]
    return [expr {double($base + $code) / ($base + [value trim_code_tt])}]
}

# The centre moves as 1/(RR Cf) with the corner and as the trim factor with
# the code. The best code brings the centre closest to the band centre.
proc sizing::centre {devices corner code} {
    return [expr {[value freq_centre] * [trim_factor $code]
        / ([resistor_ratio $devices $corner] * [cap_ratio $devices $corner])}]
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

# VRP - VRN at a corner and code, in mV
proc sizing::reference_voltage {devices corner code} {
    return [expr {[value ibias] * double([value trim_base]) / ([value trim_base] + $code)
        * [value resistor_reference] * [resistor_ratio $devices $corner]}]
}

# The converter's share of the loop gain, 2 Cf (VRP - VRN)/CI in V at the
# best code, with Cf and CI at the capacitor corner and the plate junctions
# of the switches in Cf.
proc sizing::converter_term {devices corner} {
    set code [best_code $devices $corner]
    set cap [expr {[cap_value $devices $corner] + [value cap_plate] / 2.0}]
    return [expr {2.0 * $cap / [cap_value $devices $corner cap_integrator]
        * [reference_voltage $devices $corner $code] * 1e-3}]
}

# ------------------------------------------------------------------------------
# Measured reference
# ------------------------------------------------------------------------------

source [file join $sizing::root study trim.tcl]
source [file join $sizing::root study mismatch.tcl]

# VRP in mV with no load by condition and code, from a trim table of the
# reference study
proc sizing::reference_voltages {path} {
    set rows [trim::read $path trim]
    set voltages {}
    foreach condition [bounds::conditions] {
        lassign $condition corner vdd
        if {[catch {trim::by_code $rows $corner $vdd} found]} {
            error "$path: $found"
        }
        dict for {code row} $found {
            set vrp [trim::column $row vrp_mv]
            if {$vrp <= 0} {
                error "$path: $condition V has VRP $vrp mV at code $code"
            }
            dict set voltages $condition $code $vrp
        }
    }
    set extra [expr {[llength $rows] - [llength $trim::codes] * [llength [bounds::conditions]]}]
    if {$extra > 0} {
        error "$path holds $extra rows outside the [llength [bounds::conditions]] conditions"
    }
    return $voltages
}

# IF is fixed by IBIAS, so the centre moves as vref/VRP with the measured
# VRP and as 1/Cf with the capacitor corner.
proc sizing::measured_centre {devices voltages condition code} {
    if {![dict exists $voltages $condition $code]} {
        error "the reference table has no VRP for $condition V at code $code"
    }
    return [expr {[value freq_centre] * [value vref] / [dict get $voltages $condition $code]
        / [cap_ratio $devices [lindex $condition 0]]}]
}

# The code whose centre lies closest to the band centre in log terms. A tie
# goes to the lower code.
proc sizing::predicted_code {devices voltages condition} {
    set best {}
    foreach code $trim::codes {
        set centre [measured_centre $devices $voltages $condition $code]
        set error  [expr {abs(log($centre / [value freq_centre]))}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    return [lindex $best 0]
}

# x follows the resistor corner, as Rin does.
proc sizing::measured_band {devices voltages condition} {
    set x    [span $devices [lindex $condition 0]]
    set code [predicted_code $devices $voltages $condition]
    set fc   [measured_centre $devices $voltages $condition $code]
    set high [expr {$fc * (1 + $x)}]
    set low  [expr {$fc * (1 - $x)}]
    return [dict create x $x code $code vrp [dict get $voltages $condition $code] fc $fc \
        high $high low $low margin [expr {min($high - [value freq_high], [value freq_low] - $low)}]]
}

# ------------------------------------------------------------------------------
# Mismatch budget
# ------------------------------------------------------------------------------

# The sigma of fc may take a third of the least coverage margin of the ss
# corners at 1.08 V.
namespace eval sizing {
    variable budget_condition {ss_hot 1.08}
    variable budget_margins   {{ss_cold 1.08} {ss_hot 1.08}}
    variable budget_divisor   3.0
    variable sampled_codes    {0 3 7}
}

# The reference samples hold codes 0, 3 and 7. A code halfway between two
# of them takes the higher.
proc sizing::sampled_code {code} {
    variable sampled_codes
    set nearest {}
    foreach sampled [lsort -integer $sampled_codes] {
        set distance [expr {abs($code - $sampled)}]
        if {$nearest eq "" || $distance <= [lindex $nearest 1]} {
            set nearest [list $sampled $distance]
        }
    }
    return [lindex $nearest 0]
}

# Relative sigmas of fc at the budget condition and the given code, as
# dicts of name, source, sigma and part. IR and RR are parts of VRP, whose
# samples already hold them, and are not added again.
proc sizing::mismatch_items {samples kit code} {
    variable budget_condition
    lassign $budget_condition corner vdd
    set seeds   $mismatch::seeds
    set sampled [sampled_code $code]

    # samples
    set vrp      [mismatch::statistics $samples reference $corner $vdd vrp_mv_$sampled $seeds]
    set ir       [mismatch::statistics $samples reference $corner $vdd ir_ua_$sampled $seeds]
    set feedback [mismatch::statistics $samples input $corner $vdd if_ua $seeds]

    # Rin tile, segments in series
    set width    [value rin_width]
    set length   [value rin_length]
    set segments [value rin_segments]
    set resistor [mismatch::device_sigma [mismatch::coefficient $kit sw_mm_sky130_fd_pr__res_high_po] \
        $width $length $segments]

    # Each input resistor carries (VCM - level)/Rin. A mismatch d between
    # the two moves f as an input offset, by that current x d / (2 IF).
    set current [expr {([value envelope_cm] - [value input_level]) / [value rin] * 1e3}]
    set input   [expr {$current * sqrt(2.0) * $resistor / (2.0 * [value current_feedback])}]

    # Cf, two plates taking turns
    set side [value cap_feedback_side]
    set cap  [expr {[mismatch::device_sigma [mismatch::coefficient $kit sw_mm_cmim] $side $side 1]
        / sqrt(2.0)}]

    set tile [format "%g segments of %g x %g um" $segments $width $length]
    return [list \
        [dict create name VRP source "reference vrp_mv_$sampled" \
            sigma [dict get $vrp relative] part ""] \
        [dict create name IR source "reference ir_ua_$sampled" \
            sigma [dict get $ir relative] part VRP] \
        [dict create name RR source "kit res_high_po, $tile" sigma $resistor part VRP] \
        [dict create name IF source "input if_ua" sigma [dict get $feedback relative] part ""] \
        [dict create name Rin source [format "kit res_high_po, %.3g uA each against 2 IF" $current] \
            sigma $input part ""] \
        [dict create name Cf source [format "kit cmim, two plates of %g um" $side] \
            sigma $cap part ""]]
}

# Judges fc x sqrt of the sum of the added items squared against the least
# margin of the given ones, a dict of condition and MHz. Conditions are
# visited in sorted order and a tie keeps the first, so the pick does not
# follow the order of the dict.
proc sizing::budget {items fc margins} {
    variable budget_divisor
    if {![string is double -strict $fc] || $fc <= 0} {
        error "fc '$fc' is not a positive frequency"
    }

    # items
    set sum   0.0
    set added 0
    foreach item $items {
        foreach key {name source sigma part} {
            if {![dict exists $item $key]} {
                error "the budget item {$item} has no $key"
            }
        }
        set sigma [dict get $item sigma]
        if {![string is double -strict $sigma] || $sigma < 0} {
            error "the budget item [dict get $item name] has sigma '$sigma', not a number of 0 or more"
        }
        if {[dict get $item part] eq ""} {
            set sum [expr {$sum + $sigma ** 2}]
            incr added
        }
    }
    if {$added == 0} {
        error "the budget has no item to add"
    }

    # least margin
    set least {}
    foreach condition [lsort -dictionary [dict keys $margins]] {
        set margin [dict get $margins $condition]
        if {![string is double -strict $margin]} {
            error "the margin at $condition is '$margin', not a number"
        }
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $condition $margin]
        }
    }
    if {$least eq ""} {
        error "the budget has no margin to hold"
    }
    lassign $least condition margin

    set total [expr {sqrt($sum)}]
    set sigma [expr {$fc * $total}]
    set limit [expr {$margin / $budget_divisor}]
    return [dict create total $total sigma $sigma condition $condition margin $margin \
        limit $limit met [expr {$sigma <= $limit}]]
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

namespace eval sizing {
    variable margin_limit 25.0
    variable band_top     0.97
    variable band_bottom  0.95
}

proc sizing::band {devices corner} {
    set x    [span $devices $corner]
    set code [best_code $devices $corner]
    set fc   [centre $devices $corner $code]
    return [dict create x $x code $code fc $fc high [expr {$fc * (1 + $x)}] \
        low [expr {$fc * (1 - $x)}]]
}

# The bottom of the band at the formula's best code, lowest over the corners
proc sizing::lowest_frequency {devices} {
    variable corners
    return [tcl::mathfunc::min {*}[lmap corner $corners {dict get [band $devices $corner] low}]]
}

proc sizing::ratio {numerator denominator} {
    foreach value [list $numerator $denominator] {
        if {![string is double -strict $value]} {
            return $value
        }
    }
    return [format %.3f [expr {$numerator / $denominator}]]
}

# Loop gain lines at the formula's best code, from a control stage table and
# a ring study, and the count of unmet figures among them
proc sizing::loop_report {devices control study} {
    variable corners
    set converter [dict create]
    foreach corner $corners {
        dict set converter $corner [converter_term $devices $corner]
    }
    set entries [loop::crossovers [loop::read $control] [bounds::slopes $study] $converter]
    set lines [list "Loop gain at the formula's best code, CI [format %.4g [value cap_integrator]] fF" ""]
    set layout "%-13s %-6s %-15s %-15s %-16s %s"
    lappend lines [format $layout condition edge "dIS/dV uA/V" "df/dIS MHz/uA" "2 Cf dV/CI mV" \
        "crossover MHz"]
    foreach entry $entries {
        dict with entry {}
        lappend lines [format $layout $condition $edge [format %.1f $gain] \
            [expr {[string is double -strict $slope] ? [format %.3f $slope] : $slope}] \
            [format %.2f [expr {$term * 1e3}]] \
            [expr {[string is double -strict $crossover] ? [format %.2f $crossover] : $crossover}]]
    }
    lappend lines ""
    lassign [loop::judge $entries [lowest_frequency $devices]] judged count
    return [list [concat $lines $judged] $count]
}

# Every table is read and the budget worked out before the first line is
# printed, so a missing or garbled table stops the report at once.
proc sizing::report {devices study control converter reference samples} {
    variable corners
    variable margin_limit
    variable band_top
    variable band_bottom
    variable budget_condition
    variable budget_margins
    set curves   [bounds::load $study]
    set voltages [reference_voltages $reference]
    set rows     [mismatch::samples $samples]
    set kit      [mismatch::kit_file]
    set imin [value imin]
    set top  [expr {$imin + [value it]}]
    set unmet 0

    # bands and budget
    set bands [dict create]
    foreach condition [bounds::conditions] {
        dict set bands $condition [measured_band $devices $voltages $condition]
    }
    set margins [dict create]
    foreach condition $budget_margins {
        dict set margins $condition [dict get $bands $condition margin]
    }
    set budget_band [dict get $bands $budget_condition]
    set items [mismatch_items $rows $kit [dict get $budget_band code]]
    set judgement [budget $items [dict get $budget_band fc] $margins]

    # span and trim
    puts "Span and trim at the measured VRP"
    puts ""
    set layout "%-13s %-7s %-6s %-9s %-9s %-11s %-11s %-12s %s"
    puts [format $layout condition x code "VRP mV" "fc MHz" "f high MHz" "f low MHz" \
        "margin MHz" "reach ratio"]
    foreach condition [bounds::conditions] {
        set band [dict get $bands $condition]
        dict with band {}
        set reach [bounds::frequency [dict get $curves $condition] $top]
        set text [format %.1f $margin]
        if {$margin < $margin_limit} {
            incr unmet
            append text " unmet"
        }
        puts [format $layout $condition [format %.3f $x] $code [format %.1f $vrp] \
            [format %.1f $fc] [format %.1f $high] [format %.1f $low] $text [ratio $high $reach]]
    }
    puts ""
    puts [format "formula trim range %.3f, largest step %.1f%%, least margin %g MHz" \
        [expr {[trim_factor 7] / [trim_factor 0]}] \
        [expr {100.0 * ([trim_factor 1] / [trim_factor 0] - 1)}] $margin_limit]
    puts ""

    # mismatch budget
    puts [format "Mismatch budget of fc at %s, code %d, %d seeds" $budget_condition \
        [dict get $budget_band code] [llength $mismatch::seeds]]
    puts ""
    set layout "%-6s %-54s %s"
    puts [format $layout item source "sigma %"]
    foreach item $items {
        dict with item {}
        if {$part ne ""} {
            set name "  $name"
            append source ", in $part"
        }
        puts [format $layout $name $source [format %.3f [expr {100.0 * $sigma}]]]
    }
    puts ""
    dict with judgement {}
    if {!$met} {
        incr unmet
    }
    puts [format "sigma of fc %.3f%% or %.2f MHz at %.1f MHz, max %.2f MHz\
        (a third of the %.1f MHz margin at %s), %s" [expr {100.0 * $total}] $sigma \
        [dict get $budget_band fc] $limit $margin $condition [expr {$met ? "met" : "unmet"}]]
    puts ""

    # band bound
    puts "Band bound at the predicted code"
    puts ""
    set layout "%-13s %-6s %-16s %-16s %s"
    puts [format $layout condition code "top ratio" "bottom ratio" result]
    foreach condition [bounds::conditions] {
        set band [dict get $bands $condition]
        dict with band {}
        set points [dict get $curves $condition]
        set upper [ratio $high [bounds::frequency $points $top]]
        set lower [ratio [bounds::frequency $points $imin] $low]
        set met [expr {[string is double -strict $upper] && $upper <= $band_top
            && [string is double -strict $lower] && $lower <= $band_bottom}]
        if {!$met} {
            incr unmet
        }
        puts [format $layout $condition $code $upper $lower [expr {$met ? "met" : "unmet"}]]
    }
    puts ""
    puts "top ratio fc x (1 + x) / f(IMIN + IT), max $band_top;\
        bottom ratio f(IMIN) / (fc x (1 - x)), max $band_bottom"
    puts ""

    incr unmet [bounds::report $study $imin [value it] [bounds::read_settle $converter]]
    puts ""

    # loop gain
    lassign [loop_report $devices $control $study] lines count
    puts [join $lines \n]
    incr unmet $count
    puts ""
    puts "$unmet figures unmet"
    return $unmet
}

proc sizing::main {devices_path study control converter reference samples out} {
    set devices [characterise::read_table $devices_path]
    evaluate
    write_spice [file join $out params.spice]
    write_tcl   [file join $out params.tcl]
    set unmet [report $devices $study $control $converter $reference $samples]
    puts ""
    puts "wrote [file join $out params.spice] and params.tcl"
    return $unmet
}

if {[info exists argv0] && [file normalize $argv0] eq $sizing::script} {
    set out       [file join $sizing::root build sizing]
    set study     [file join $sizing::root doc ring_study.csv]
    set control   [file join $sizing::root doc control_study.csv]
    set converter [file join $sizing::root doc converter.csv]
    set reference [file join $sizing::root doc reference.csv]
    set samples   [file join $sizing::root doc reference_mismatch.csv]
    if {[llength $argv] > 0} {
        set out [file normalize [lindex $argv 0]]
    }
    if {[catch {sizing::main [file join $sizing::root sizing devices.tcl] $study $control \
            $converter $reference $samples $out} message]} {
        puts stderr "sizing.tcl: $message"
        exit 1
    }
}
