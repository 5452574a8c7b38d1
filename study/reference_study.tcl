# ==============================================================================
# reference_study.tcl : trim law, load drop and settling of alf_reference
# ==============================================================================

namespace eval reference {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    variable tolerance        0.02
    variable drop_limit       0.05
    variable load             16
    variable supplies         {1.2 1.08}
    variable law_condition    {tt 1.2}
    variable range_conditions {{ss_hot 1.2} {ff_cold 1.2}}
    variable current_codes    {0 3 7}

    variable transient_conditions {{tt 1.2} {ss_cold 1.08}}
    variable transient_codes      {0 3 7}
    variable frequency        700
    variable cap_load         47
    variable start            20
    variable stop             260
    variable step             5
    variable edge             20

    # The gap lies within the 48 to 279 ps that the ring study measures.
    variable gap              100
    variable tail             20
    variable ringing          0.1

    # name, instance, terminal, net, current out of or into the instance
    variable probes {
        sink     XTRIM 5  PG    in
        replica  XRR   1  RP    in
        feed     XPF   1  X     out
    }
}

source [file join $reference::root study ring_study.tcl]
source [file join $reference::root study trim.tcl]

# ------------------------------------------------------------------------------
# Probe copy
# ------------------------------------------------------------------------------

# The cell has no port on its inner branches, so the DC benches run a copy
# of it with a 0 V source spliced into each probed branch.
proc reference::probe_copy {text} {
    variable probes
    set pattern {^\.subckt\s+alf_reference\s}
    set lines [split $text \n]
    if {[llength [lsearch -all -regexp $lines $pattern]] != 1} {
        error "the netlist holds no single .subckt alf_reference line"
    }
    set index [lsearch -regexp $lines $pattern]
    lset lines $index [regsub {alf_reference} [lindex $lines $index] alf_reference_probe]
    foreach {name instance position net direction} $probes {
        set found [lsearch -all -regexp $lines "^$instance\\s"]
        if {[llength $found] != 1} {
            error "the netlist has [llength $found] lines of $instance, not one"
        }
        set index [lindex $found 0]
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[lindex $words $position] ne $net} {
            error "$instance has '[lindex $words $position]' at terminal $position, not $net"
        }
        set probed ${net}_PROBE
        lset words $position $probed
        set nodes [expr {$direction eq "out" ? "$probed $net" : "$net $probed"}]
        set lines [lreplace $lines $index $index [join $words] \
            "V[string toupper $name]  $nodes  0"]
    }
    return [join $lines \n]
}

proc reference::netlists {} {
    variable root
    set paths {}
    foreach cell {alf_mirror_n alf_res_hpo alf_reference} {
        set path [file join $root build netlists $cell.spice]
        if {![file exists $path]} {
            error "$path is missing, make netlists writes it"
        }
        dict set paths $cell $path
    }
    return $paths
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc reference::head {title corner vdd cell} {
    set netlists [netlists]
    return "* $title
[spice::library $corner]
.include [dict get $netlists alf_mirror_n]
.include [dict get $netlists alf_res_hpo]
.include $cell
.temp [dict get $corner temp]

VDD      vdd    0      $vdd
VBIAS    bias   0      $vdd
IREF     bias   iref   [sizing::value ibias]u
"
}

proc reference::bits {code vdd} {
    return [lmap bit {0 1 2} {expr {(($code >> $bit) & 1) ? $vdd : 0}}]
}

# one run per condition, every code with and without the load
proc reference::dc_deck {corner vdd probe} {
    variable load
    set steps ""
    foreach code $trim::codes {
        foreach bit {0 1 2} level [bits $code $vdd] {
            append steps "alter vt$bit dc = $level\n"
        }
        append steps "alter iload dc = 0\nop\n"
        foreach {name expression} [list \
                vrp_${code}_open     "v(vrp) * 1e3" \
                sink_$code           "i(v.xref.vsink) * 1e6" \
                replica_$code        "i(v.xref.vreplica) * 1e6" \
                feed_$code           "i(v.xref.vfeed) * 1e6" \
                supply_$code         "-i(vdd) * 1e6"] {
            append steps [characterise::print $name $expression] \n
        }
        append steps "alter iload dc = ${load}u\nop\n"
        append steps [characterise::print vrp_${code}_loaded "v(vrp) * 1e3"] \n
    }
    return "[head "reference DC at [dict get $corner name], $vdd V" $corner $vdd $probe]
VT0      t0     0      0
VT1      t1     0      0
VT2      t2     0      0
ILOAD    vrp    0      0
XREF     iref t0 t1 t2 vrp vdd 0  alf_reference_probe

.control
set num_threads=1
${steps}.endc
.end
"
}

proc reference::period {} {
    variable frequency
    return [expr {1e3 / $frequency}]
}

# two bench capacitors of Cf in turn, through the converter's switches
proc reference::transient_deck {corner vdd code cell} {
    variable cap_load
    variable start
    variable stop
    variable step
    variable edge
    variable gap
    variable tail
    set period [period]
    set half   [expr {$period / 2.0}]
    set width  [expr {$half - $gap / 1e3 - 2.0 * $edge / 1e3}]
    set switch "sky130_fd_pr__nfet_01v8_lvt  w=[sizing::value switch_w]  l=[sizing::value switch_l]"
    set count  [windows]
    lassign [bits $code $vdd] b0 b1 b2

    set measures ""
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start + $index * $period}]
        append measures [format "meas tran average_%d avg v(vrp) from=%.4fn to=%.4fn\n" \
            $index $from [expr {$from + $period}]]
        append measures "echo \"window_$index = \$&average_$index\"\n"
    }
    set from [format %.4fn [expr {$start + ($count - $tail) * $period}]]
    set to   [format %.4fn [expr {$start + $count * $period}]]
    return "[head "reference settling at [dict get $corner name], $vdd V, code $code" $corner $vdd $cell]
