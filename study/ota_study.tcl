# ==============================================================================
# ota_study.tcl : OTA, CMFB and input network on the cell
# ==============================================================================

namespace eval ota {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    variable inputs       {-0.2 0 0.2}
    variable sense        20
    variable gain_limit   32
    variable margin_limit 45
    variable error_limit  20
    variable room_limit   0.05
    variable op_corners   {{ss_cold 1.08} {ff_hot 1.2}}
    variable columns      {corner vdd gain_db ugbw_mhz ota_pm_deg lag_12_deg lag_25_deg
                           bare_12_deg bare_25_deg cmfb_gain_db cmfb_ugf_mhz cmfb_pm_deg
                           error_low_mv error_mid_mv error_high_mv error_mv vocm_v xa_v
                           idd_ua idd_input_ua idd_ota_ua idd_cmfb_ua}
}

source [file join $ota::root study ring_study.tcl]
source [file join $ota::root study ac.tcl]
source [file join $ota::root study op.tcl]

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# The input network, the OTA and the CMFB with their own bias currents and
# supply sources, the control stage as the OTA's load, and CI. A stand-in for
# the SC converter draws its common-mode current from both summing nodes and
# moves a differential current set by Vod through a low-pass of 1e6 s, so
# the loop is closed at DC only. In the gain bench CI alone runs from each
# output to ground. In the CMFB bench CI in series with a segment of the Rin
# tile runs from each summing node to its output, as in the block, and the
# bare bench leaves the segment out.
proc ota::bench {corner vdd mode {netlists ""}} {
    variable root
    variable sense
    if {$netlists eq ""} {
        set netlists [file join $root build netlists]
    }
    set includes {}
    foreach cell {alf_res_hpo alf_pair_abba_p alf_pair_abba_n alf_follower_nvt
                  alf_input alf_ota alf_cmfb alf_control} {
        lappend includes ".include [file join $netlists $cell.spice]"
    }
    set side [sizing::value cap_integrator_side]
    set mim "sky130_fd_pr__cap_mim_m3_1  w=$side  l=$side"
    # one segment of the Rin tile, modelled over the span between its contacts
    set resistor "sky130_fd_pr__res_high_po_0p69  l=[expr {[sizing::value rin_length] + 0.16}]"
    if {$mode eq "gain"} {
        set integrators "XCIA     vop    0      $mim\nXCIB     von    0      $mim"
    } elseif {$mode eq "bare"} {
        set integrators "XCIA     xa     vop    $mim\nXCIB     xb     von    $mim"
    } else {
        set integrators "XCIA     xa     cia    $mim\nXRZA     cia    vop    0  $resistor
XCIB     xb     cib    $mim\nXRZB     cib    von    0  $resistor"
    }
    set cm [sizing::value envelope_cm]
    return "* OTA, CMFB and input network at [dict get $corner name], $vdd V, $mode bench
[spice::library $corner]
[join $includes \n]
.temp [dict get $corner temp]

* supplies
VDDIN    vddin  0      $vdd
VDDOTA   vddota 0      $vdd
VDDCMFB  vddcm  0      $vdd
VDDCTRL  vddct  0      $vdd
IBIN     vddin  ibin   dc [sizing::value ibias]u
IBOTA    vddota ibota  dc [sizing::value ibias]u
IBCMFB   vddcm  ibcm   dc [sizing::value ibias]u
IBCTRL   vddct  ibct   dc [sizing::value control_bias]u

* envelope
VCM      envcm  0      $cm
VID      vid    0      0
EENVP    envp   envcm  vid    0      0.5
EENVN    envn   envcm  vid    0      -0.5

* cells
XIN      envp   envn   xa     xb     ibin   vddin  0   alf_input
XOTA     xa     xb     vop    von    vcmfbl ibota  vddota  0  alf_ota
XCMFB    vop    von    vcmfb  vcmsense  vcmref  ibcm  vddcm  0  alf_cmfb
VPROBE   vcmfbl vcmfb  dc 0   ac 0
IPROBE   0      vcmfbl dc 0   ac 0
$integrators

* control stage and ring bias diode
XCTRL    vop    von    s      ibct   vddct  0   alf_control
[study::bias_diode d vddct]
VS       d      s      0

* converter stand-in
ICOMA    xa     0      dc [sizing::value converter_common]u
ICOMB    xb     0      dc [sizing::value converter_common]u
IFA      0      xa     dc [sizing::value current_feedback]u
IFB      xb     0      dc [sizing::value current_feedback]u
EOD      od     0      vop    von    1
RLOW     od     lp     1e6
CLOW     lp     0      1
GSCA     0      xa     lp     0      ${sense}u
GSCB     xb     0      lp     0      ${sense}u

* stimulus
IACA     0      xa     dc 0   ac 0
IACB     xb     0      dc 0   ac 0
"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

namespace eval ota {
    variable cells    {alf_input xin alf_ota xota alf_cmfb xcmfb alf_control xctrl}
    variable supplies {in vddin ota vddota cmfb vddcmfb}
}

proc ota::devices {netlists} {
    variable cells
    set found {}
    foreach {cell instance} $cells {
        lappend found {*}[op::devices $netlists $cell "$instance."]
    }
    return $found
}

# The gain bench prints the operating point, the supply currents and the
# ratio of (VOP - VON) to (XA - XB) for a differential AC current into the
# summing nodes.
proc ota::gain_deck {corner vdd dir {netlists ""}} {
    variable root
    variable supplies
    if {$netlists eq ""} {
        set netlists [file join $root build netlists]
    }
    set currents [join [lmap {name source} $supplies {string cat "i($source)"}]]
    return "[bench $corner $vdd gain $netlists]
.control
set num_threads=1
op
[op::prints [devices $netlists] [file join $dir op.txt]]
print $currents >> [file join $dir op.txt]
print v(vop) v(von) v(xa) v(xb) v(xcmfb.vcmin) v(vcmsense) v(vcmref) >> [file join $dir op.txt]
alter iaca acmag=0.5
alter iacb acmag=0.5
ac dec 20 1 1e10
let gain = (v(vop) - v(von)) / (v(xa) - v(xb))
wrdata [file join $dir gain.txt] db(gain) 180 / pi * cph(gain)
.endc
.end
"
}

# The CMFB bench breaks the loop between the error amplifier's output and
# the folding sinks with a series voltage source and a shunt current source,
# and combines the two AC runs as Middlebrook's method does. It then sweeps
# the envelope difference for the common-mode error.
proc ota::cmfb_deck {corner vdd dir {netlists ""}} {
    variable inputs
    set from [lindex $inputs 0]
    set to   [lindex $inputs end]
    set step [expr {($to - $from) / ([llength $inputs] - 1)}]
    return "[bench $corner $vdd probe $netlists]
.control
set num_threads=1
op
[probe_lines vprobe iprobe vcmfb vcmfbl [file join $dir probe.txt]]
alter vprobe acmag=0
alter iprobe acmag=0
alter iaca acmag=0.5
alter iacb acmag=0.5
ac dec 20 1e3 1e10
let integrator = v(vop) - v(von)
wrdata [file join $dir integrator.txt] db(integrator) 180 / pi * cph(integrator)
dc vid $from $to $step
wrdata [file join $dir cm.txt] (v(vop) + v(von)) / 2 - v(xcmfb.vcmin)
.endc
.end
"
}

# The loop is broken between the driving node and the driven node by the
# series source, whose positive end is on the driven side, and the shunt
# source pushes current into the driven node. The first run gives
# Tv = -v(driving)/v(driven), the second Ti as the share of the injected
# current that flows back into the driving side over the share that flows
# on, and T = (Tv Ti - 1)/(Tv + Ti + 2). Both sources must be at zero AC.
proc ota::probe_lines {series shunt driving driven path} {
    return "alter $series acmag=1
ac dec 20 1e3 1e10
let tv = -v($driving) / v($driven)
alter $series acmag=0
alter $shunt acmag=1
ac dec 20 1e3 1e10
let ti = i($series) / (1 - i($series))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata $path db(loop) 180 / pi * cph(loop)"
}

# The bare bench measures the integrator with CI alone from each summing
# node to its output.
proc ota::bare_deck {corner vdd dir {netlists ""}} {
    return "[bench $corner $vdd bare $netlists]
.control
set num_threads=1
op
alter iaca acmag=0.5
alter iacb acmag=0.5
ac dec 20 1e3 1e10
let integrator = v(vop) - v(von)
wrdata [file join $dir integrator.txt] db(integrator) 180 / pi * cph(integrator)
.endc
.end
"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc ota::printed {path} {
    if {![file readable $path]} {
        error "the operating point $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Phase that the integrator (VOP - VON) over a differential current into
# the summing nodes loses beyond the 90 degrees of 1/(s CI), at a frequency.
proc ota::integrator_lag {path frequency} {
    return [expr {-[ac::phase_at $path $frequency] - 90.0}]
}

# Common-mode error in mV at each envelope difference of the sweep.
proc ota::cm_errors {path} {
    variable inputs
    set rows [edges::load $path 1]
    if {[llength $rows] != [llength $inputs]} {
        error "$path holds [llength $rows] points, not [llength $inputs]"
    }
    set errors {}
    foreach row $rows input $inputs {
        if {abs([lindex $row 0] - $input) > 1e-6} {
            error "$path has a point at [lindex $row 0] V where $input V was swept"
        }
        lappend errors [expr {[lindex $row 1] * 1e3}]
    }
    return $errors
}

# the magnitude of the largest error of the sweep
proc ota::largest_error {errors} {
    if {[llength $errors] == 0} {
        error "no common-mode error to judge"
    }
    return [tcl::mathfunc::max {*}[lmap value $errors {expr {abs($value)}}]]
}

# supply current of the three cells in uA, each printed once as i(source)
proc ota::supply {output} {
    variable supplies
    set total 0.0
    set parts {}
    foreach {name source} $supplies {
        set value [lindex [spice::figures $output [list "i\\($source\\)"]] 0]
        dict set parts $name [expr {-$value * 1e6}]
        set total [expr {$total - $value * 1e6}]
    }
    dict set parts total $total
    return $parts
}

proc ota::condition {corner vdd gain_dir cmfb_dir bare_dir output} {
    set gain  [ac::gain [file join $gain_dir gain.txt]]
    set loop  [ac::loop [file join $cmfb_dir probe.txt]]
    set error [cm_errors [file join $cmfb_dir cm.txt]]
    lassign [spice::figures $output [list {v\(vop\)} {v\(von\)} {v\(xa\)}]] vop von xa
    return [dict create corner $corner vdd $vdd \
        gain_db [dict get $gain gain_db] ugbw_mhz [dict get $gain ugf_mhz] \
        ota_pm_deg [expr {180.0 - [dict get $gain lag_deg]}] \
        lag_12_deg [integrator_lag [file join $cmfb_dir integrator.txt] 12e6] \
        lag_25_deg [integrator_lag [file join $cmfb_dir integrator.txt] 25e6] \
        bare_12_deg [integrator_lag [file join $bare_dir integrator.txt] 12e6] \
        bare_25_deg [integrator_lag [file join $bare_dir integrator.txt] 25e6] \
        cmfb_gain_db [dict get $loop gain_db] cmfb_ugf_mhz [dict get $loop ugf_mhz] \
        cmfb_pm_deg [dict get $loop pm_deg] \
        error_low_mv [lindex $error 0] error_mid_mv [lindex $error 1] \
        error_high_mv [lindex $error 2] \
        error_mv [largest_error $error] \
        vocm_v [expr {($vop + $von) / 2.0}] xa_v $xa \
        idd_ua [dict get [supply $output] total] idd_input_ua [dict get [supply $output] in] \
        idd_ota_ua [dict get [supply $output] ota] idd_cmfb_ua [dict get [supply $output] cmfb]]
}

# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

proc ota::main {jobs} {
    variable root
    variable columns
    set corners [study::corners [file join $root signoff pfm.limits.toml]]
    sizing::evaluate
    set netlists [file join $root build netlists]
    set devices [devices $netlists]

    set batch {}
    foreach vdd $study::supplies {
        foreach corner $corners {
            set key [list [dict get $corner name] $vdd]
            set base [file join $root build ota_study [join $key _]]
            file delete -force $base
            lappend batch [list [list gain {*}$key] \
                [gain_deck $corner $vdd [file join $base gain]] [file join $base gain]]
            lappend batch [list [list cmfb {*}$key] \
                [cmfb_deck $corner $vdd [file join $base cmfb]] [file join $base cmfb]]
            lappend batch [list [list bare {*}$key] \
                [bare_deck $corner $vdd [file join $base bare]] [file join $base bare]]
        }
    }
    set started [clock milliseconds]
    spice::batch $batch $jobs
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set outputs {}
    foreach vdd $study::supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set path [file join $root build ota_study "${name}_$vdd" gain op.txt]
            dict set outputs [list gain $name $vdd] [ota::printed $path]
        }
    }

    set rows {}
    set tables {}
    foreach vdd $study::supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set base [file join $root build ota_study "${name}_$vdd"]
            set output [dict get $outputs [list gain $name $vdd]]
            set row [condition $name $vdd [file join $base gain] [file join $base cmfb] \
                [file join $base bare] $output]
            set table [op::read $output $devices]
            dict set tables [list $name $vdd] $table
            lappend rows $row
            puts [csv_line $row]
        }
    }
    write_csv [file join $root doc ota.csv] $rows
    write_rst [file join $root doc ota.rst] $rows $tables $outputs [llength $batch] $jobs $seconds
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

