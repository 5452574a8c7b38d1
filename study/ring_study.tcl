# ==============================================================================
# ring_study.tcl : ring frequency against control current
# ==============================================================================

namespace eval study {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    variable supplies  {1.2 1.08}
    variable currents  {1 2 3 4 6 8 10 12 14 16 18 20 25 30 35 40 45 50 60 70 80 90 100 110 120 140
                        160 180 200 240}
    variable bisection 3
    variable ramp      5
    variable stop      100
    variable window    50
    variable step      20
    variable wiring    12

    variable runs    {}
    variable queue   {}
}

source [file join $study::root scripts spice.tcl]
source [file join $study::root study edges.tcl]
source [file join $study::root sizing sizing.tcl]

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

# The corners are read from the specification table, so the study follows it.
# A corner that names no resistor or capacitor corner takes typ.
proc study::corners {limits} {
    set channel [open $limits]
    set text [read $channel]
    close $channel
    set corners {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {{[[} \x02} $block] \x02] 0]
        set fields {}
        foreach key {name process temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> value]} {
                error "$limits: a corner has no $key"
            }
            dict set fields $key $value
        }
        foreach key {res cap} {
            set value typ
            regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> value
            dict set fields $key $value
        }
        lappend corners $fields
    }
    if {[llength $corners] != 7} {
        error "$limits holds [llength $corners] corners, not seven"
    }
    return $corners
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# VDD ramps from 0 with no initial condition, so the ring starts from rest.
# The clock phases carry the gates of the SC switches as bench devices.
proc study::bench {corner vdd current} {
    variable root
    variable ramp
    set netlists [file join $root build netlists]
    set switch "sky130_fd_pr__nfet_01v8_lvt  w=[sizing::value switch_w]\
        l=[sizing::value switch_l]  m=[sizing::value switch_count]"
    return "* ring study at [dict get $corner name], $vdd V, $current uA
.lib [spice::models] [dict get $corner process]
.include [file join $netlists alf_xpair_n.spice]
.include [file join $netlists alf_ring.spice]
.temp [dict get $corner temp]

VDD      vdd    0      pwl 0 0 ${ramp}n $vdd
IS       s      0      dc ${current}u
XRING    s vgn r1a r1b r2a r2b r3a r3b p1 p2 vdd 0  alf_ring

* switch load
XLOAD1   x      p1     x    0  $switch
XLOAD2   x      p2     x    0  $switch
VX       x      0      [sizing::value switch_level]

* wiring estimate
[wires]
"
}

proc study::deck {corner vdd current wave {stop ""} {window ""}} {
    variable step
    if {$stop eq ""} {
        set stop $study::stop
    }
    if {$window eq ""} {
        set window $study::window
    }
    return "[bench $corner $vdd $current]
.control
set num_threads=1
tran ${step}p ${stop}n [expr {$stop - $window}]n
wrdata $wave v(r1a)-v(r1b) v(p1) v(p2)
.endc
.end
"
}