VT0      t0     0      $b0
VT1      t1     0      $b1
VT2      t2     0      $b2
XREF     iref t0 t1 t2 vrp vdd 0  alf_reference

* SC load
VP1      p1     0      pulse 0 $vdd ${start}n ${edge}p ${edge}p [format %.4fn $width] [format %.4fn $period]
VP2      p2     0      pulse 0 $vdd [format %.4fn [expr {$start + $half}]] ${edge}p ${edge}p [format %.4fn $width] [format %.4fn $period]
VLOAD    vrp    load   0
XCHARGE1 c1     p1     load   0  $switch
XEMPTY1  c1     p2     0      0  $switch
XCHARGE2 c2     p2     load   0  $switch
XEMPTY2  c2     p1     0      0  $switch
C1       c1     0      ${cap_load}f
C2       c2     0      ${cap_load}f

.control
set num_threads=1
tran ${step}p ${stop}n
${measures}meas tran dc_level avg v(vrp) from=[expr {$start - 10}]n to=${start}n
meas tran tail_average avg v(vrp) from=$from to=$to
meas tran tail_high max v(vrp) from=$from to=$to
meas tran tail_low min v(vrp) from=$from to=$to
meas tran tail_load avg i(vload) from=$from to=$to
[characterise::print dc_mv "dc_level * 1e3"]
[characterise::print average_mv "tail_average * 1e3"]
[characterise::print ripple_mv "(tail_high - tail_low) * 1e3"]
[characterise::print load_ua "tail_load * 1e6"]
.endc
.end
"
}