proc ota::csv_line {row} {
    variable columns
    set formats {corner %s vdd %s gain_db %.2f ugbw_mhz %.2f ota_pm_deg %.2f lag_12_deg %.2f lag_25_deg %.2f
                 bare_12_deg %.2f bare_25_deg %.2f cmfb_gain_db %.2f
                 cmfb_ugf_mhz %.2f cmfb_pm_deg %.2f error_low_mv %.2f error_mid_mv %.2f
                 error_high_mv %.2f error_mv %.2f vocm_v %.4f xa_v %.4f idd_ua %.2f
                 idd_input_ua %.2f idd_ota_ua %.2f idd_cmfb_ua %.2f}
    return [join [lmap column $columns {format [dict get $formats $column] [dict get $row $column]}] ,]
}

proc ota::write_csv {path rows} {
    variable columns
    set lines [list [join $columns ,]]
    foreach row $rows {
        lappend lines [csv_line $row]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# a result cell, with the worst condition marked
proc ota::verdict {row worst key limit sense} {
    set text [expr {[ac::met [dict get $row $key] $limit $sense] ? "met" : "unmet"}]
    if {[dict get $row corner] eq [dict get $worst corner] && [dict get $row vdd] eq [dict get $worst vdd]} {
        append text ", worst"
    }
    return $text
}

proc ota::write_rst {path rows tables outputs runs jobs seconds} {
    variable gain_limit
    variable margin_limit
    variable error_limit
    variable room_limit
    variable op_corners
    variable inputs
    variable sense
    set out {}
    lappend out ".. Generated by make ota-study (tclsh study/ota_study.tcl), with ota.csv. Not edited by hand." ""
    lappend out "OTA, CMFB and input network study" "=================================" ""
    lappend out "This section gives the figures of the input network alf_input, the OTA alf_ota and its common-mode feedback alf_cmfb, measured together on schematic at the seven corners of the specification at 1.2 V and at 1.08 V."
    lappend out "Each cell takes its own bias current of [sizing::value ibias] uA from a bench source, and the control stage alf_control with a copy of the ring's PMOS bias diode loads the OTA outputs."
    lappend out "The envelope sits at its common mode of [sizing::value envelope_cm] V."
    lappend out "A bench stand-in for the SC converter draws [sizing::value converter_common] uA from each summing node and moves IF plus [format %g $sense] uA/V times Vod into XA and out of XB, through a low-pass filter of 1e6 s, so the differential loop is closed at DC only."
    lappend out "The integrator on each side is CI of [sizing::value cap_integrator] fF, a MIM plate of the kit at the corner's capacitor corner, in series with a res_high_po segment of the Rin tile, [sizing::value integrator_resistor] kohm at tt, at the corner's resistor corner."
    lappend out "The models are the kit's libs.tech/combined library." ""

    lappend out "1 Cells under test" "------------------" ""
    lappend out "The sizes of the three cells and of the integrator are listed in the following table, as the sizing script wrote them for this study." ""
    set sizes {}
    foreach name [dict keys $sizing::table] {
        if {[regexp {^(envelope_cm|converter_common|input_|ota_|cmfb_|follower_|cap_integrator|integrator_)} $name]} {
            lappend sizes [list $name [format %.6g [sizing::value $name]] [dict get $sizing::table $name unit]]
        }
    }
    lappend out [study::table {Name Value Unit} $sizes] ""

    lappend out "2 Differential gain" "-------------------" ""
    lappend out "The DC gain and the unity-gain frequency of the ratio of (VOP - VON) to (XA - XB) are listed in the following table, for a differential AC current into the summing nodes. In this bench CI alone runs from each output to ground, so that it loads the OTA without closing a loop around it. The gain must be at least $gain_limit dB at every condition. The phase margin is 180 degrees less the phase lost from DC to unity gain, as the OTA would have it in unity feedback with this load." ""
    set worst [ac::worst $rows gain_db min]
    set table [lmap row $rows {
        list [dict get $row corner] [dict get $row vdd] [format %.2f [dict get $row gain_db]] \
            [verdict $row $worst gain_db $gain_limit min] [format %.2f [dict get $row ugbw_mhz]] \
            [format %.1f [dict get $row ota_pm_deg]]
    }]
    lappend out [study::table {Corner "VDD (V)" "Gain (dB)" Result "Unity gain (MHz)" "Phase margin (deg)"} $table] ""
    set least [ac::worst $rows ugbw_mhz min]
    lappend out "The least unity-gain frequency is [format %.2f [dict get $least ugbw_mhz]] MHz at [dict get $least corner], [dict get $least vdd] V." ""

    lappend out "3 Integrator" "------------" ""
    lappend out "The integrator's transfer, (VOP - VON) over a differential current into the summing nodes, is measured with the integrator from each summing node to its output, as in the block. Its phase is compared with the 90 degrees of 1/(s CI) at 12 and 25 MHz, the ends of the loop's crossover window. A positive figure is a lag, which the loop's phase margin loses, and a negative one a lead. The bare columns come from a third bench with CI alone, where the right-half-plane zero gm/(2 pi CI) of the Miller integrator lies near the crossover, and show what the series resistor takes out." ""
    set table [lmap row $rows {
        list [dict get $row corner] [dict get $row vdd] [format %.1f [dict get $row lag_12_deg]] \
            [format %.1f [dict get $row lag_25_deg]] [format %.1f [dict get $row bare_12_deg]] \
            [format %.1f [dict get $row bare_25_deg]]
    }]
    lappend out [study::table {Corner "VDD (V)" "Lag at 12 MHz (deg)" "Lag at 25 MHz (deg)" "Bare at 12 MHz (deg)" "Bare at 25 MHz (deg)"} $table] ""
    set most [ac::worst $rows lag_25_deg max]
    set figure [dict get $most lag_25_deg]
    set where "[dict get $most corner], [dict get $most vdd] V"
    if {$figure < 0} {
        lappend out "With the series resistor the integrator leads at 25 MHz at every condition, least, by [format %.1f [expr {-$figure}]] degrees, at $where." ""
    } else {
        lappend out "With the series resistor the largest lag at 25 MHz is [format %.1f $figure] degrees, at $where." ""
    }

    lappend out "4 CMFB loop" "-----------" ""
    lappend out "The CMFB loop gain is measured with the integrator in place as in the block. A series voltage source and a shunt current source break the loop at the error amplifier's output, the gate line VCMFB of the folding sinks, and the two AC runs are combined by Middlebrook's formula. The phase margin must be at least $margin_limit degrees. The tail node of the error pair is its Vds in the gain bench, which must stay at or above 0.15 V at ss, -40 C, 1.08 V and at ff, 85 C, 1.2 V." ""
    set worst [ac::worst $rows cmfb_pm_deg min]
    set table [lmap row $rows {
        set tail [dict get [dict get $tables [list [dict get $row corner] [dict get $row vdd]]] xcmfb.xtail vds]
        list [dict get $row corner] [dict get $row vdd] [format %.2f [dict get $row cmfb_gain_db]] \
            [format %.2f [dict get $row cmfb_ugf_mhz]] [format %.2f [dict get $row cmfb_pm_deg]] \
            [verdict $row $worst cmfb_pm_deg $margin_limit min] [format %.3f [expr {abs($tail)}]]
    }]
    lappend out [study::table {Corner "VDD (V)" "DC gain (dB)" "Unity gain (MHz)" "Phase margin (deg)" Result "Tail node (V)"} $table] ""
    set least [ac::worst $rows cmfb_gain_db min]
    lappend out "The least DC loop gain is [format %.2f [dict get $least cmfb_gain_db]] dB at [dict get $least corner], [dict get $least vdd] V." ""

    lappend out "5 Common-mode error" "-------------------" ""
    lappend out "The common-mode error is (VOP + VON)/2 minus VCMIN, the reference level at the gate of the third follower, at an envelope difference of [join $inputs {, }] V in the CMFB bench. Its magnitude must be at most $error_limit mV." ""
    set worst [ac::worst $rows error_mv max]
    set table [lmap row $rows {
        list [dict get $row corner] [dict get $row vdd] [format %.4f [dict get $row vocm_v]] \
            [format %.2f [dict get $row error_low_mv]] [format %.2f [dict get $row error_mid_mv]] \
            [format %.2f [dict get $row error_high_mv]] [verdict $row $worst error_mv $error_limit max]
    }]
    lappend out [study::table [list Corner "VDD (V)" "VOCM at 0 V (V)" \
        "At [lindex $inputs 0] V (mV)" "At [lindex $inputs 1] V (mV)" "At [lindex $inputs 2] V (mV)" Result] $table] ""

    lappend out "6 Supply current" "----------------" ""
    lappend out "The supply current of each cell at tt is listed in the following table. Each share holds the cell's bias current, because it comes from the block's bias mirrors." ""
    set table {}
    foreach vdd $study::supplies {
        set parts [supply [dict get $outputs [list gain tt $vdd]]]
        lappend table [list $vdd [format %.1f [dict get $parts in]] [format %.1f [dict get $parts ota]] \
            [format %.1f [dict get $parts cmfb]] [format %.1f [dict get $parts total]]]
    }
    lappend out [study::table {"VDD (V)" "Input network (uA)" "OTA (uA)" "CMFB (uA)" "Sum (uA)"} $table] ""

    lappend out "7 Operating points" "------------------" ""
    lappend out "The operating points are read from what ngspice printed for each transistor of the three cells and of the control stage in the gain bench, where Vod is close to 0 V. Room is Vds less Vdsat, in magnitude, and a device with less than [expr {round($room_limit * 1000)}] mV is unmet. Dummies are left out." ""
    lappend out "7.1 Least room" "~~~~~~~~~~~~~~" ""
    lappend out "The device with the least room at each condition is listed in the following table." ""
    set table {}
    foreach row $rows {
        set rooms [op::rooms [dict get $tables [list [dict get $row corner] [dict get $row vdd]]]]
        set least [ac::worst $rooms room min]
        lappend table [list [dict get $row corner] [dict get $row vdd] [dict get $least device] \
            [format %.3f [dict get $least room]] [llength [op::short $rooms $room_limit]] \
            [expr {[dict get $least room] >= $room_limit ? "met" : "unmet"}]]
    }
    lappend out [study::table {Corner "VDD (V)" Device "Room (V)" "Devices short" Result} $table] ""
    set number 1
    foreach condition $op_corners {
        lassign $condition name vdd
        incr number
        set title "7.$number $name, $vdd V"
        lappend out $title [string repeat ~ [string length $title]] ""
        set rooms [op::rooms [dict get $tables $condition]]
        set short [op::short $rooms $room_limit]
        lappend out "The operating points at $name, $vdd V are listed in the following table. [llength $short] of [llength $rooms] devices have less than [expr {round($room_limit * 1000)}] mV of room." ""
        set table [lmap row $rooms {
            list [dict get $row device] [format %.3f [dict get $row vds]] [format %.3f [dict get $row vdsat]] \
                [format %.3f [dict get $row room]] [expr {[dict get $row room] >= $room_limit ? "met" : "unmet"}]
        }]
        lappend out [study::table {Device "Vds (V)" "Vdsat (V)" "Room (V)" Result} $table] ""
    }

    lappend out "8 Simulation cost" "-----------------" ""
    lappend out "The study ran $runs decks, $jobs at a time with one ngspice thread each, in [format %.0f $seconds] s of wall time."

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq $ota::script} {
    set jobs [exec nproc]
    if {[info exists env(ALF_JOBS)]} {
        set jobs $env(ALF_JOBS)
    }
    if {[catch {ota::main $jobs} message]} {
        puts stderr "ota_study.tcl: $message"
        exit 1
    }
}
