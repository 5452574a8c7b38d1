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
source [file join $study::root scripts netlists.tcl]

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
proc study::bench {corner vdd current {keeper ""}} {
    variable root
    variable ramp
    set netlists [file join $root build netlists]
    if {$keeper eq ""} {
        set keeper [file join $netlists alf_xpair_n.spice]
    }
    set switch "sky130_fd_pr__nfet_01v8_lvt  w=[sizing::value switch_w]\
        l=[sizing::value switch_l]  m=[sizing::value switch_count]"
    return "* ring study at [dict get $corner name], $vdd V, $current uA
.lib [spice::models] [dict get $corner process]
.include $keeper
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

proc study::deck {corner vdd current wave {stop ""} {window ""} {keeper ""}} {
    variable step
    if {$stop eq ""} {
        set stop $study::stop
    }
    if {$window eq ""} {
        set window $study::window
    }
    return "[bench $corner $vdd $current $keeper]
.control
set num_threads=1
tran ${step}p ${stop}n [expr {$stop - $window}]n
wrdata $wave v(r1a)-v(r1b) v(p1) v(p2)
.endc
.end
"
}

# A copy of the ring's PMOS bias diode, the upper and lower devices with all
# gates on the node, as a load for the stages that drive S.
proc study::bias_diode {node supply} {
    set upper "sky130_fd_pr__pfet_01v8_lvt  w=[sizing::value ring_starve_wp]\
        l=[sizing::value ring_l]  m=[sizing::value ring_diode_nf]"
    set lower "sky130_fd_pr__pfet_01v8_lvt  w=[sizing::value ring_starve_wp]\
        l=[sizing::value ring_l]  m=[sizing::value ring_cascode_nf]"
    return [join [list \
        [format "%-8s %-6s %-6s %-6s %-6s %s" XDIODE drain $node $supply $supply $upper] \
        [format "%-8s %-6s %-6s %-6s %-6s %s" XCASCODE $node $node drain drain $lower]] \n]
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

# The highest current that does not start and the next one up that does,
# from points of current and started. Either is empty where there is none.
proc study::interval {points} {
    set low {}
    set high {}
    foreach point [lsort -real -index 0 $points] {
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

# Between the highest current that does not start and the next one up, the
# interval is halved a fixed number of times.
proc study::bracket {corner vdd} {
    variable runs
    set name [dict get $corner name]
    return [interval [lmap key [dict keys $runs] {
        if {[lrange $key 0 1] ne [list $name $vdd]} continue
        list [lindex $key 2] [dict get $runs $key started]
    }]]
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
# Supply current and bias copy
# ------------------------------------------------------------------------------

namespace eval study {
    variable supply_frequency  550
    variable supplied          {}
}

# two bias branches of IS and three stages of IS times the starve ratio
proc study::ring_multiple {} {
    return [expr {2 + 3 * [sizing::value ring_starve_nf] / [sizing::value ring_diode_nf]}]
}

# The PMOS bias diode, its copy and the three PMOS starve devices are the
# whole path of the ring from VDD, so their average currents over the
# window are the ring's share of the supply. The NMOS diode's average
# current is what the copy gives it.
proc study::supply_deck {corner vdd current wave {keeper ""}} {
    variable step
    variable stop
    variable window
    set from [expr {$stop - $window}]n
    set devices {xdp pfet xcp pfet x1.xsp pfet x2.xsp pfet x3.xsp pfet}
    set copy    @m.xring.xdn.msky130_fd_pr__nfet_01v8_lvt\[id\]
    set saves    [list $copy]
    set parts    {}
    set measures ""
    foreach {device type} $devices {
        set vector @m.xring.$device.msky130_fd_pr__${type}_01v8_lvt\[id\]
        lappend saves $vector
        lappend parts "abs(ring_[string map {. _} $device])"
        append measures "meas tran ring_[string map {. _} $device] avg $vector from=$from to=${stop}n\n"
    }
    return "[bench $corner $vdd $current $keeper]
.control
set num_threads=1
save v(r1a) v(r1b) v(p1) v(p2) i(vdd) [join $saves]
tran ${step}p ${stop}n $from
${measures}meas tran supply_average avg i(vdd) from=$from to=${stop}n
meas tran copy_average avg $copy from=$from to=${stop}n
let ring_ua = ([join $parts { + }]) * 1e6
let supply_ua = abs(supply_average) * 1e6
let copy_ua = abs(copy_average) * 1e6
echo \"ring_ua = \$&ring_ua\"
echo \"supply_ua = \$&supply_ua\"
echo \"copy_ua = \$&copy_ua\"
wrdata $wave v(r1a)-v(r1b) v(p1) v(p2)
.endc
.end
"
}

# Runs each {key corner vdd current keeper} of points with the supply deck and
# returns a dict of key and figures. A point whose ring does not run is
# recorded with frequency 0, so the caller decides whether that is an error.
proc study::supply_runs {points folder jobs} {
    variable root
    set batch {}
    foreach point $points {
        lassign $point key corner vdd current keeper
        set dir [file join $root build ring_study $folder [join $key _]]
        file delete -force $dir
        lappend batch [list $key [supply_deck $corner $vdd $current [file join $dir wave.txt] $keeper] $dir]
    }
    set outputs [spice::batch $batch $jobs]
    set results {}
    foreach job $batch point $points {
        lassign $job key deck dir
        set current [lindex $point 3]
        lassign [spice::figures [dict get $outputs $key] {ring_ua supply_ua copy_ua}] ring whole copy
        set result [measure [file join $dir wave.txt] [lindex $point 2]]
        dict set results $key [dict create current $current freq [dict get $result freq] \
            ring $ring whole $whole copy $copy ratio [expr {$copy / $current}]]
    }
    return $results
}

# At every condition, one run at the current that gives 550 MHz on the
# study's own curve and one at IMIN.
proc study::supply {corners jobs csv} {
    variable supplies
    variable supply_frequency
    variable supplied
    set curves [curve::read $csv]
    set points {}
    foreach vdd $supplies {
        foreach corner $corners {
            set condition [list [dict get $corner name] $vdd]
            set current [format %.2f [curve::current_at [dict get $curves $condition] $supply_frequency]]
            lappend points [list [list {*}$condition band] $corner $vdd $current ""]
            lappend points [list [list {*}$condition floor] $corner $vdd [sizing::value imin] ""]
        }
    }
    set supplied [supply_runs $points supply $jobs]
    dict for {key result} $supplied {
        if {[lindex $key 2] eq "band" && [dict get $result freq] == 0} {
            error "the supply run at [lrange $key 0 1] did not start"
        }
        puts [format "%-8s %-5s %-5s %6.2f uA  %7.1f MHz, ring %.0f uA, cell %.0f uA, copy %.3f IS" \
            {*}$key [dict get $result current] [dict get $result freq] [dict get $result ring] \
            [dict get $result whole] [dict get $result ratio]]
    }
}

# ------------------------------------------------------------------------------
# Keeper candidates
# ------------------------------------------------------------------------------

# Each candidate is a keeper tile size, with the width of the sizing table.
# Its start current is taken at ss, -40 C, 1.08 V, its floor is the
# frequency at ff, 85 C, 1.2 V at 1.3 times that start current, its reach is
# the current that gives 700 MHz at the slower of ss, -40 C and ss, 85 C at
# 1.08 V, and its supply is the cell's current at 550 MHz at tt, 1.2 V.
namespace eval study {
    variable keepers {
        {U 2 L 0.35}
        {U 2 L 0.5}
        {U 2 L 0.7}
        {U 4 L 0.35}
    }
    variable keeper_grids {
        {ss_cold 1.08} {1 1.5 2 2.5 3 4 5 6 8 10}
        {ff_hot 1.2}   {1 2 3 4 5 6 8 10 12}
        {ss_hot 1.08}  {30 40 50 60 70 80 100 120 140 160 200}
        {tt 1.2}       {10 14 18 22 26 30 35 40 50}
    }
    variable keeper_reach {{ss_cold 1.08} {ss_hot 1.08}}
    variable keeper_results {}
    variable keeper_runs    0
}

proc study::keeper_name {candidate} {
    return "U[dict get $candidate U]_L[dict get $candidate L]"
}

# The keeper tile's netlist at the candidate's size, written the way the
# netlist writer writes the tile.
proc study::keeper_netlist {candidate} {
    variable root
    set params [dict merge $::tile(alf_xpair_n) $candidate]
    set path [file join $root build ring_study keepers [keeper_name $candidate] alf_xpair_n.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [netlist_text [file join $root netlists alf_xpair_n.spice] $params]
    close $channel
    return $path
}

proc study::keeper_grid {corners candidate netlist grids jobs} {
    variable root
    set batch {}
    foreach {condition currents} $grids {
        lassign $condition name vdd
        set corner [lsearch -inline -exact -index 1 $corners $name]
        foreach current $currents {
            set key [list $name $vdd $current]
            set dir [file join $root build ring_study keepers [keeper_name $candidate] [join $key _]]
            file delete -force $dir
            lappend batch [list $key [deck $corner $vdd $current [file join $dir wave.txt] "" "" $netlist] $dir]
        }
    }
    spice::batch $batch $jobs
    incr study::keeper_runs [llength $batch]
    set points {}
    foreach job $batch {
        lassign $job key deck dir
        set result [measure [file join $dir wave.txt] [lindex $key 1]]
        dict lappend points [lrange $key 0 1] [list [lindex $key 2] [dict get $result freq] [dict get $result started]]
    }
    return $points
}

# Start, least IMIN, floor and reach of one keeper candidate from its points
# by condition. A start at the lowest point of the ss_cold grid is only a
# bound, and the study stops there. A floor past the top of the ff_hot grid
# and a reach past the top of the reach grid are shown as such, and every
# other failure of a curve stops the study.
proc study::keeper_figures {points grid_top} {
    variable keeper_reach
    foreach condition [concat {{ss_cold 1.08} {ff_hot 1.2}} $keeper_reach] {
        if {![dict exists $points $condition]} {
            error "the keeper grid has no points at $condition V"
        }
    }
    set cold [dict get $points {ss_cold 1.08}]
    lassign [interval [lmap point $cold {lreplace $point 1 1}]] low high
    set start [curve::start $cold]
    if {$low eq ""} {
        error "the keeper starts at [format %g $start] uA, the lowest point of the ss_cold 1.08 V grid,\
            so its start current lies under the grid"
    }
    set least [expr {$bounds::start_margin * $start}]
    try {
        set floor [curve::freq_at [dict get $points {ff_hot 1.2}] $least]
    } trap {CURVE RANGE} {} {
        set floor "not measured"
    } trap {CURVE NO_START} {} {
        set floor "no start"
    }
    set reach {}
    foreach condition $keeper_reach {
        try {
            lappend reach [curve::current_at [dict get $points $condition] $bounds::reach_high]
        } trap {CURVE NOT_REACHED} {} {
            lappend reach "over [format %g $grid_top]"
        }
    }
    return [list $start $least $floor $reach]
}

proc study::keepers {corners jobs} {
    variable keepers
    variable keeper_grids
    variable keeper_reach
    variable keeper_results
    variable bisection
    variable supply_frequency
    set keeper_results {}
    set study::keeper_runs 0
    foreach candidate $keepers {
        set netlist [keeper_netlist $candidate]
        set grids $keeper_grids
        foreach condition $keeper_reach {
            dict set grids $condition [lsort -real -unique [concat [dict get $keeper_grids {ss_hot 1.08}] \
                [expr {[dict exists $grids $condition] ? [dict get $grids $condition] : {}}]]]
        }
        set points [keeper_grid $corners $candidate $netlist $grids $jobs]

        # start by halving above the highest stop
        set cold {ss_cold 1.08}
        for {set round 0} {$round < $bisection} {incr round} {
            lassign [interval [lmap point [dict get $points $cold] {lreplace $point 1 1}]] low high
            if {$low eq "" || $high eq ""} {
                break
            }
            set extra [keeper_grid $corners $candidate $netlist \
                [list $cold [list [format %g [expr {($low + $high) / 2.0}]]]] $jobs]
            dict lappend points $cold {*}[dict get $extra $cold]
        }
        lassign [keeper_figures $points [lindex [dict get $keeper_grids {ss_hot 1.08}] end]] \
            start least floor reach
        set band [curve::current_at [dict get $points {tt 1.2}] $supply_frequency]
        set tt [lsearch -inline -exact -index 1 $corners tt]
        set supply [supply_runs [list [list {tt 1.2 band} $tt 1.2 [format %.2f $band] $netlist]] \
            keepers/[keeper_name $candidate]/supply $jobs]
        incr study::keeper_runs
        set run [dict get $supply {tt 1.2 band}]
        set result [dict create candidate $candidate start $start least $least floor $floor \
            reach $reach band $band whole [dict get $run whole] freq [dict get $run freq]]
        lappend keeper_results $result
        puts [format "keeper %-10s start %.2f uA, floor %s MHz at %.2f uA, reach %s uA, %.1f uA for 550 MHz, cell %.0f uA" \
            [keeper_name $candidate] $start [cell $floor %.1f] $least \
            [join [lmap value $reach {cell $value %.1f}] /] $band [dict get $run whole]]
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
    keepers $corners $jobs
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
        ring_diode_nf ring_cascode_nf ring_keeper_w ring_keeper_l ring_keeper_nf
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
    lappend lines "Every point is its own transient, with VDD ramped from 0 in $ramp ns and no initial condition, so the ring starts from rest. The power-up is symmetric, because both halves of the ring start from the same state and only the ring's own instability parts them."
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

    lappend lines "3 Ring current and bias copy" "----------------------------" ""
    lappend lines "The ring current at the control current that gives $study::supply_frequency MHz is listed in the following table. By count it is [format %g [ring_multiple]] x IS, because the two bias branches carry IS each and the starve devices of each of the three stages carry [format %g [expr {([ring_multiple] - 2) / 3.0}]] x IS."
    lappend lines "A further transient at that current, read from the curve of the study, averaged the currents of the PMOS bias diode, its copy and the three PMOS starve devices over the window. Their sum is the ring's share of the supply. The whole supply current of the cell adds the clock drivers under the switch load."
    lappend lines "The starve devices carry their full current only while a node is charged or discharged, so the count is an upper bound of the ring's share. The copy column is the average current of the NMOS bias diode over IS, which is 1 when the copy holds its drain at the diode's." ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set run [dict get $study::supplied [list [dict get $corner name] $vdd band]]
            lappend rows [list [dict get $corner name] $vdd [format %.1f [dict get $run current]] \
                [format %.0f [expr {[ring_multiple] * [dict get $run current]}]] \
                [format %.1f [dict get $run freq]] [format %.0f [dict get $run ring]] \
                [format %.0f [dict get $run whole]] [format %.3f [dict get $run ratio]]]
        }
    }
    lappend lines [table {Corner "VDD (V)" "IS (uA)" "Count (uA)" "Run (MHz)" "Ring (uA)" "Cell (uA)" Copy} $rows] ""
    lappend lines "The same figures at IMIN = [sizing::value imin] uA, the floor of the control range, are listed in the following table. A frequency of 0 marks a ring that did not start there." ""
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            set run [dict get $study::supplied [list [dict get $corner name] $vdd floor]]
            lappend rows [list [dict get $corner name] $vdd [format %.1f [dict get $run freq]] \
                [format %.0f [dict get $run whole]] [format %.3f [dict get $run ratio]]]
        }
    }
    lappend lines [table {Corner "VDD (V)" "f (MHz)" "Cell (uA)" Copy} $rows] ""
    set ratios [lmap run [dict values $study::supplied] {dict get $run ratio}]
    lappend lines [format "The copy gives the NMOS diode from %.3f to %.3f times IS over both tables." \
        [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]] ""

    lappend lines "4 Keeper candidates" "-------------------" ""
    lappend lines "The keeper sizes that the study ran are listed in the following table, each with the sizing's width of [sizing::value ring_keeper_w] um and U units of two fingers a side. Each candidate ran the grids of its own from the same symmetric power-up."
    lappend lines "The start is the start current at ss_cold and 1.08 V, found as in section 2. The floor is the frequency at ff_hot and 1.2 V at $bounds::start_margin times that start current, the least IMIN that the start bound allows there, against the reach_low limit of $bounds::reach_low MHz and the band bound. The reach columns give the control current for $bounds::reach_high MHz at ss_cold and at ss_hot, both at 1.08 V. The supply is the whole cell at the current that gives $study::supply_frequency MHz at tt and 1.2 V."
    lappend lines "The tile draws a pair of at least two units, so no candidate has fewer fingers than the first." ""
    set rows {}
    foreach result $study::keeper_results {
        set candidate [dict get $result candidate]
        lassign [dict get $result reach] cold hot
        lappend rows [list [dict get $candidate U] [dict get $candidate L] \
            [format %.2f [dict get $result start]] [format %.2f [dict get $result least]] \
            [cell [dict get $result floor] %.1f] [cell $cold %.1f] [cell $hot %.1f] \
            [format %.1f [dict get $result band]] [format %.0f [dict get $result whole]]]
    }
    set margin [format %g $bounds::start_margin]
    set reach  [format %g $bounds::reach_high]
    lappend lines [table [list U "L (um)" "Start (uA)" "$margin x start (uA)" "Floor (MHz)" \
        "$reach MHz, ss_cold (uA)" "$reach MHz, ss_hot (uA)" "I550 (uA)" "Cell at 550 MHz (uA)"] $rows] ""

    set section 5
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
    lappend lines "The study ran [dict get $cost runs] transients on its grids, and besides them [dict size $study::supplied] at 550 MHz and at IMIN and $study::keeper_runs for the keeper candidates, each of $stop ns with a largest time step of $step ps, [dict get $cost jobs] at a time with one ngspice thread each, with the junction areas and the wiring capacitors in every run."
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