# One bench capacitor from each ring stage output to ground stands for the
# wiring of the layout. signoff's extraction of the tiles at their drawn
# sizes gives 1.6 and 2.2 fF to the drain buses of alf_pair_abba_n and
# alf_pair_abba_p, 2.5 and 2.8 fF to their gate buses and 2.6 fF to a drain
# of alf_xpair_n, the five nets that one stage output joins, 11.7 fF in all.
# Those tiles hold about the ring's own device sizes.
proc study::wires {} {
    variable wiring
    set lines {}
    foreach node {r1a r1b r2a r2b r3a r3b} {
        lappend lines [format "%-8s %-6s 0      %gf" CW[string toupper $node] $node $wiring]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc study::key {corner vdd current} {
    return [list [dict get $corner name] $vdd $current]
}

proc study::enqueue {corner vdd current} {
    variable queue
    variable runs
    set key [key $corner $vdd $current]
    if {[dict exists $runs $key] || $key in [lmap job $queue {lindex $job 0}]} {
        return
    }
    lappend queue [list $key $corner $vdd $current]
}

proc study::measure {wave vdd} {
    set rows  [edges::load $wave 3]
    set times [edges::rising $rows 1 0.0 [expr {$vdd / 4.0}]]
    set frequency [edges::frequency $times]
    if {$frequency eq "no start"} {
        return [dict create started 0 freq 0 gap {} text "no start"]
    }
    if {[catch {edges::phase_gap $rows 2 3 $vdd} gap options]} {
        if {[dict get $options -errorcode] ne {EDGES NO_PAIR}} {
            return -options $options $gap
        }
        return [dict create started 1 freq $frequency gap fail \
            text [format "%7.1f MHz, phases fail" $frequency]]
    }
    return [dict create started 1 freq $frequency gap $gap \
        text [format "%7.1f MHz, gap %4.0f ps" $frequency $gap]]
}

# Runs the queue with one ngspice thread per run and jobs runs at once, and
# measures each run from its waveform.
proc study::drain {jobs} {
    variable queue
    variable runs
    variable root
    set batch {}
    foreach job $queue {
        lassign $job key corner vdd current
        set dir [file join $root build ring_study [join $key _]]
        file delete -force $dir
        lappend batch [list $key [deck $corner $vdd $current [file join $dir wave.txt]] $dir]
    }
    set queue {}
    spice::batch $batch $jobs
    foreach job $batch {
        lassign $job key deck dir
        set result [measure [file join $dir wave.txt] [lindex $key 1]]
        dict set runs $key $result
        puts [format "%-8s %-5s %6s uA  %s" {*}$key [dict get $result text]]
    }
}

# ------------------------------------------------------------------------------
# Start current
# ------------------------------------------------------------------------------

# Between the highest current that does not start and the next one up, the
# interval is halved a fixed number of times.
proc study::bracket {corner vdd} {
    variable runs
    set name [dict get $corner name]
    set points [lsort -real -index 0 [lmap key [dict keys $runs] {
        if {[lrange $key 0 1] ne [list $name $vdd]} continue
        list [lindex $key 2] [dict get $runs $key started]
    }]]
    set low {}
    set high {}
    foreach point $points {
        lassign $point current started
        if {!$started} {
            set low $current
            set high {}
        } elseif {$high eq ""} {
            set high $current
        }
    }
    return [list $low $high]
}

proc study::bisect {corners jobs} {
    variable supplies
    variable bisection
    for {set round 0} {$round < $bisection} {incr round} {
        foreach corner $corners {
            foreach vdd $supplies {
                lassign [bracket $corner $vdd] low high
                if {$low ne "" && $high ne ""} {
                    enqueue $corner $vdd [format %g [expr {($low + $high) / 2.0}]]
                }
            }
        }
        drain $jobs
    }
}

# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

namespace eval study {
    variable supply_conditions {{tt 1.2} {ss_hot 1.08} {ss_cold 1.08}}
    variable supply_frequency  550
    variable supplied          {}
}

# two bias branches of IS and three stages of IS times the starve ratio
proc study::ring_multiple {} {
    return [expr {2 + 3 * [sizing::value ring_starve_nf] / [sizing::value ring_diode_nf]}]
}

# The PMOS bias diode, its copy and the three PMOS starve devices are the
# whole path of the ring from VDD, so their average currents over the
# window are the ring's share of the supply.
proc study::supply_deck {corner vdd current wave} {
    variable step
    variable stop
    variable window
    set from [expr {$stop - $window}]n
    set devices {xdp pfet xcp pfet x1.xsp pfet x2.xsp pfet x3.xsp pfet}
    set saves    {}
    set parts    {}
    set measures ""
    foreach {device type} $devices {
        set vector @m.xring.$device.msky130_fd_pr__${type}_01v8_lvt\[id\]
        lappend saves $vector
        lappend parts "abs(ring_[string map {. _} $device])"
        append measures "meas tran ring_[string map {. _} $device] avg $vector from=$from to=${stop}n\n"
    }
    return "[bench $corner $vdd $current]
.control
set num_threads=1
save v(r1a) v(r1b) v(p1) v(p2) i(vdd) [join $saves]
tran ${step}p ${stop}n $from
${measures}meas tran supply_average avg i(vdd) from=$from to=${stop}n
let ring_ua = ([join $parts { + }]) * 1e6
let supply_ua = abs(supply_average) * 1e6
echo \"ring_ua = \$&ring_ua\"
echo \"supply_ua = \$&supply_ua\"
wrdata $wave v(r1a)-v(r1b) v(p1) v(p2)
.endc
.end
"
}

# One run at the current that gives 550 MHz at each supply condition, read
# from the study's own curve.
proc study::supply {corners jobs csv} {
    variable root
    variable supply_conditions
    variable supply_frequency
    variable supplied
    set curves [curve::read $csv]
    set batch {}
    foreach condition $supply_conditions {
        lassign $condition name vdd
        set corner [lsearch -inline -exact -index 1 $corners $name]
        if {$corner eq ""} {
            error "the specification has no corner $name"
        }
        set current [format %.2f [curve::current_at [dict get $curves $condition] $supply_frequency]]
        set dir [file join $root build ring_study supply_[join $condition _]]
        file delete -force $dir
        lappend batch [list [list $name $vdd $current] \
            [supply_deck $corner $vdd $current [file join $dir wave.txt]] $dir]
    }
    set outputs [spice::batch $batch $jobs]
    set supplied {}
    foreach job $batch {
        lassign $job key deck dir
        lassign [spice::figures [dict get $outputs $key] {ring_ua supply_ua}] ring whole
        set result [measure [file join $dir wave.txt] [lindex $key 1]]
        if {![dict get $result started]} {
            error "the supply run at $key did not start"
        }
        lappend supplied [dict create condition [lrange $key 0 1] current [lindex $key 2] \
            count [expr {[ring_multiple] * [lindex $key 2]}] freq [dict get $result freq] \
            ring $ring whole $whole]
        puts [format "%-8s %-5s %6s uA  %7.1f MHz, ring %.0f uA, cell %.0f uA" {*}$key \
            [dict get $result freq] $ring $whole]
    }
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

proc study::write_csv {path corners} {
    variable runs
    variable supplies
    set lines {corner,vdd,current_ua,freq_mhz,started}
    foreach vdd $supplies {
        foreach corner $corners {
            set name [dict get $corner name]
            set keys [lsort -real -index 2 [lmap key [dict keys $runs] {
                if {[lrange $key 0 1] ne [list $name $vdd]} continue
                set key
            }]]
            foreach key $keys {
                set run [dict get $runs $key]
                lappend lines [format "%s,%s,%s,%.2f,%d" $name $vdd [lindex $key 2] \
                    [dict get $run freq] [dict get $run started]]
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Each ngspice run first loads the kit library, which costs the same at any
# length. Two runs at tt, one of 2 ns and one of 300 ns, each alone on one
# thread, split the cost into that load and the cost per simulated ns.
proc study::cost {corner} {
    variable root
    set times {}
    foreach {stop window} {2 1 300 50} {
        set dir [file join $root build ring_study cost_$stop]
        file delete -force $dir
        file mkdir $dir
        set deck [deck $corner 1.2 40 [file join $dir wave.txt] $stop $window]
        set started [clock milliseconds]
        spice::run $deck $dir
        lappend times [expr {([clock milliseconds] - $started) / 1000.0}]
    }
    lassign $times short long
    set per_ns [expr {($long - $short) / 298.0}]
    return [dict create per_ns $per_ns load [expr {$short - 2.0 * $per_ns}]]
}

proc study::main {jobs} {
    variable root
    variable supplies
    variable currents
    variable runs
    set corners [corners [file join $root signoff pfm.limits.toml]]
    sizing::evaluate

    foreach vdd $supplies {
        foreach corner $corners {
            foreach current $currents {
                enqueue $corner $vdd $current
            }
        }
    }
    drain $jobs
    bisect $corners $jobs

    set csv [file join $root doc ring_study.csv]
    write_csv $csv $corners
    supply $corners $jobs $csv
    set cost [cost [lindex $corners 0]]
    puts [format "cost %.4f s per simulated ns at tt, and %.1f s to load the kit in each run" \
        [dict get $cost per_ns] [dict get $cost load]]
    write_rst [file join $root doc ring_study.rst] $csv $corners \
        [dict merge $cost [dict create runs [dict size $runs] jobs $jobs]]
}

# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

namespace eval study {
    variable shown {
        ring_l ring_wn ring_wp ring_starve_wn ring_starve_wp ring_starve_nf
        ring_diode_nf ring_keeper_w ring_keeper_nf
        clock_input_wn clock_input_wp clock_latch_wn clock_latch_wp
        clock_second_wn clock_second_wp clock_nand_wn clock_nand_wp
        clock_buffer_wn clock_buffer_wp clock_predriver_wn clock_predriver_wp
        clock_driver_wn clock_driver_wp switch_w switch_l switch_count switch_level
    }
}

# The rows of the OTA study's CSV as dicts by its header. A line with more or
# fewer fields than the header is an error.
proc study::ota_rows {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root doc ota.csv]
    }
    if {![file readable $path]} {
        error "the OTA study $path is missing, run make ota-study"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [split $line ,]
        if {[llength $values] != [llength $header]} {
            error "$path line $number has [llength $values] fields, not [llength $header]"
        }
        set row {}
        foreach name $header value $values {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

# One condition of the OTA study as a dict, with the named columns checked
# as numbers.
proc study::ota_row {corner vdd columns {path ""}} {
    set found [lmap row [ota_rows $path] {
        if {[dict get $row corner] ne $corner || [dict get $row vdd] != $vdd} continue
        set row
    }]
    if {[llength $found] != 1} {
        error "the OTA study holds [llength $found] rows for $corner at $vdd V, not one"
    }
    set row [lindex $found 0]
    foreach name $columns {
        if {![dict exists $row $name] || ![string is double -strict [dict get $row $name]]} {
            error "the OTA study gives no number $name for $corner at $vdd V"
        }
    }
    return $row
}

# the OTA's output common mode at a condition, which the control stage sees
proc study::common_mode {corner vdd} {
    return [dict get [ota_row $corner $vdd vocm_v] vocm_v]
}

proc study::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc study::cell {value format} {
    if {[string is double -strict $value]} {
        return [format $format $value]
    }
    return $value
}

proc study::gaps {condition} {
    variable runs
    set gaps {}
    dict for {key run} $runs {
        if {[lrange $key 0 1] eq $condition && [dict get $run started]} {
            lappend gaps [list [lindex $key 2] [dict get $run gap]]
        }
    }
    return [lsort -real -index 0 $gaps]
}

# least started current whose clock phases show no edge pair
proc study::phase_failure {condition} {
    foreach gap [gaps $condition] {
        if {[lindex $gap 1] eq "fail"} {
            return [lindex $gap 0]
        }
    }
    return none
}

proc study::write_rst {path csv corners cost} {
    variable shown
    variable supplies
    variable currents
    variable stop
    variable window
    variable ramp
    variable step
    set curves [curve::read $csv]
    set slopes [bounds::slopes $csv]
    set lines {}

    lappend lines ".. Generated by make ring-study (tclsh study/ring_study.tcl), with ring_study.csv. Not edited by hand." ""
    lappend lines "Ring study" "==========" ""
    lappend lines "This section gives the frequency of the ring cell alf_ring against its control current IS, on schematic, at the seven corners of the specification at 1.2 V and at 1.08 V."
    lappend lines "The control current is drawn from node S, the PMOS bias diode, by a bench source."
    lappend lines "Each clock phase drives the gates of [sizing::value switch_count] SC switches, nfet_01v8_lvt of [sizing::value switch_w] um by [sizing::value switch_l] um with source and drain at [sizing::value switch_level] V, so the ring runs under the load that the converter puts on it."
    lappend lines "Every transistor line of the ring and its clock drivers carries the drain and source areas and perimeters of its finger row, as the netlist writer gives them, so the junction capacitance that the layout will have is simulated."
    lappend lines "Each of the six ring stage outputs carries a bench capacitor of $study::wiring fF to ground for the wiring that the layout will add."
    lappend lines "That is the wiring that signoff's extraction of the tiles at their drawn sizes gives the five tile nets that one stage output joins, the drain buses of the two inverter pairs and of the keeper pair and the gate buses of the next stage's inverter pairs. The capacitor stays until the extraction of the ring gives the figure."
    lappend lines "Every point is its own transient, with VDD ramped from 0 in $ramp ns and no initial condition, so the ring starts from rest."
    lappend lines "The frequency is taken over whole periods of the differential output of the first stage between [expr {$stop - $window}] and $stop ns."
    lappend lines "A point with fewer than four rising edges in that window is recorded as not started, so a ring slower than about [expr {round(3000.0 / $window)}] MHz counts as stopped."
    lappend lines "The start current is the least current at which the ring started and above which every point started, found by halving the interval above the highest stopped grid point three times."
    lappend lines ""

    lappend lines "1 Ring under test" "-----------------" ""
    lappend lines "The sizes of the ring, its clock drivers and the switch load are listed in the following table, as the sizing script wrote them for this study." ""
    set rows {}
    foreach name $shown {
        lappend rows [list $name [sizing::value $name] [dict get $sizing::table $name unit]]
    }
    lappend lines [table {Name Value Unit} $rows] ""

    lappend lines "2 Start current and band edges" "------------------------------" ""
    lappend lines "The start current, the currents that give 400 and 550 MHz and the slope df/dIS there are listed in the following table for every condition. The slope is the derivative of the quadratic through the three nearest points. The phase gap is the time between one clock phase falling and the other rising, both at half the supply. The table gives its least and largest value over the started points where both phases switch, and the least current at which the phases show no edge pair at all. The gap grows with the frequency." ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set condition "[dict get $corner name] $vdd"
            set points [dict get $curves $condition]
            if {[catch {curve::start $points} start]} {
                set start "no start"
            }
            set row [list [dict get $corner name] $vdd [cell $start %.2f]]
            foreach edge {400 550} {
                if {[catch {curve::current_at $points $edge} current]} {
                    set current "not reached"
                }
                lappend row [cell $current %.1f] [cell [dict get $slopes $condition $edge] %.2f]
            }
            set condition [list [dict get $corner name] $vdd]
            set values {}
            foreach gap [gaps $condition] {
                if {[string is double -strict [lindex $gap 1]]} {
                    lappend values [lindex $gap 1]
                }
            }
            if {[llength $values] == 0} {
                lappend row none none
            } else {
                lappend row [format %.0f [tcl::mathfunc::min {*}$values]] \
                    [format %.0f [tcl::mathfunc::max {*}$values]]
            }
            lappend row [phase_failure $condition]
            lappend rows $row
        }
    }
    lappend lines [table {Corner "VDD (V)" "Start (uA)" "I400 (uA)" "df/dIS 400 (MHz/uA)" "I550 (uA)" "df/dIS 550 (MHz/uA)" "Least gap (ps)" "Largest gap (ps)" "Phases fail (uA)"} $rows] ""
    set picked [bounds::spread $slopes]
    lappend lines [format "The slope df/dIS spreads by %.2f to 1 over the fourteen conditions and both band edges, from %.2f MHz/uA at %s V and %s MHz to %.2f MHz/uA at %s V and %s MHz." \
        [dict get $picked spread] [dict get $picked largest_value] [dict get $picked largest_condition] \
        [dict get $picked largest_edge] [dict get $picked smallest_value] \
        [dict get $picked smallest_condition] [dict get $picked smallest_edge]] ""

    lappend lines "3 Ring current at 550 MHz" "-------------------------" ""
    lappend lines "The ring current at the control current that gives $study::supply_frequency MHz is listed in the following table. By count it is [format %g [ring_multiple]] x IS, because the two bias branches carry IS each and the starve devices of each of the three stages carry [format %g [expr {([ring_multiple] - 2) / 3.0}]] x IS."
    lappend lines "A further transient at that current, read from the curve of the study, averaged the currents of the PMOS bias diode, its copy and the three PMOS starve devices over the window. Their sum is the ring's share of the supply. The whole supply current of the cell adds the clock drivers under the switch load."
    lappend lines "The starve devices carry their full current only while a node is charged or discharged, so the count is an upper bound of the ring's share." ""
    set rows {}
    foreach run $study::supplied {
        lappend rows [list {*}[dict get $run condition] [format %.1f [dict get $run current]] \
            [format %.0f [dict get $run count]] [format %.1f [dict get $run freq]] \
            [format %.0f [dict get $run ring]] [format %.0f [dict get $run whole]]]
    }
    lappend lines [table {Corner "VDD (V)" "IS (uA)" "Count (uA)" "Run (MHz)" "Ring (uA)" "Cell (uA)"} $rows] ""

    set section 4
    foreach vdd $supplies {
        set title "$section Frequency at $vdd V"
        lappend lines $title [string repeat - [string length $title]] ""
        lappend lines "The frequency in MHz at each grid current at $vdd V is listed in the following table. A dash marks a point that did not start." ""
        set rows {}
        foreach current $currents {
            set row [list $current]
            foreach corner $corners {
                set found "-"
                foreach point [dict get $curves "[dict get $corner name] $vdd"] {
                    lassign $point at freq started
                    if {$at == $current && $started} {
                        set found [format %.1f $freq]
                    }
                }
                lappend row $found
            }
            lappend rows $row
        }
        lappend lines [table [list "IS (uA)" {*}[lmap corner $corners {dict get $corner name}]] $rows] ""
        incr section
    }

    set title "$section Control range bounds"
    lappend lines $title [string repeat - [string length $title]] ""
    lappend lines "The bound check of the sizing script read this study with the control range of the sizing table and printed the following report. The settle errors are those of the converter study, which measures the charge per transfer at the top of the control range against a slow clock." ""
    set settle [bounds::read_settle [file join $study::root doc converter.csv]]
    set channel [file tempfile temporary]
    bounds::report $csv [sizing::value imin] [sizing::value it] $settle $channel
    seek $channel 0
    set text [::read $channel]
    close $channel
    lappend lines "::" ""
    foreach line [split [string trimright [string map [list $csv ring_study.csv] $text]] \n] {
        lappend lines [string trimright "    $line"]
    }
    lappend lines ""
    incr section

    set title "$section Simulation cost"
    lappend lines $title [string repeat - [string length $title]] ""
    lappend lines "The study ran [dict get $cost runs] transients of $stop ns with a largest time step of $step ps, [dict get $cost jobs] at a time with one ngspice thread each, with the junction areas and the wiring capacitors in every run."
    lappend lines "Its cost was then measured at tt, 1.2 V and 40 uA by two runs alone on one thread, of 2 ns and of 300 ns."
    lappend lines "Their difference gives [format %.4f [dict get $cost per_ns]] s per simulated ns, and each run spends a further [format %.1f [dict get $cost load]] s loading the kit library, whatever its length."

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq $study::script} {
    set jobs [exec nproc]
    if {[info exists env(ALF_JOBS)]} {
        set jobs $env(ALF_JOBS)
    }
    if {[catch {study::main $jobs} message]} {
        puts stderr "ring_study.tcl: $message"
        exit 1
    }
}
