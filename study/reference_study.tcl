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
    variable supply_budget    60
    variable room_condition   {ss_cold 1.08}
    variable room_codes       {0 7}

    variable mismatch_conditions {{tt 1.2} {ss_hot 1.08}}
    variable mismatch_codes      {0 3 7}
    variable vrp_limit           0.02
    variable feedback_limit      0.01
    variable hand_factor         1.5

    variable startup_conditions {{tt 1.2} {ss_cold 1.08}}
    variable startup_codes      {0 7}
    variable ramp               100
    variable startup_stop       1500
    variable startup_step       1
    variable startup_bands      {0.02 0.01}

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
        sink     XCO   1  PG    in
        replica  XRR   1  RP    in
        feed     XPFC  1  X     out
    }

    # the devices whose gm/Id the hand figure of the mismatch takes
    variable hand_devices {
        trim_diode   xtrim.xref
        trim_output  xtrim.xleg4
        mirror       xpd
        feed         xpf
        output       xmo
    }
}

source [file join $reference::root study ring_study.tcl]
source [file join $reference::root study trim.tcl]
source [file join $reference::root study mismatch.tcl]
source [file join $reference::root study op.tcl]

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
    foreach cell {alf_mirror_n alf_res_hpo alf_reference alf_input} {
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

# supply is the value of VDD and of the source of IREF, a level or a ramp
proc reference::head {title corner supply cell} {
    set netlists [netlists]
    return "* $title
[spice::library $corner]
.include [dict get $netlists alf_mirror_n]
.include [dict get $netlists alf_res_hpo]
.include $cell
.temp [dict get $corner temp]

VDD      vdd    0      $supply
VBIAS    bias   0      $supply
IREF     bias   iref   [sizing::value ibias]u
"
}

# trim bits at 0, which code_steps alters, and the probe copy of the cell
proc reference::probe_bench {} {
    return "VT0      t0     0      0
VT1      t1     0      0
VT2      t2     0      0
XREF     iref t0 t1 t2 vrp vdd 0  alf_reference_probe
"
}

proc reference::bits {code vdd} {
    return [lmap bit {0 1 2} {expr {(($code >> $bit) & 1) ? $vdd : 0}}]
}

proc reference::code_steps {code vdd} {
    set steps ""
    foreach bit {0 1 2} level [bits $code $vdd] {
        append steps "alter vt$bit dc = $level\n"
    }
    return $steps
}

# Figures go to a file, because ngspice's notes on standard error, such as
# its gmin stepping, can break into lines that it prints on standard output.
proc reference::print {name expression path} {
    return "let $name = $expression\nprint $name >> $path\n"
}

proc reference::printed {path} {
    if {![file exists $path]} {
        error "$path is missing, so its run printed nothing"
    }
    return [curve::text $path]
}

# the transistors of the cell as op.tcl names them, under instance XREF
proc reference::devices {} {
    variable root
    return [op::devices [file join $root build netlists] alf_reference "xref."]
}

proc reference::hand_list {} {
    variable hand_devices
    set all [devices]
    return [lmap {name path} $hand_devices {
        set device [lsearch -inline -exact -index 0 $all "xref.$path"]
        if {$device eq ""} {
            error "the cell has no transistor $path for the hand figure"
        }
        set device
    }]
}

# one run per condition, every code with and without the load, and the
# operating points that the room table and the hand figure read
proc reference::dc_deck {corner vdd probe dir} {
    variable load
    variable room_condition
    variable room_codes
    variable law_condition
    variable mismatch_codes
    set figures [file join $dir figures.txt]
    set condition [list [dict get $corner name] $vdd]
    set steps ""
    foreach code $trim::codes {
        append steps [code_steps $code $vdd]
        append steps "alter iload dc = 0\nop\n"
        foreach {name expression} [list \
                vrp_${code}_open     "v(vrp) * 1e3" \
                sink_$code           "i(v.xref.vsink) * 1e6" \
                replica_$code        "i(v.xref.vreplica) * 1e6" \
                feed_$code           "i(v.xref.vfeed) * 1e6" \
                supply_$code         "-(i(vdd) + i(vbias)) * 1e6" \
                iref_$code           "v(iref)"] {
            append steps [print $name $expression $figures]
        }
        if {$condition eq $room_condition && $code in $room_codes} {
            append steps [op::prints [devices] [file join $dir op_$code.txt]] \n
        }
        if {$condition eq $law_condition && $code in $mismatch_codes} {
            append steps [op::prints [hand_list] [file join $dir hand_$code.txt]] \n
        }
        append steps "alter iload dc = ${load}u\nop\n"
        append steps [print vrp_${code}_loaded "v(vrp) * 1e3" $figures]
    }
    return "[head "reference DC at [dict get $corner name], $vdd V" $corner $vdd $probe]
ILOAD    vrp    0      0
[probe_bench]
.control
set num_threads=1
${steps}.endc
.end
"
}

# The corner of a mismatch run takes the kit's section of the same process
# with its mismatch switched on, and keeps its resistor and capacitor corner.
proc reference::mismatch_corner {corner} {
    return [dict replace $corner process "[dict get $corner process]_mm"]
}

proc reference::mismatch_deck {corner vdd seed probe dir} {
    variable mismatch_codes
    set figures [file join $dir figures.txt]
    set steps ""
    foreach code $mismatch_codes {
        append steps [code_steps $code $vdd] "op\n"
        foreach {name expression} [list \
                vrp_mv_$code      "v(vrp) * 1e3" \
                ir_ua_$code       "i(v.xref.vsink) * 1e6" \
                replica_ua_$code  "i(v.xref.vreplica) * 1e6"] {
            append steps [print $name $expression $figures]
        }
    }
    set mm [mismatch_corner $corner]
    return "[head "reference mismatch at [dict get $corner name], $vdd V, seed $seed" $mm $vdd $probe]
.option seed=$seed
[probe_bench]
.control
set num_threads=1
${steps}.endc
.end
"
}

# The summing nodes and both envelope inputs sit at the summing-node level,
# so the input resistors carry nothing and the node sources take the sinks
# and IF alone. IF_eff = (I_A - I_B)/2 holds the common-mode sinks' mismatch.
proc reference::input_deck {corner vdd seed dir} {
    set level [sizing::value input_level]
    set figures [file join $dir figures.txt]
    set netlists [netlists]
    set mm [expr {$seed eq "" ? $corner : [mismatch_corner $corner]}]
    set option [expr {$seed eq "" ? "" : ".option seed=$seed"}]
    return "* input network IF at [dict get $corner name], $vdd V, seed $seed
[spice::library $mm]
$option
.include [dict get $netlists alf_res_hpo]
.include [dict get $netlists alf_input]
.temp [dict get $corner temp]

VDD      vdd    0      $vdd
IB       vdd    ib     [sizing::value ibias]u
VENVP    envp   0      $level
VENVN    envn   0      $level
VXA      xa     0      $level
VXB      xb     0      $level
XIN      envp envn xa xb ib vdd 0  alf_input

.control
set num_threads=1
op
[print if_ua "(i(vxb) - i(vxa)) / 2 * 1e6" $figures].endc
.end
"
}

# VDD and the source of IREF ramp from 0 together, the trim bits with them.
proc reference::startup_deck {corner vdd code cell dir} {
    variable ramp
    variable startup_stop
    variable startup_step
    set pulses [lmap level [bits $code $vdd] {
        expr {$level > 0 ? "pwl 0 0 ${ramp}n $vdd" : "0"}
    }]
    lassign $pulses b0 b1 b2
    return "[head "reference power-up at [dict get $corner name], $vdd V, code $code" $corner \
        "pwl 0 0 ${ramp}n $vdd" $cell]
VT0      t0     0      $b0
VT1      t1     0      $b1
VT2      t2     0      $b2
XREF     iref t0 t1 t2 vrp vdd 0  alf_reference

.control
set num_threads=1
tran ${startup_step}n ${startup_stop}n 0 ${startup_step}n uic
wrdata [file join $dir vrp.txt] v(vrp)
.endc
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
# Figures
# ------------------------------------------------------------------------------

# The time in ns after from of the last sample outside final x (1 +- band),
# from rows of time and value as edges::load gives them. A run that ends
# outside the band has not settled, and that is an error.
proc reference::settle_time {rows final band from} {
    set last ""
    set end 0
    foreach row $rows {
        lassign $row time value
        set end [expr {abs($value - $final) > $band * abs($final)}]
        if {$end} {
            set last $time
        }
    }
    if {[llength $rows] == 0} {
        error "the run holds no sample"
    }
    if {$end} {
        error "VRP ends outside [format %g [expr {100 * $band}]]% of [format %.4g $final] V, so it has not settled"
    }
    if {$last eq ""} {
        return 0.0
    }
    return [expr {max(0.0, $last * 1e9 - $from)}]
}

# Relative sigma of IR, the replica current and VRP at one code, from the
# gm/Id of the devices at the nominal operating point and the kit's
# matching constants, which act on the threshold only. The trim ratio sets
# IR, the PMOS mirror the replica current, and the replica's offset against
# the output device and the density of the output device through the feed
# add to VRP with the resistor.
proc reference::hand_sigma {points code vrp constants} {
    set n [dict get $constants nfet]
    set p [dict get $constants pfet]
    set r [dict get $constants resistor]
    foreach name {trim_diode trim_output mirror feed output} {
        if {![dict exists $points $name]} {
            error "the hand figure has no operating point of $name"
        }
        lassign [dict get $points $name] gm id
        if {$id <= 0} {
            error "$name carries $id A, so its gm/Id is undefined"
        }
        set ratio($name) [expr {$gm / $id}]
    }

    # trim mirror, four fingers a unit
    set base    [sizing::value trim_base]
    set trim_w  [sizing::value reference_trim_w]
    set trim_l  [sizing::value reference_trim_l]
    set output  [mismatch::device_sigma $n $trim_w $trim_l [expr {4 * $base}]]
    set diode   [mismatch::device_sigma $n $trim_w $trim_l [expr {4 * ($base + $code)}]]
    set ir      [expr {0.5 * ($ratio(trim_diode) + $ratio(trim_output)) * hypot($output, $diode)}]

    # PMOS mirror
    set pmos_w  [sizing::value reference_mirror_w]
    set pmos_l  [sizing::value reference_mirror_l]
    set group   [mismatch::device_sigma $p $pmos_w $pmos_l [sizing::value reference_mirror_nf]]
    set mirror  [expr {$ratio(mirror) * hypot($group, $group)}]
    set replica [expr {hypot($ir, $mirror)}]

    # follower and resistor
    set replica_w [sizing::value reference_replica_w]
    set replica_l [sizing::value reference_replica_l]
    set offset [expr {hypot(
        [mismatch::device_sigma $n $replica_w $replica_l [sizing::value reference_replica_nf]],
        [mismatch::device_sigma $n $replica_w $replica_l [sizing::value reference_output_nf]])}]
    set feed [expr {$ratio(feed) * hypot(
        [mismatch::device_sigma $p $pmos_w $pmos_l [sizing::value reference_feed_nf]],
        [mismatch::device_sigma $p $pmos_w $pmos_l [sizing::value reference_share_nf]])}]
    set density  [expr {$feed / $ratio(output)}]
    set resistor [mismatch::device_sigma $r [sizing::value rin_width] [sizing::value rin_length] \
        [sizing::value rin_segments]]
    set follower [expr {hypot($offset, $density) / ($vrp * 1e-3)}]
    return [dict create ir $ir replica $replica vrp [expr {sqrt($replica ** 2 + $resistor ** 2 + $follower ** 2)}]]
}

proc reference::constants {} {
    set path [mismatch::kit_file]
    return [dict create \
        nfet     [mismatch::coefficient $path sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt] \
        pfet     [mismatch::coefficient $path sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt] \
        resistor [mismatch::coefficient $path sw_mm_sky130_fd_pr__res_high_po]]
}

# gm and Id of the hand devices, by the hand figure's names
proc reference::hand_points {output} {
    variable hand_devices
    set table [op::read $output [hand_list]]
    set points {}
    foreach {name path} $hand_devices {
        set values [dict get $table xref.$path]
        dict set points $name [list [dict get $values gm] [expr {abs([dict get $values id])}]]
    }
    return $points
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

proc reference::corner {corners name} {
    set corner [lsearch -inline -exact -index 1 $corners $name]
    if {$corner eq ""} {
        error "the specification has no corner $name"
    }
    return $corner
}

# trim rows, load rows, currents, operating points and hand points
proc reference::dc {corners conditions jobs base} {
    variable load
    variable room_condition
    variable room_codes
    variable law_condition
    variable mismatch_codes
    set probe [file join $base alf_reference_probe.spice]
    set channel [open [dict get [netlists] alf_reference]]
    set text [::read $channel]
    close $channel
    write $probe "* probe copy of alf_reference, written by tclsh study/reference_study.tcl\n[probe_copy $text]\n"

    set batch {}
    set dirs {}
    foreach condition $conditions {
        lassign $condition name vdd
        set dir [folder $base dc_${name}_$vdd]
        dict set dirs $condition $dir
        lappend batch [list $condition [dc_deck [corner $corners $name] $vdd $probe $dir] $dir]
    }
    spice::batch $batch $jobs

    set trim_rows {}
    set load_rows {}
    set currents  {}
    set rooms     {}
    set hands     {}
    foreach condition $conditions {
        lassign $condition name vdd
        set dir [dict get $dirs $condition]
        set output [printed [file join $dir figures.txt]]
        foreach code $trim::codes {
            lassign [spice::figures $output [list vrp_${code}_open vrp_${code}_loaded sink_$code \
                replica_$code feed_$code supply_$code iref_$code]] open loaded sink replica feed supply iref
            lappend trim_rows [list $name $vdd $code $sink $replica $open]
            lappend load_rows [list $name $vdd $code $open $loaded $load]
            dict set currents $condition $code [dict create sink $sink replica $replica \
                feed $feed supply $supply iref $iref]
        }
        if {$condition eq $room_condition} {
            foreach code $room_codes {
                set table [op::read [printed [file join $dir op_$code.txt]] [devices]]
                dict set rooms $code [op::rooms $table]
            }
        }
        if {$condition eq $law_condition} {
            foreach code $mismatch_codes {
                dict set hands $code [hand_points [printed [file join $dir hand_$code.txt]]]
            }
        }
    }
    return [list $trim_rows $load_rows $currents $rooms $hands]
}

# sample rows of the reference and of the input network at every seed
proc reference::mismatch {corners jobs base} {
    variable mismatch_conditions
    variable mismatch_codes
    set probe [file join $base alf_reference_probe.spice]
    set batch {}
    foreach condition $mismatch_conditions {
        lassign $condition name vdd
        set corner [corner $corners $name]
        foreach seed $mismatch::seeds {
            set dir [folder $base mismatch_${name}_${vdd}_$seed]
            lappend batch [list [list reference $name $vdd $seed] \
                [mismatch_deck $corner $vdd $seed $probe $dir] $dir]
            set dir [folder $base input_${name}_${vdd}_$seed]
            lappend batch [list [list input $name $vdd $seed] \
                [input_deck $corner $vdd $seed $dir] $dir]
        }
    }
    spice::batch $batch $jobs

    set rows {}
    foreach job $batch {
        lassign $job key deck dir
        lassign $key set name vdd seed
        set output [printed [file join $dir figures.txt]]
        set names [expr {$set eq "input" ? {if_ua} : [concat {*}[lmap code $mismatch_codes {
            list vrp_mv_$code ir_ua_$code replica_ua_$code
        }]]}]
        foreach figure $names value [spice::figures $output $names] {
            lappend rows [list $set $name $vdd $seed $figure $value]
        }
    }
    return [list $rows [llength $batch]]
}

# IF at every condition with no mismatch
proc reference::feedback {corners conditions jobs base} {
    set batch {}
    foreach condition $conditions {
        lassign $condition name vdd
        set dir [folder $base input_${name}_$vdd]
        lappend batch [list $condition [input_deck [corner $corners $name] $vdd "" $dir] $dir]
    }
    spice::batch $batch $jobs
    set values {}
    foreach job $batch {
        lassign $job condition deck dir
        dict set values $condition [lindex [spice::figures [printed [file join $dir figures.txt]] if_ua] 0]
    }
    return $values
}

proc reference::startups {corners trims jobs base} {
    variable startup_conditions
    variable startup_codes
    variable startup_bands
    variable ramp
    set cell [dict get [netlists] alf_reference]
    set batch {}
    foreach condition $startup_conditions {
        lassign $condition name vdd
        foreach code $startup_codes {
            set dir [folder $base startup_${name}_${vdd}_$code]
            lappend batch [list [list $name $vdd $code] \
                [startup_deck [corner $corners $name] $vdd $code $cell $dir] $dir]
        }
    }
    spice::batch $batch $jobs
    set results {}
    foreach job $batch {
        lassign $job key deck dir
        lassign $key name vdd code
        set final [expr {[dict get [trim::by_code $trims $name $vdd] $code vrp_mv] * 1e-3}]
        set path [file join $dir vrp.txt]
        set rows [edges::load $path 1]
        set times {}
        foreach band $startup_bands {
            if {[catch {settle_time $rows $final $band [expr {0.9 * $ramp}]} time]} {
                error "$path: $time"
            }
            lappend times $time
        }
        dict set results $key [dict create final $final times $times]
    }
    return $results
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
        foreach code $transient_codes {
            lappend batch [list [list $name $vdd $code] \
                [transient_deck [corner $corners $name] $vdd $code $cell] \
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

# sigma over the seeds of every figure of the mismatch sets
proc reference::spreads {samples} {
    variable mismatch_conditions
    variable mismatch_codes
    set spreads {}
    foreach condition $mismatch_conditions {
        lassign $condition name vdd
        foreach code $mismatch_codes {
            foreach figure [list vrp_mv_$code ir_ua_$code replica_ua_$code] {
                dict set spreads $condition $figure [mismatch::statistics $samples reference \
                    $name $vdd $figure $mismatch::seeds]
            }
        }
        dict set spreads $condition if_ua [mismatch::statistics $samples input \
            $name $vdd if_ua $mismatch::seeds]
    }
    return $spreads
}

proc reference::main {jobs} {
    variable root
    variable supplies
    variable tolerance
    variable drop_limit
    variable range_conditions
    variable mismatch_codes
    set corners [study::corners [file join $root signoff pfm.limits.toml]]
    sizing::evaluate
    netlists
    set started [clock seconds]

    set conditions {}
    foreach vdd $supplies {
        foreach corner $corners {
            lappend conditions [list [dict get $corner name] $vdd]
        }
    }
    # DC runs and judgements
    set base [file join $root build reference_study]
    file mkdir $base
    lassign [dc $corners $conditions $jobs $base] trim_rows load_rows currents rooms hands
    set trim_path [file join $root doc reference.csv]
    set load_path [file join $base load.csv]
    csv $trim_path [dict get $trim::tables trim] $trim_rows
    csv $load_path [dict get $trim::tables load] $load_rows

    set trims [trim::read $trim_path trim]
    set loads [trim::read $load_path load]
    set ibias [sizing::value ibias]
    set results [dict create]
    foreach name {sink replica} {
        dict set results law $name [trim::errors $trims $conditions $ibias $tolerance ${name}_ua]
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
    dict set results rooms $rooms
    dict set results feedback [feedback $corners $conditions $jobs $base]

    # mismatch
    lassign [mismatch $corners $jobs $base] sample_rows mismatch_runs
    set samples_path [file join $root doc reference_mismatch.csv]
    csv $samples_path $mismatch::columns $sample_rows
    set samples [mismatch::samples $samples_path]
    dict set results spreads [spreads $samples]
    set constants [constants]
    foreach code $mismatch_codes {
        set vrp [dict get [trim::by_code $trims {*}$reference::law_condition] $code vrp_mv]
        dict set results hand $code [hand_sigma [dict get $hands $code] $code $vrp $constants]
    }

    # transients
    dict set results startup [startups $corners $trims $jobs $base]
    dict set results settle [transients $corners $jobs $base]
    dict set results runs [dict create dc [expr {2 * [llength $conditions]}] mismatch $mismatch_runs \
        startup [dict size [dict get $results startup]] settle [dict size [dict get $results settle]]]
    dict set results jobs $jobs
    dict set results seconds [expr {[clock seconds] - $started}]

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

proc reference::supply {results} {
    variable law_condition
    return [dict get $results currents $law_condition [sizing::value trim_code_tt] supply]
}

# judged lines with met or unmet
proc reference::verdicts {results} {
    variable load
    variable range_conditions
    variable mismatch_conditions
    variable tolerance
    variable drop_limit
    variable ringing
    variable supply_budget
    variable vrp_limit
    variable feedback_limit
    set lines {}
    foreach {name text} {sink IR replica "the replica current"} {
        set law [dict get $results law $name]
        set worst [dict get $law worst]
        lappend lines [format "trim law of %s within %.0f%% at every code and condition: %s, worst %s %s V code %d at %s" \
            $text [expr {100 * $tolerance}] [met [dict get $law met]] [dict get $worst corner] \
            [dict get $worst vdd] [dict get $worst code] [percent [dict get $worst error]]]
    }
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
    set supply [supply $results]
    lappend lines [format "supply current at tt 1.2 V code %d within %g uA: %s, %.1f uA" \
        [sizing::value trim_code_tt] $supply_budget [met [expr {$supply <= $supply_budget}]] $supply]
    foreach condition $mismatch_conditions {

        # worst code, a tie keeping the first figure of the spreads
        set worst {}
        dict for {figure spread} [dict get $results spreads $condition] {
            if {[string match vrp_mv_* $figure]
                    && ($worst eq "" || [dict get $spread relative] > [lindex $worst 1])} {
                set worst [list $figure [dict get $spread relative]]
            }
        }
        lappend lines [format "sigma of VRP at %s V within %.0f%%: %s, %.2f%% at code %s" \
            $condition [expr {100 * $vrp_limit}] [met [expr {[lindex $worst 1] <= $vrp_limit}]] \
            [expr {100 * [lindex $worst 1]}] [lindex [split [lindex $worst 0] _] end]]
        set spread [dict get $results spreads $condition if_ua relative]
        lappend lines [format "sigma of IF at %s V within %.0f%%: %s, %.2f%%" \
            $condition [expr {100 * $feedback_limit}] [met [expr {$spread <= $feedback_limit}]] \
            [expr {100 * $spread}]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

namespace eval reference {
    variable shown {
        reference_trim_w reference_trim_l reference_cascode_w reference_cascode_l
        reference_bias_length reference_switch_w reference_switch_l
        reference_mirror_w reference_mirror_l reference_mirror_nf reference_direct_nf
        reference_share_nf reference_feed_nf reference_mirror_cascode_w
        reference_mirror_cascode_l reference_load_w reference_load_l
        reference_replica_w reference_replica_l reference_replica_nf reference_output_nf
        reference_shunt_w reference_shunt_l reference_shunt_nf
        reference_sense_w reference_sense_l reference_hold_w reference_hold_l
        reference_kick_w reference_kick_l
        reference_decap reference_decap_count reference_decap_side
    }
}

proc reference::title {lines text character} {
    upvar 1 $lines out
    lappend out $text [string repeat $character [string length $text]] ""
}

# gate area in um2 of each group of the cell, from the sizing table
proc reference::areas {} {
    set trim_fingers [expr {4 * ([sizing::value trim_base] * 2 + 7) + 2}]
    set pmos [expr {[sizing::value reference_mirror_w] * [sizing::value reference_mirror_l]}]
    set cascode [expr {[sizing::value reference_mirror_cascode_w] * [sizing::value reference_mirror_cascode_l]}]
    set pmos_fingers [expr {[sizing::value reference_mirror_nf] * 2 + [sizing::value reference_feed_nf]}]
    set replica [expr {[sizing::value reference_replica_w] * [sizing::value reference_replica_l]}]
    return [list \
        "Trim mirror, alf_mirror_n with its dummies" [expr {$trim_fingers * [sizing::value reference_trim_w] * [sizing::value reference_trim_l]}] \
        "Trim cascodes" [expr {([sizing::value trim_base] * 2 + 7) * [sizing::value reference_cascode_w] * [sizing::value reference_cascode_l]}] \
        "PMOS mirror, lower devices" [expr {$pmos_fingers * $pmos}] \
        "PMOS mirror, cascodes" [expr {$pmos_fingers * $cascode}] \
        "Replica and output device" [expr {([sizing::value reference_replica_nf] + [sizing::value reference_output_nf]) * $replica}]]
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
    variable supply_budget
    variable room_condition
    variable room_codes
    variable mismatch_conditions
    variable mismatch_codes
    variable vrp_limit
    variable feedback_limit
    variable hand_factor
    variable startup_bands
    variable ramp
    variable startup_stop
    variable startup_step
    set ibias [sizing::value ibias]
    set lines {}

    lappend lines ".. Generated by make reference-study (tclsh study/reference_study.tcl). Not edited by hand." ""
    title lines "Reference" =
    lappend lines "This section gives the trim law, the operating points, the load drop, the mismatch, the power-up and the settling of the reference cell alf_reference on schematic, and the mismatch of the feedback current IF of the input network alf_input."
    lappend lines "The cell makes VRP = IR x RR for the SC converter, with VRN on VSS, from the trim input current IREF of $ibias uA."
    lappend lines "The trim mirror alf_mirror_n sets IR = IBIAS x 8/(8 + code). A PMOS mirror feeds IR to RR, the resistor tile alf_res_hpo, and a copy of it to a flipped voltage follower whose output device copies the gate-source voltage of a replica device standing on RR, so that VRP sits at RR's top."
    lappend lines "Every transistor line carries the junction areas that the netlist writer gives it, and mult equal to m. The corners are those of the specification, each with its own resistor and capacitor corner swapped into the kit section of its transistors."
    lappend lines ""

    title lines "1 Cell" -
    lappend lines "The ports of the cell are listed in the following table." ""
    lappend lines [study::table {Port Direction Description} {
        {IREF input "trim input current of IBIAS, into the bias resistor above the trim mirror's gate"}
        {T0 input "trim bit of the leg of 1 unit, high switches the leg into the diode"}
        {T1 input "trim bit of the leg of 2 units"}
        {T2 input "trim bit of the leg of 4 units"}
        {VRP output "reference voltage IR x RR over VSS"}
        {VDD supply "supply, also the n-well"}
        {VSS supply "ground, also VRN and the substrate"}
    }] ""
    lappend lines "A higher code switches more trim units into the diode, lowers IR and VRP, and so raises the frequency."
    lappend lines "Every leg of the trim mirror, its reference leg included, stands under a cascode of one finger of [sizing::value reference_cascode_w] um by [sizing::value reference_cascode_l] um for each unit, so the cascodes run at one density and the lower devices of the diode side and of the output share one drain voltage whatever the code. The trim switches connect the cascodes of legs 1 to 3 to the gate. IREF enters through a bias resistor of three segments of the Rin tile, whose drop of about 0.24 V at tt puts the cascode gates above the mirror's gate and leaves the lower devices about 0.15 V of drain voltage."
    lappend lines "Each PMOS mirror device is a lower device under a cascode of [sizing::value reference_mirror_cascode_w] um by [sizing::value reference_mirror_cascode_l] um a finger whose gate it shares, so the diode and its copies hold their lower devices at one drain voltage. Of the [sizing::value reference_mirror_nf] fingers that copy the diode into RR, [sizing::value reference_direct_nf] feed RR's top directly and [sizing::value reference_share_nf] feed the replica device, which stands on RR's top. RR carries all of them, and the pair that the replica's gate-source voltage squeezes at ss_cold and 1.08 V holds only a quarter of IR. The output device has the replica's density at the feed current of [sizing::value reference_feed_nf] fingers, and a load source of one [sizing::value reference_load_w] um by [sizing::value reference_load_l] um PMOS finger on the mirror's gate supplies VRP beside it, so that the SC converter's current needs no large feed. The shunt device sinks what the output device and the load source bring and the converter does not take."
    lappend lines "The start-up kick is a PMOS device that pulls the trim mirror's gate up while a copy of the PMOS mirror carries less than a weak hold sink of [sizing::value reference_hold_w] um by [sizing::value reference_hold_l] um. Once the mirror runs, the copy lifts the kick's gate to VDD and the kick is off."
    lappend lines "The sizes of the cell are listed in the following table, as the sizing script wrote them for this study." ""
    set rows {}
    foreach name $shown {
        lappend rows [list $name [sizing::value $name] [dict get $sizing::table $name unit]]
    }
    lappend lines [study::table {Name Value Unit} $rows] ""
    lappend lines "The gate area of the cell's groups, from the sizes, is listed in the following table. Matching sets most of it, and section 7 gives the spread that it buys." ""
    set rows {}
    set total 0.0
    foreach {name area} [areas] {
        lappend rows [list $name [format %.0f $area]]
        set total [expr {$total + $area}]
    }
    lappend rows [list Total [format %.0f $total]]
    lappend lines [study::table {Group "Gate area (um2)"} $rows] ""
    set charge [expr {[sizing::value cap_feedback] * [sizing::value vref] / 1e3}]
    lappend lines [format "The decoupling capacitor of %.0f fF holds VRP while the converter takes the charge of one transfer within some tens of ps. At the tt code that charge is Cf x VRP = %.1f fC, which steps VRP by %.1f mV, %.1f%% of it, while the average VRP is set by the follower's DC loop. The follower needs no compensation capacitor, and section 9 shows the settling without one." \
        [sizing::value reference_decap] $charge [expr {1e3 * $charge / [sizing::value reference_decap]}] \
        [expr {1e5 * $charge / [sizing::value reference_decap] / [sizing::value vref]}]]
    lappend lines ""

    set trims [dict get $results trims]
    title lines "2 Trim law" -
    lappend lines "IR is measured as the current of a 0 V bench source between the output cascode of the trim mirror and the PMOS diode. The replica current is measured the same way between RR and the node of the direct fingers and the replica device, so it holds the whole current of RR. The cell has no port on these branches, so the DC benches run a copy of the written netlist with these sources, and a third one in the feed of the follower, spliced in. The copy is written to build/reference_study/alf_reference_probe.spice."
    lappend lines [format "IR and the replica current are judged against IBIAS x 8/(8 + code) within %.0f%% at every code and at each of the fourteen conditions. The worst code of each condition is listed in the following table." [expr {100 * $tolerance}]] ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set key "$name $vdd"
            set row [list $name $vdd]
            foreach kind {sink replica} {
                set entry [dict get $results law $kind conditions $key]
                lappend row [dict get $entry worst_code] [percent [dict get $entry worst_error]] \
                    [met [dict get $entry met]]
            }
            lappend rows $row
        }
    }
    lappend lines [study::table {Corner "VDD (V)" "IR code" "IR error" "IR verdict" "Replica code" "Replica error" "Replica verdict"} $rows] ""
    foreach {kind text} {sink IR replica "The replica current"} {
        set law [dict get $results law $kind]
        set worst [dict get $law worst]
        lappend lines [format "%s %s the tolerance at every code and condition. Its worst error is %s, at %s, %s V, code %d." \
            [string totitle $text 0 0] [expr {[dict get $law met] ? "meets" : "does not meet"}] \
            [percent [dict get $worst error]] [dict get $worst corner] [dict get $worst vdd] [dict get $worst code]]
    }
    lappend lines ""
    lappend lines "IR at $law_condition V and every code is listed in the following table, with the replica current and VRP." ""
    set rows {}
    set found [trim::by_code $trims {*}$law_condition]
    foreach code $trim::codes {
        set row [dict get $found $code]
        set wanted [trim::formula $ibias $code]
        lappend rows [list $code [format %.3f $wanted] \
            [format %.3f [dict get $row sink_ua]] [percent [expr {[dict get $row sink_ua] / $wanted - 1}]] \
            [format %.3f [dict get $row replica_ua]] [percent [expr {[dict get $row replica_ua] / $wanted - 1}]] \
            [format %.2f [dict get $row vrp_mv]]]
    }
    lappend lines [study::table {Code "Formula (uA)" "IR (uA)" "IR error" "Replica (uA)" "Replica error" "VRP (mV)"} $rows] ""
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
    lappend lines "The errors of IR and of the replica current at codes 0, 3 and 7 at every condition are listed in the following table, with VRP." ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set found [trim::by_code $trims $name $vdd]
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

    title lines "3 Operating points" -
    lappend lines "The room of each transistor of the cell at $room_condition V, its drain-source voltage less its saturation voltage as ngspice gives them, is listed in the following table at codes [join $room_codes { and }], where IR is largest and least. The lower devices of the self-cascoded pairs and of the trim mirror work at small drain voltages by design, and the matching of their drain voltages rather than their room sets the law of section 2." ""
    set rows {}
    set first [lindex $room_codes 0]
    foreach entry [dict get $results rooms $first] {
        set device [dict get $entry device]
        set row [list [string range $device 5 end]]
        foreach code $room_codes {
            set other [lsearch -inline -exact -index 1 [dict get $results rooms $code] $device]
            lappend row [format %.3f [dict get $other vds]] [format %.3f [dict get $other vdsat]] \
                [format %+.3f [dict get $other room]]
        }
        lappend rows $row
    }
    set header {Device}
    foreach code $room_codes {
        lappend header "Vds $code (V)" "Vdsat $code (V)" "Room $code (V)"
    }
    lappend lines [study::table $header $rows] ""
    set pins [lmap condition [dict keys [dict get $results currents]] {
        dict get $results currents $condition 0 iref
    }]
    set rooms [lmap condition [dict keys [dict get $results currents]] {
        expr {[lindex $condition 1] - [dict get $results currents $condition 0 iref]}
    }]
    lappend lines [format "IREF's pin sits between %.3f and %.3f V over the fourteen conditions at code 0, so the bias mirror that feeds it from VDD keeps at least %.3f V." \
        [tcl::mathfunc::min {*}$pins] [tcl::mathfunc::max {*}$pins] [tcl::mathfunc::min {*}$rooms]]
    lappend lines ""

    set drop [dict get $results drop]
    title lines "4 Load drop and output resistance" -
    lappend lines [format "A bench sink draws %g uA from VRP, a third over the 12.0 uA that the converter study measures at 550 MHz, the top of the band, at tt and 1.2 V. At the top of the control range, which the loop passes only while it slews, the converter study measures 21.3 uA at tt with a drop of 0.37%%. The DC operating point is compared with the one with no load at every code, at the seven corners and at both supplies. VRP - VRN may move by no more than %.0f%%. The output resistance is the move over the load current, and its bound, VRP/(20 x %g uA), is the resistance at which the move would reach %.0f%%." \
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

    title lines "5 Currents" -
    lappend lines "The currents at $law_condition V with no load are listed in the following table. The feed is the current that the PMOS mirror gives the follower's output device. The supply current is that of the VDD port with IREF added, as the converter study counts the reference." ""
    set rows {}
    foreach code $current_codes {
        set current [dict get $results currents $law_condition $code]
        lappend rows [list $code [format %.2f [dict get $current sink]] [format %.2f [dict get $current replica]] \
            [format %.2f [dict get $current feed]] [format %.1f [dict get $current supply]]]
    }
    lappend lines [study::table {Code "IR (uA)" "Replica (uA)" "Feed (uA)" "Supply (uA)"} $rows] ""
    set supply [supply $results]

    # largest supply, a tie keeping the first condition and code of the runs
    set largest {}
    dict for {condition codes} [dict get $results currents] {
        dict for {code current} $codes {
            if {$largest eq "" || [dict get $current supply] > [lindex $largest 0]} {
                set largest [list [dict get $current supply] $condition $code]
            }
        }
    }
    lappend lines [format "At tt, 1.2 V and code %d, the tt code, the cell draws %.1f uA with IREF against the %g uA that the modulator's plan gives the reference, so the budget is %s. The largest supply current over all codes and conditions is %.1f uA, at %s V, code %d." \
        [sizing::value trim_code_tt] $supply $supply_budget [met [expr {$supply <= $supply_budget}]] \
        [lindex $largest 0] [lindex $largest 1] [lindex $largest 2]]
    lappend lines ""

    title lines "6 Feedback current of the input network" -
    set wanted [sizing::value current_feedback]
    lappend lines [format "IF is measured on alf_input with both summing nodes and both envelope inputs held at the summing-node level of %g V, so that the input resistors carry nothing. The sources that hold XA and XB take the common-mode sinks and IF, and IF is half the difference of their currents, which also holds the mismatch of the two common-mode sinks. IF at every condition is listed in the following table against the design value of %.3f uA. It is reported and not judged." [sizing::value input_level] $wanted] ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set value [dict get $results feedback [list $name $vdd]]
            lappend rows [list $name $vdd [format %.3f $value] [percent [expr {$value / $wanted - 1}]]]
        }
    }
    lappend lines [study::table {Corner "VDD (V)" "IF (uA)" Error} $rows] ""

    title lines "7 Mismatch" -
    lappend lines [format "The reference and the input network run %d fixed seeds each, 1 to %d, at %s, with the kit's mismatch sections of the corner's process and the corner's resistor and capacitor. The kit draws a threshold offset for each transistor line and a sheet offset for each resistor segment, scaled by one over the square root of the device's area times mult. The samples are written to doc/reference_mismatch.csv, which the sizing report reads. The spread of VRP, IR and the replica current at codes %s and of IF is listed in the following table. VRP is judged against %.0f%% and IF against %.0f%%." \
        [llength $mismatch::seeds] [llength $mismatch::seeds] \
        [join [lmap condition $mismatch_conditions {string cat [lindex $condition 0] ", " [lindex $condition 1] " V"}] { and }] \
        [join $mismatch_codes {, }] [expr {100 * $vrp_limit}] [expr {100 * $feedback_limit}]] ""
    set rows {}
    foreach condition $mismatch_conditions {
        set spreads [dict get $results spreads $condition]
        foreach code $mismatch_codes {
            set row [list {*}$condition $code]
            foreach figure [list vrp_mv_$code ir_ua_$code replica_ua_$code] {
                set spread [dict get $spreads $figure]
                lappend row [format %.3f [dict get $spread mean]] [format %.2f%% [expr {100 * [dict get $spread relative]}]]
            }
            lappend rows $row
        }
        set spread [dict get $spreads if_ua]
        lappend rows [list {*}$condition IF - - - - - - [format "%.3f uA" [dict get $spread mean]] \
            [format %.2f%% [expr {100 * [dict get $spread relative]}]]]
    }
    set rows [lmap row $rows {
        if {[llength $row] == 9} { lappend row - - }
        set row
    }]
    lappend lines [study::table {Corner "VDD (V)" Code "VRP (mV)" "VRP sigma" "IR (uA)" "IR sigma" "Replica (uA)" "Replica sigma" "IF" "IF sigma"} $rows] ""
    lappend lines [format "The hand figure of the spread at %s V takes the gm/Id of the trim mirror, the PMOS mirror, the feed and the output device from their operating points and the kit's matching constants of the lvt nfet, the lvt pfet and res_high_po. The trim ratio sets IR, the PMOS mirror adds to the replica current, and VRP adds the offset of the replica device against the output device, the output device's density through the feed, and RR. It is listed in the following table beside the samples." $law_condition] ""
    set rows {}
    set ratios {}
    set spreads [dict get $results spreads $law_condition]
    foreach code $mismatch_codes {
        set hand [dict get $results hand $code]
        set row [list $code]
        foreach {figure key} [list ir_ua_$code ir replica_ua_$code replica vrp_mv_$code vrp] {
            set sampled [dict get $spreads $figure relative]
            lappend row [format %.2f%% [expr {100 * [dict get $hand $key]}]] [format %.2f%% [expr {100 * $sampled}]]
            lappend ratios [expr {$sampled / [dict get $hand $key]}]
        }
        lappend rows $row
    }
    lappend lines [study::table {Code "IR hand" "IR samples" "Replica hand" "Replica samples" "VRP hand" "VRP samples"} $rows] ""
    set least [tcl::mathfunc::min {*}$ratios]
    set greatest [tcl::mathfunc::max {*}$ratios]
    lappend lines [format "The samples lie between %.2f and %.2f times the hand figure over the nine figures, %s a factor of %g. The test of the hand figure holds VRP at codes 0, 3 and 7 to that factor." \
        $least $greatest [expr {$greatest <= $hand_factor && $least >= 1.0 / $hand_factor ? "within" : "outside"}] $hand_factor]
    lappend lines "Sixteen samples give the sigma to about 18%, one standard error, so a sample spread close to its limit is no margin."
    lappend lines ""

    title lines "8 Power-up" -
    lappend lines [format "VDD and the source of IREF ramp from 0 to their final value in %g ns, with the trim bits following VDD, and the transient runs for %g ns with a largest step of %g ns. The time is counted from VDD at 90%% of its final value until VRP stays within each band of its DC value at the same code and condition. The results are listed in the following table." \
        $ramp $startup_stop $startup_step] ""
    set rows {}
    dict for {key startup} [dict get $results startup] {
        set row [list {*}$key [format %.2f [expr {1e3 * [dict get $startup final]}]]]
        foreach time [dict get $startup times] {
            lappend row [format %.0f $time]
        }
        lappend rows $row
    }
    set header {Corner "VDD (V)" Code "VRP (mV)"}
    foreach band $startup_bands {
        lappend header "Within [format %g [expr {100 * $band}]]% (ns)"
    }
    lappend lines [study::table $header $rows] ""
    lappend lines "The mirrors sized for matching hold about seven times the gate area of the first cell's. In a power-up run at ss_cold, 1.08 V that also wrote the gates, which the project does not keep, the kick lifted the trim mirror's gate within about 50 ns of the end of the ramp, the PMOS gate then came down at the rate that the trim mirror's output current gives it, and the replica's gate charged last, from the quarter of IR that the follower's share of the replica fingers carries, which took most of the time at code 7."
    lappend lines ""

    title lines "9 Settling under the SC load" -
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

    title lines "10 Runs" -
    set runs [dict get $results runs]
    lappend lines [format "The study ran %d ngspice runs, %d at a time with one thread each, in %d s: %d DC runs, one of the reference and one of the input network at each of the fourteen conditions, the reference's run holding the 16 operating points of its eight codes, %d mismatch runs, %d power-up transients and %d settling transients. The judgements read the trim table from doc/reference.csv, which the sizing report also reads, and the load table from build/reference_study/load.csv." \
        [expr {[dict get $runs dc] + [dict get $runs mismatch] + [dict get $runs startup] + [dict get $runs settle]}] \
        [dict get $results jobs] [dict get $results seconds] [dict get $runs dc] [dict get $runs mismatch] \
        [dict get $runs startup] [dict get $runs settle]]
    lappend lines "The study does not run the cell with the SC converter, the ring or the loop, and has no extraction of a layout, because the cell has none yet. The bias mirrors that feed IREF and IB are ideal sources here, so their own mismatch is not in the spread of section 7. The transients run at tt, 1.2 V and at ss_cold, 1.08 V only."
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