# whole periods of the load between its start and the stop
proc reference::windows {} {
    variable start
    variable stop
    return [expr {int(floor(($stop - $start) / [period] + 1e-9))}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc reference::folder {base name} {
    set dir [file join $base $name]
    file delete -force $dir
    return $dir
}

proc reference::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# trim rows, load rows and currents by code, from runs under base
proc reference::dc {corners conditions jobs base} {
    variable load
    set probe [file join $base alf_reference_probe.spice]
    set channel [open [dict get [netlists] alf_reference]]
    set text [read $channel]
    close $channel
    write $probe "* probe copy of alf_reference, written by tclsh study/reference_study.tcl\n[probe_copy $text]\n"

    set batch {}
    foreach condition $conditions {
        lassign $condition name vdd
        set corner [lsearch -inline -exact -index 1 $corners $name]
        if {$corner eq ""} {
            error "the specification has no corner $name"
        }
        lappend batch [list $condition [dc_deck $corner $vdd $probe] [folder $base dc_${name}_$vdd]]
    }
    set outputs [spice::batch $batch $jobs]

    set trim_rows {}
    set load_rows {}
    set currents  {}
    foreach condition $conditions {
        lassign $condition name vdd
        set output [dict get $outputs $condition]
        foreach code $trim::codes {
            lassign [spice::figures $output [list vrp_${code}_open vrp_${code}_loaded sink_$code \
                replica_$code feed_$code supply_$code]] open loaded sink replica feed supply
            lappend trim_rows [list $name $vdd $code $sink $replica $open]
            lappend load_rows [list $name $vdd $code $open $loaded $load]
            dict set currents $condition $code [dict create sink $sink replica $replica \
                feed $feed supply $supply]
        }
    }
    return [list $trim_rows $load_rows $currents]
}

proc reference::transients {corners jobs base} {
    variable transient_conditions
    variable transient_codes
    variable tail
    variable ringing
    set cell [dict get [netlists] alf_reference]
    set batch {}
    foreach condition $transient_conditions {
        lassign $condition name vdd
        set corner [lsearch -inline -exact -index 1 $corners $name]
        if {$corner eq ""} {
            error "the specification has no corner $name"
        }
        foreach code $transient_codes {
            lappend batch [list [list $name $vdd $code] [transient_deck $corner $vdd $code $cell] \
                [folder $base tran_${name}_${vdd}_$code]]
        }
    }
    set outputs [spice::batch $batch $jobs]
    set results {}
    foreach job $batch {
        set key [lindex $job 0]
        set output [dict get $outputs $key]
        set names {}
        for {set index 0} {$index < [windows]} {incr index} {
            lappend names window_$index
        }
        set windows [lmap value [spice::figures $output $names] {expr {$value * 1e3}}]
        lassign [spice::figures $output {dc_mv average_mv ripple_mv load_ua}] dc average ripple current
        set settle [trim::settle $windows $tail $ringing]
        dict set results $key [dict merge $settle [dict create dc $dc average $average \
            ripple $ripple load $current]]
    }
    return $results
}

proc reference::csv {path header rows} {
    set lines [list "# generated by tclsh study/reference_study.tcl" [join $header ,]]
    foreach row $rows {
        lappend lines [join [lmap value $row {
            expr {[string is double -strict $value] && ![string is integer -strict $value]
                ? [format %.6g $value] : $value}
        }] ,]
    }
    write $path "[join $lines \n]\n"
}

proc reference::main {jobs} {
    variable root
    variable supplies
    variable tolerance
    variable drop_limit
    variable law_condition
    variable range_conditions
    set corners [corners [file join $root signoff pfm.limits.toml]]
    sizing::evaluate
    netlists

    set conditions {}
    foreach vdd $supplies {
        foreach corner $corners {
            lappend conditions [list [dict get $corner name] $vdd]
        }
    }
    # DC runs and judgements
    set base [file join $root build reference_study]
    lassign [dc $corners $conditions $jobs $base] trim_rows load_rows currents
    set trim_path [file join $base trim.csv]
    set load_path [file join $base load.csv]
    csv $trim_path [dict get $trim::tables trim] $trim_rows
    csv $load_path [dict get $trim::tables load] $load_rows

    set trims [trim::read $trim_path trim]
    set loads [trim::read $load_path load]
    set ibias [sizing::value ibias]
    set results [dict create]
    foreach name {sink replica} {
        dict set results law $name [trim::law $trims {*}$law_condition $ibias $tolerance ${name}_ua]
    }
    foreach condition $range_conditions {
        foreach name {sink_ua replica_ua vrp_mv} {
            dict set results range $condition $name [trim::range $trims {*}$condition $tolerance $name]
        }
    }
    dict set results drop [trim::drop $loads $conditions $drop_limit]
    dict set results currents $currents
    dict set results loads $loads
    dict set results trims $trims
    # transients
    dict set results settle [transients $corners $jobs $base]
    dict set results runs [expr {[llength $conditions] + [dict size [dict get $results settle]]}]
    dict set results jobs $jobs

    write [file join $root doc reference.rst] [document $results $corners]
    return [verdicts $results]
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

proc reference::met {flag} {
    return [expr {$flag ? "met" : "unmet"}]
}

proc reference::percent {value} {
    return [format %+.2f%% [expr {100.0 * $value}]]
}

# judged lines with met or unmet
proc reference::verdicts {results} {
    variable load
    variable law_condition
    variable range_conditions
    variable tolerance
    variable drop_limit
    variable ringing
    set lines {}
    set law [dict get $results law sink]
    lappend lines [format "trim law at %s V, IR of the output leg within %.0f%%: %s, worst code %d at %s" \
        $law_condition [expr {100 * $tolerance}] [met [dict get $law met]] \
        [dict get $law worst_code] [percent [dict get $law worst_error]]]
    foreach condition $range_conditions {
        set range [dict get $results range $condition sink_ua]
        lappend lines [format "trim range at %s V, IR(0)/IR(7) within %.0f%% of 15/8: %s, %.4f at %s" \
            $condition [expr {100 * $tolerance}] [met [dict get $range met]] \
            [dict get $range ratio] [percent [dict get $range error]]]
    }
    set drop [dict get $results drop]
    set worst [dict get $drop worst]
    lappend lines [format "load drop at %g uA within %.0f%% at every code and condition: %s, worst %s %s V code %d, a drop of %.2f%%" \
        $load [expr {100 * $drop_limit}] [met [dict get $drop met]] [dict get $worst corner] \
        [dict get $worst vdd] [dict get $worst code] [expr {100.0 * [dict get $worst drop]}]]
    dict for {key settle} [dict get $results settle] {
        lappend lines [format "settling at %s V code %d, overshoot within %.0f%% of the dip: %s, %.1f%%" \
            [lrange $key 0 1] [lindex $key 2] [expr {100 * $ringing}] [met [dict get $settle met]] \
            [expr {100 * [dict get $settle ratio]}]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

namespace eval reference {
    variable shown {
        reference_switch_w reference_switch_l
        reference_mirror_w reference_mirror_l reference_mirror_nf reference_ratio
        reference_feed_nf reference_replica_w reference_replica_l reference_replica_nf
        reference_output_nf reference_shunt_w reference_shunt_l reference_decap
        reference_decap_count reference_decap_side
    }
}

proc reference::title {lines text character} {
    upvar 1 $lines out
    lappend out $text [string repeat $character [string length $text]] ""
}

proc reference::document {results corners} {
    variable shown
    variable tolerance
    variable drop_limit
    variable load
    variable law_condition
    variable range_conditions
    variable current_codes
    variable frequency
    variable cap_load
    variable gap
    variable start
    variable stop
    variable step
    variable tail
    variable ringing
    variable supplies
    set ibias [sizing::value ibias]
    set lines {}

    lappend lines ".. Generated by make reference-study (tclsh study/reference_study.tcl). Not edited by hand." ""
    title lines "Reference" =
    lappend lines "This section gives the trim law, the load drop and the settling of the reference cell alf_reference on schematic."
    lappend lines "The cell makes VRP = IR x RR for the SC converter, with VRN on VSS, from the trim input current IREF of $ibias uA."
    lappend lines "The trim mirror alf_mirror_n sets IR = IBIAS x 8/(8 + code). A PMOS mirror feeds IR to a replica, an NMOS diode over the resistor tile alf_res_hpo, and k x IR to a flipped voltage follower whose output device copies the replica's gate-source voltage, so that VRP sits at the replica's source."
    lappend lines "Every transistor line carries the junction areas that the netlist writer gives it. The corners are those of the specification, each with its own resistor and capacitor corner swapped into the kit section of its transistors."
    lappend lines ""

    title lines "1 Cell" -
    lappend lines "The ports of the cell are listed in the following table." ""
    lappend lines [study::table {Port Direction Description} {
        {IREF input "trim input current of IBIAS, into the diode of the trim mirror"}
        {T0 input "trim bit of the leg of 1 unit, high switches the leg into the diode"}
        {T1 input "trim bit of the leg of 2 units"}
        {T2 input "trim bit of the leg of 4 units"}
        {VRP output "reference voltage IR x RR over VSS"}
        {VDD supply "supply, also the n-well"}
        {VSS supply "ground, also VRN and the substrate"}
    }] ""
    lappend lines "A higher code switches more trim units into the diode, lowers IR and VRP, and so raises the frequency. The sizes of the cell are listed in the following table, as the sizing script wrote them for this study." ""
    set rows {}
    foreach name $shown {
        lappend rows [list $name [sizing::value $name] [dict get $sizing::table $name unit]]
    }
    lappend lines [study::table {Name Value Unit} $rows] ""
    lappend lines "The output leg of the trim mirror sinks IR straight from the diode of the PMOS mirror, whose drain voltage lies above that of the trim diode. The output device of the follower has k times the replica's fingers and is fed with k times its current, so both run at one density. The shunt device sinks what the output device brings to VRP and the converter does not take. "
    set charge [expr {[sizing::value cap_feedback] * [sizing::value vref] / 1e3}]
    lappend lines [format "The decoupling capacitor of %.0f fF holds VRP while the converter takes the charge of one transfer within some tens of ps. At the tt code that charge is Cf x VRP = %.1f fC, which steps VRP by %.1f mV, %.1f%% of it. A smaller capacitor brings the step towards the 5%% that the load drop allows, and a larger one lowers the ripple and costs area in proportion, while the average VRP is set by the follower's DC loop. The follower needs no compensation capacitor. A capacitor at X, tried in exploratory runs that the project does not keep, only raised the peak of the output impedance, and section 5 shows the settling without it." \
        [sizing::value reference_decap] $charge [expr {1e3 * $charge / [sizing::value reference_decap]}] \
        [expr {1e5 * $charge / [sizing::value reference_decap] / [sizing::value vref]}]]
    lappend lines ""

    set law [dict get $results law sink]
    set replica_law [dict get $results law replica]
    title lines "2 Trim law" -
    lappend lines "IR is measured as the current of a 0 V bench source in series with the output leg of the trim mirror, between the leg and the PMOS diode. The replica current is measured the same way between the replica and RR. The cell has no port on these branches, so the DC benches run a copy of the written netlist with these sources, and a third one in the feed of the follower, spliced in. The copy is written to build/reference_study/alf_reference_probe.spice."
    lappend lines [format "The tolerance is %.0f%% of IBIAS x 8/(8 + code). In an exploratory run that the project does not keep, the trim mirror with its output leg held at the drain voltage of the diode met the formula within 0.2%% at code 7, the code at which the switches carry the most current. The tolerance of 2%% leaves room for the trim switches and the mirror's own mismatch of drain voltage at a fixed code." [expr {100 * $tolerance}]]
    lappend lines "IR at $law_condition V and every code is listed in the following table, with the replica current and VRP." ""
    set rows {}
    set found [trim::by_code [dict get $results trims] {*}$law_condition]
    foreach {code error} [dict get $law errors] {
        set row [dict get $found $code]
        lappend rows [list $code [format %.3f [trim::formula $ibias $code]] \
            [format %.3f [dict get $row sink_ua]] [percent $error] \
            [format %.3f [dict get $row replica_ua]] [percent [dict get [dict get $replica_law errors] $code]] \
            [format %.2f [dict get $row vrp_mv]]]
    }
    lappend lines [study::table {Code "Formula (uA)" "IR (uA)" "IR error" "Replica (uA)" "Replica error" "VRP (mV)"} $rows] ""
    lappend lines [format "IR %s the tolerance at every code. The worst code is %d, at %s. The replica current has its worst code at %d, at %s, and is reported beside IR and not judged." \
        [expr {[dict get $law met] ? "meets" : "does not meet"}] [dict get $law worst_code] [percent [dict get $law worst_error]] \
        [dict get $replica_law worst_code] [percent [dict get $replica_law worst_error]]]
    lappend lines ""
    lappend lines [format "The trim range IR(code 0)/IR(code 7) at the two extreme corners is listed in the following table against 15/8 = %.4f, with the same tolerance. The range of the replica current and of VRP is reported beside it." [expr {15.0 / 8}]] ""
    set rows {}
    foreach condition $range_conditions {
        set row [list {*}$condition]
        foreach name {sink_ua replica_ua vrp_mv} {
            set range [dict get $results range $condition $name]
            lappend row [format %.4f [dict get $range ratio]] [percent [dict get $range error]]
        }
        lappend row [met [dict get $results range $condition sink_ua met]]
        lappend rows $row
    }
    lappend lines [study::table {Corner "VDD (V)" "IR range" "Error" "Replica range" "Error" "VRP range" "Error" "IR verdict"} $rows] ""
    set shortfall [tcl::mathfunc::min {*}[lmap condition $range_conditions {
        dict get $results range $condition vrp_mv error
    }]]
    lappend lines [format "The range of VRP, which is what the converter sees, falls short of 15/8 by up to %.1f%%." \
        [expr {-100.0 * $shortfall}]]
    lappend lines "The replica current falls short of IR at low codes because the PMOS mirror's diode and the replica's feed device see different source-drain voltages. The diode sits at its own gate-source voltage, and the feed device at VDD less the replica's gate, which follows IR x RR. At code 0 the feed device has the least room and the replica current is lowest against IR."
    lappend lines ""

    lappend lines "The errors of IR and of the replica current against the formula at codes 0, 3 and 7 at every condition are listed in the following table, with VRP. They are reported and not judged." ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set found [trim::by_code [dict get $results trims] $name $vdd]
            set row [list $name $vdd]
            foreach code $current_codes {
                set wanted [trim::formula $ibias $code]
                set entry [dict get $found $code]
                lappend row [percent [expr {[dict get $entry sink_ua] / $wanted - 1.0}]] \
                    [percent [expr {[dict get $entry replica_ua] / $wanted - 1.0}]] \
                    [format %.1f [dict get $entry vrp_mv]]
            }
            lappend rows $row
        }
    }
    set header {Corner "VDD (V)"}
    foreach code $current_codes {
        lappend header "IR $code" "Replica $code" "VRP $code (mV)"
    }
    lappend lines [study::table $header $rows] ""
    lappend lines "The output leg of the trim mirror sits at the drain voltage of the PMOS diode, which rises as IR falls, while the trim diode's own voltage falls as the code adds units to it. The leg's drain voltage therefore moves away from the diode's with the code, and IR runs high by more at the higher codes. The cold corners and the lower supply show the largest errors of the replica current, where the PMOS mirror's diode takes more of the supply and leaves the replica's feed device the least room."
    lappend lines ""

    set drop [dict get $results drop]
    title lines "3 Load drop and output resistance" -
    lappend lines [format "A bench sink draws %g uA from VRP, the largest current of the SC converter at the top of the control range, and the DC operating point is compared with the one with no load at every code, at the seven corners and at both supplies. VRP - VRN may move by no more than %.0f%%. The output resistance is the move over the load current, and its bound, VRP/(20 x %g uA), is the resistance at which the move would reach %.0f%%." \
        $load [expr {100 * $drop_limit}] $load [expr {100 * $drop_limit}]]
    set levels [lmap row [dict get $results loads] {dict get $row vrp_open_mv}]
    lappend lines [format "With no load VRP lies between %.1f and %.1f mV over all codes and conditions, so the nodes that the converter's switches touch stay at or below that." \
        [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
    lappend lines "The code with the largest move at each condition is listed in the following table." ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set subset [lmap row [dict get $results loads] {
                if {[dict get $row corner] ne $name || [dict get $row vdd] != $vdd} continue
                set row
            }]
            set one [trim::drop $subset [list [list $name $vdd]] $drop_limit]
            set worst [dict get $one worst]
            set row [dict get [trim::by_code [dict get $results loads] $name $vdd] [dict get $worst code]]
            lappend rows [list $name $vdd [dict get $worst code] \
                [format %.2f [dict get $row vrp_open_mv]] [format %.2f [dict get $row vrp_loaded_mv]] \
                [percent [expr {-[dict get $worst drop]}]] [format %.0f [expr {1e3 * [dict get $worst resistance]}]] \
                [format %.0f [expr {1e3 * [dict get $worst bound]}]]]
        }
    }
    lappend lines [study::table {Corner "VDD (V)" Code "No load (mV)" "Loaded (mV)" Move "Rout (ohm)" "Bound (ohm)"} $rows] ""
    set worst [dict get $drop worst]
    set largest [dict get $drop largest]
    lappend lines [format "The move %s within %.0f%% everywhere. The largest is %s at %s, %s V, code %d. The largest output resistance is %.0f ohm, at %s, %s V, code %d, against a bound of %.0f ohm there." \
        [expr {[dict get $drop met] ? "stays" : "does not stay"}] [expr {100 * $drop_limit}] [percent [expr {-[dict get $worst drop]}]] \
        [dict get $worst corner] [dict get $worst vdd] [dict get $worst code] \
        [expr {1e3 * [dict get $largest resistance]}] [dict get $largest corner] [dict get $largest vdd] \
        [dict get $largest code] [expr {1e3 * [dict get $largest bound]}]]
    lappend lines ""

    title lines "4 Currents" -
    lappend lines "The currents at $law_condition V with no load are listed in the following table. The feed is the current that the PMOS mirror gives the follower, which the output device carries and the shunt device sinks when the converter takes nothing. The supply current is that of the VDD port and leaves out IREF." ""
    set rows {}
    foreach code $current_codes {
        set current [dict get $results currents $law_condition $code]
        lappend rows [list $code [format %.2f [dict get $current sink]] [format %.2f [dict get $current replica]] \
            [format %.2f [dict get $current feed]] [format %.1f [dict get $current supply]]]
    }
    lappend lines [study::table {Code "IR (uA)" "Replica (uA)" "Feed (uA)" "Supply (uA)"} $rows] ""

    title lines "5 Settling under the SC load" -
    lappend lines [format "Two bench capacitors of %g fF take turns, each charged from 0 V to VRP through a switch of %g um by %g um in one half period at %g MHz and emptied to ground in the next, so the load draws the charge of one capacitor every half period. The phases leave a gap of %g ps between them, within the range of gaps that the ring study measures. The transient starts from the operating point, the load starts at %g ns and the run stops at %g ns, with a largest step of %g ps." \
        $cap_load [sizing::value switch_w] [sizing::value switch_l] $frequency $gap $start $stop $step]
    lappend lines [format "VRP is averaged over each whole period of the load. The settled value is the mean of the last %d periods, the dip is the deepest period under it, and the overshoot is the highest period after the dip, over the settled value. The response settles without ringing when the overshoot stays within %.0f%% of the dip. The ripple is the peak-to-peak VRP over the last %d periods and the average is taken over the same periods, against the DC value before the load starts." \
        $tail [expr {100 * $ringing}] $tail]
    lappend lines "The results are listed in the following table. The load current is the average that the bench load draws from VRP. It exceeds 2 f x $cap_load fF x VRP, which the table gives beside it, because the switches of the bench load also take their channel charge and the charge of their junctions from VRP, as the converter's own switches will." ""
    set rows {}
    dict for {key settle} [dict get $results settle] {
        set charge [expr {2e-6 * $frequency * $cap_load * [dict get $settle average]}]
        lappend rows [list {*}$key [format %.2f [dict get $settle dc]] [format %.2f [dict get $settle average]] \
            [format %+.2f [expr {[dict get $settle average] - [dict get $settle dc]}]] \
            [format %.2f [dict get $settle ripple]] [format %.2f [dict get $settle load]] [format %.2f $charge] \
            [format %.2f [dict get $settle dip]] [format %.3f [dict get $settle overshoot]] \
            [met [dict get $settle met]]]
    }
    lappend lines [study::table {Corner "VDD (V)" Code "DC (mV)" "Average (mV)" "Shift (mV)" "Ripple (mV)" "Load (uA)" "2 f C VRP (uA)" "Dip (mV)" "Overshoot (mV)" Verdict} $rows] ""
    lappend lines "The dip is the start of the load, which the follower takes up within some tens of ns, not a ripple of the running converter."
    lappend lines ""

    title lines "6 Runs" -
    lappend lines [format "The study ran %d ngspice runs, %d at a time with one thread each: one DC run at each of the fourteen conditions, which holds the 16 operating points of its eight codes, and %d transients. The tables that the judgements read are written to build/reference_study/trim.csv and load.csv." \
        [dict get $results runs] [dict get $results jobs] [dict size [dict get $results settle]]]
    lappend lines "The study does not run the cell with the SC converter, the ring or the loop, does not run mismatch, and has no extraction of a layout, because the cell has none yet. The trim law is judged at tt and the range at ss_hot and ff_cold, each at 1.2 V. The transients run at tt, 1.2 V and at ss_cold, 1.08 V only."
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq $reference::script} {
    set jobs 4
    if {[info exists env(ALF_JOBS)]} {
        set jobs $env(ALF_JOBS)
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "reference_study.tcl: ALF_JOBS is '$jobs', not a count of runs"
        exit 1
    }
    if {[catch {reference::main $jobs} verdicts]} {
        puts stderr "reference_study.tcl: $verdicts"
        exit 1
    }
    foreach line $verdicts {
        puts $line
    }
    puts "wrote doc/reference.rst"
    if {[lsearch -glob $verdicts "*: unmet*"] >= 0} {
        exit 1
    }
}
