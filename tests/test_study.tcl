# ==============================================================================
# test_study.tcl : ring study edges, hand check and freshness
# ==============================================================================

source [file join $root study ring_study.tcl]

proc wave_case {name} {
    return [file join $::tests_dir cases $name]
}

proc study_document {} {
    set channel [open [file join $::root doc ring_study.rst]]
    set text [read $channel]
    close $channel
    return $text
}

# the text of the numbered section whose title is given, up to the next one
proc study_section {title} {
    set section [lindex [regexp -inline "$title.*?\n\n\[0-9\]" [study_document]] 0]
    if {$section eq ""} {
        error "doc/ring_study.rst has no section $title"
    }
    return $section
}

proc study_devices {} {
    return [characterise::read_table [file join $::root sizing devices.tcl]]
}

# ------------------------------------------------------------------------------
# Edge counter
# ------------------------------------------------------------------------------

test edges_three_edges_is_no_start {
    set rows [edges::load [wave_case study_wave_three_edges.txt] 3]
    set times [edges::rising $rows 1 0.0 0.3]
    expect_equal "rising edges" [llength $times] 3
    expect_equal "frequency" [edges::frequency $times] "no start"
}

test edges_stopped_ring_is_no_start {
    set rows [edges::load [wave_case study_wave_stopped.txt] 3]
    expect_equal "frequency" [edges::frequency [edges::rising $rows 1 0.0 0.3]] "no start"
}

# The first four edges of the running record are just enough for a figure.
test edges_four_edges_give_a_frequency {
    set rows [edges::load [wave_case study_wave_running.txt] 3]
    set times [lrange [edges::rising $rows 1 0.0 0.3] 0 3]
    set frequency [edges::frequency $times]
    if {![string is double -strict $frequency]} {
        error "four edges gave '$frequency'"
    }
}

# ngspice measured the same run over ten periods later in its window.
test edges_frequency_matches_ngspice_measure {
    set rows [edges::load [wave_case study_wave_running.txt] 3]
    set frequency [edges::frequency [edges::rising $rows 1 0.0 0.3]]
    set channel [open [wave_case study_wave_running.ref]]
    set reference [lindex [spice::figures [read $channel] frequency] 0]
    close $channel
    if {abs($frequency / $reference - 1.0) > 0.005} {
        error "edge counter gives $frequency MHz, ngspice measured $reference MHz"
    }
}

test edges_garbled_waveform_fails {
    expect_error {edges::load [wave_case study_wave_garbled.txt] 3} "*line 11: '*x-*' is not a number"
}

test edges_missing_waveform_fails {
    expect_error {edges::load [wave_case study_wave_absent.txt] 3} "waveform * is missing"
}

test edges_wrong_column_count_fails {
    expect_error {edges::load [wave_case study_wave_running.txt] 2} "*line 1 has 6 fields, not 4"
}

# The under record stops one sample short of the sample that completes its
# fourth rising edge, and the over record stops at that sample.
test study_measure_three_edges_is_no_start {
    set path [wave_case study_wave_under.txt]
    expect_equal "rising edges" [llength [edges::rising [edges::load $path 3] 1 0.0 0.3]] 3
    set result [study::measure $path 1.2]
    expect_equal "started" [dict get $result started] 0
    expect_equal "text" [dict get $result text] "no start"
}

test study_measure_four_edges_start {
    set path [wave_case study_wave_over.txt]
    expect_equal "rising edges" [llength [edges::rising [edges::load $path 3] 1 0.0 0.3]] 4
    set result [study::measure $path 1.2]
    expect_equal "started" [dict get $result started] 1
    set frequency [dict get $result freq]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "four edges gave a frequency of '$frequency'"
    }
}

# The cut record holds the four edges of the over record, and its last line
# still parses. With a newline added it must measure as started, so only the
# cut check stands between it and a result.
test study_measure_cut_wave_fails {
    set path [wave_case study_wave_cut.txt]
    expect_error {study::measure $path 1.2} "*study_wave_cut.txt ends inside line 326, the record is cut"

    set channel [open $path]
    set text [read $channel]
    close $channel
    set whole [file join [scratch_dir study_cut] wave.txt]
    set channel [open $whole w]
    puts $channel $text
    close $channel
    expect_equal "started with a newline" [dict get [study::measure $whole 1.2] started] 1
}

# ------------------------------------------------------------------------------
# Clock phase gap
# ------------------------------------------------------------------------------

# Two square phases of a 2 ns period with straight 100 ps edges. Phase 1 is
# high from 0.1 to 0.8 ns at half its swing, and phase 2 rises gap ps after
# it falls.
proc square_phases {gap} {
    set rows {}
    set shift [expr {$gap * 1e-3}]
    for {set step 0} {$step <= 1200} {incr step} {
        set time [expr {$step * 0.01}]
        set local [expr {fmod($time, 2.0)}]
        set one [expr {min(1.0, max(0.0, min(($local - 0.05) / 0.1, (0.85 - $local) / 0.1)))}]
        set start [expr {0.8 + $shift}]
        set two [expr {min(1.0, max(0.0, min(($local - $start + 0.05) / 0.1, ($start + 0.85 - $local) / 0.1)))}]
        lappend rows [list [expr {$time * 1e-9}] 0.0 [expr {1.2 * $one}] [expr {1.2 * $two}]]
    }
    return $rows
}

test edges_phase_gap_is_measured_in_both_orders {
    set rows [square_phases 150]
    foreach {first second} {2 3 3 2} {
        set gap [edges::phase_gap $rows $first $second 1.2]
        if {abs($gap - 150.0) > 1.0} {
            error "gap $gap ps with columns $first and $second, 150 ps drawn"
        }
    }
}

test edges_phase_overlap_is_negative {
    set gap [edges::phase_gap [square_phases -80] 2 3 1.2]
    if {abs($gap + 80.0) > 1.0} {
        error "gap $gap ps, an overlap of 80 ps drawn"
    }
}

# The running record with both phase columns held at 0 V: the ring still
# gives its frequency, and the point is recorded with failed phases.
test study_measure_records_failed_phases {
    set channel [open [wave_case study_wave_running.txt]]
    set lines {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign [regexp -all -inline {\S+} $line] t0 v0 t1 v1 t2 v2
        lappend lines "$t0 $v0 $t1 0.0 $t2 0.0"
    }
    close $channel
    set path [file join [scratch_dir study_phases] wave.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set result [study::measure $path 1.2]
    expect_equal "started" [dict get $result started] 1
    expect_equal "gap" [dict get $result gap] fail
    expect_error {edges::phase_gap [edges::load $path 3] 2 3 1.2} "the clock phases show no edge pair"
}

test study_measure_garbled_wave_still_fails {
    expect_error {study::measure [wave_case study_wave_garbled.txt] 1.2} "*line 11*"
}

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# A starved stage slews its output node at the stage current, and the next
# stage switches once that node has crossed half the supply, so each stage
# delay is C VDD / (2 I) and f = I / (N C VDD) for N stages. C holds the gate
# capacitance of the next inverter pair and of the keeper on the node, from
# the characterised fully-on figures, the drain capacitance of the inverter
# pair and of the keeper drain, and the study's wiring capacitor. The clock
# input on the third stage is left out. The fully-on gate figure is the
# largest the gate shows, so the study may run up to 1.6 times faster. A
# factor of 2 either way falls outside.
proc study_hand_frequency {current} {
    set devices [study_devices]
    set stage [expr {[sizing::value ring_starve_nf] / [sizing::value ring_diode_nf] * $current * 1e-6}]
    set n_width [expr {[sizing::value ring_wn] + [sizing::value ring_keeper_w] * [sizing::value ring_keeper_nf]}]
    set p_width [sizing::value ring_wp]
    set n_each [expr {[dict get $devices nfet_01v8_lvt,cgg_on,tt] + [dict get $devices nfet_01v8_lvt,cjd,tt]
        + [dict get $devices nfet_01v8_lvt,cdo,tt]}]
    set p_each [expr {[dict get $devices pfet_01v8_lvt,cgg_on,tt] + [dict get $devices pfet_01v8_lvt,cjd,tt]
        + [dict get $devices pfet_01v8_lvt,cdo,tt]}]
    set node [expr {($n_width * $n_each + $p_width * $p_each + $study::wiring) * 1e-15}]
    return [expr {$stage / (3 * $node * 1.2) * 1e-6}]
}

test study_frequency_against_hand_calculation {
    global root
    sizing::evaluate
    set current 30.0
    set curves [curve::read [file join $root doc ring_study.csv]]
    set measured [curve::freq_at [dict get $curves "tt 1.2"] $current]
    set hand [study_hand_frequency $current]
    set quotient [expr {$measured / $hand}]
    puts [format "      %.1f MHz in the study at %g uA, %.1f MHz by hand" $measured $current $hand]
    if {$quotient < 0.8 || $quotient > 1.6} {
        error "study gives [format %.1f $measured] MHz at $current uA, hand [format %.1f $hand] MHz"
    }
}

# ------------------------------------------------------------------------------
# Supply current against a hand sum
# ------------------------------------------------------------------------------

# The row of a condition in the table of the ring current at 550 MHz
proc study_supply_row {condition} {
    foreach line [split [study_section "Ring current and bias copy"] \n] {
        if {[lrange $line 0 1] eq $condition} {
            if {[llength $line] != 8} {
                error "the ring current row of $condition has [llength $line] fields, not 8: '$line'"
            }
            foreach field [lrange $line 2 end] {
                if {![string is double -strict $field]} {
                    error "the ring current row of $condition holds '$field', not a number"
                }
            }
            return [lrange $line 2 end]
        }
    }
    error "doc/ring_study.rst has no ring current row for $condition"
}

# Switched capacitance in fF of gates and drains of the widths given as
# {nmos pmos} pairs. A gate swings through its whole range, so it takes the
# mean of the characterised figures in saturation and fully on. A drain
# takes the figure of an off device and the junction of an inner finger.
proc study_gates {pairs} {
    set devices [study_devices]
    set total 0.0
    foreach {n p} $pairs {
        set total [expr {$total
            + $n * ([dict get $devices nfet_01v8_lvt,cgg_sat,tt] + [dict get $devices nfet_01v8_lvt,cgg_on,tt]) / 2.0
            + $p * ([dict get $devices pfet_01v8_lvt,cgg_sat,tt] + [dict get $devices pfet_01v8_lvt,cgg_on,tt]) / 2.0}]
    }
    return $total
}

proc study_drains {pairs} {
    set devices [study_devices]
    set total 0.0
    foreach {n p} $pairs {
        set total [expr {$total
            + $n * ([dict get $devices nfet_01v8_lvt,cdo,tt] + [dict get $devices nfet_01v8_lvt,cjd,tt])
            + $p * ([dict get $devices pfet_01v8_lvt,cdo,tt] + [dict get $devices pfet_01v8_lvt,cjd,tt])}]
    }
    return $total
}

# The cell's current at f and VDD in three parts, in uA. Every node that
# switches is charged from VDD once a period, C VDD f, and the bias diode
# and its copy carry IS and the copy's share. A ring output holds its
# inverter pair's and keeper's drains, the next pair's and the other
# keeper's gates and the wiring capacitor, and the third stage also drives
# the clock inputs. The clock nodes are the input pair and its latch, the
# second inverters, the NAND latch, whose output holds one NMOS and two
# PMOS drains, the buffer, the predriver and the driver with four switch
# gates fully on. Through-currents of the gates are left out.
proc study_hand_supply {frequency vdd current copy} {
    foreach name {ring_wn ring_wp ring_keeper_w ring_keeper_nf clock_input_wn clock_input_wp
                  clock_latch_wn clock_latch_wp clock_second_wn clock_second_wp clock_nand_wn
                  clock_nand_wp clock_buffer_wn clock_buffer_wp clock_predriver_wn
                  clock_predriver_wp clock_driver_wn clock_driver_wp switch_w switch_count} {
        set $name [sizing::value $name]
    }
    set keeper [expr {$ring_keeper_w * $ring_keeper_nf}]
    set output [expr {[study_drains [list $ring_wn $ring_wp $keeper 0]]
        + [study_gates [list $ring_wn $ring_wp $keeper 0]] + $study::wiring}]
    set ring [expr {6 * $output + 2 * [study_gates [list $clock_input_wn $clock_input_wp]]}]

    set input  [expr {[study_drains [list $clock_input_wn $clock_input_wp $clock_latch_wn $clock_latch_wp]]
        + [study_gates [list $clock_latch_wn $clock_latch_wp $clock_second_wn $clock_second_wp]]}]
    set second [expr {[study_drains [list $clock_second_wn $clock_second_wp]]
        + [study_gates [list $clock_nand_wn $clock_nand_wp]]}]
    set nand   [expr {[study_drains [list $clock_nand_wn [expr {2 * $clock_nand_wp}]]]
        + [study_gates [list $clock_nand_wn $clock_nand_wp $clock_buffer_wn $clock_buffer_wp]]}]
    set buffer [expr {[study_drains [list $clock_buffer_wn $clock_buffer_wp]]
        + [study_gates [list $clock_predriver_wn $clock_predriver_wp]]}]
    set predriver [expr {[study_drains [list $clock_predriver_wn $clock_predriver_wp]]
        + [study_gates [list $clock_driver_wn $clock_driver_wp]]}]
    set driver [expr {[study_drains [list $clock_driver_wn $clock_driver_wp]]
        + $switch_count * $switch_w * [dict get [study_devices] nfet_01v8_lvt,cgg_on,tt]}]
    set clock [expr {2 * ($input + $second + $nand + $buffer + $predriver + $driver)}]

    set scale [expr {$vdd * $frequency * 1e-3}]
    return [dict create stage [expr {$ring * $scale}] bias [expr {$current * (1.0 + $copy)}] \
        clock [expr {$clock * $scale}]]
}

# The ring's share, its bias branches and the PMOS starve devices, against
# the bias and stage parts of the hand sum, and the whole cell against all
# three, at 550 MHz, tt, 1.2 V. A factor of 2 in any part falls outside 20%.
test study_ring_current_against_hand_calculation {
    sizing::evaluate
    lassign [study_supply_row {tt 1.2}] current count frequency ring whole copy
    set hand [study_hand_supply $frequency 1.2 $current $copy]
    set share [expr {[dict get $hand stage] + [dict get $hand bias]}]
    set cell  [expr {$share + [dict get $hand clock]}]
    puts [format "      ring %.0f uA in the study, %.0f uA by hand; cell %.0f uA in the study,\
        %.0f uA by hand, of which the clock %.0f uA" $ring $share $whole $cell [dict get $hand clock]]
    if {abs($frequency - 550.0) > 0.03 * 550.0} {
        error "the supply run at $current uA ran at $frequency MHz, not near 550 MHz"
    }
    if {abs($ring / $share - 1.0) > 0.2} {
        error "the study gives $ring uA of ring current at $current uA, the hand figure is [format %.1f $share] uA"
    }
    if {abs($whole / $cell - 1.0) > 0.2} {
        error "the study gives $whole uA for the cell at $current uA, the hand figure is [format %.1f $cell] uA"
    }
}

# ------------------------------------------------------------------------------
# Freshness
# ------------------------------------------------------------------------------

# The study records the sizes it ran with. A change to the ring in the
# sizing table without a new study fails here.
test study_document_matches_the_sizing {
    global root
    sizing::evaluate
    set text [study_document]
    set checked 0
    foreach name $study::shown {
        if {![regexp -line "^$name\\s+(\\S+)\\s" $text -> recorded]} {
            error "doc/ring_study.rst does not record $name"
        }
        if {$recorded != [sizing::value $name]} {
            error "doc/ring_study.rst ran with $name = $recorded, the sizing table holds\
                [sizing::value $name]; run make ring-study"
        }
        incr checked
    }
    expect_equal "recorded sizes" $checked [llength $study::shown]
}

# The loop may drive IS up to IMIN + IT, where the SC converter must still
# be clocked, so no condition of the study may lose its phases below it.
test study_phases_hold_to_the_top_of_the_range {
    global root
    sizing::evaluate
    set top [expr {[sizing::value imin] + [sizing::value it]}]
    set checked 0
    foreach line [split [study_section "Start current and band edges"] \n] {
        if {![regexp {^([a-z_]+)\s+(1\.2|1\.08)\s} $line -> corner vdd]} {
            continue
        }
        incr checked
        set failure [lindex $line end]
        if {$failure eq "none"} {
            continue
        }
        if {![string is double -strict $failure]} {
            error "the phase failure of $corner $vdd reads '$failure'"
        }
        if {$failure <= $top} {
            error "the clock phases fail at $failure uA at $corner $vdd, within IMIN + IT = $top uA"
        }
    }
    expect_equal "conditions read" $checked 14
}

test study_holds_all_fourteen_conditions {
    global root
    expect_equal "conditions" [dict size [bounds::load [file join $root doc ring_study.csv]]] 14
}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

# Every bound that the current sizing leaves unmet must be named in the
# sizing row of signoff/pending, with its condition.
test pending_names_every_unmet_bound {
    global root
    sizing::evaluate
    set settle [bounds::read_settle [file join $root doc converter.csv]]
    set results [bounds::check [file join $root doc ring_study.csv] \
        [sizing::value imin] [sizing::value it] $settle]
    set channel [open [file join $root signoff pending]]
    set row ""
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] eq "alftiles:sizing"} {
            set row $line
        }
    }
    close $channel
    foreach result $results {
        if {[dict get $result met]} {
            continue
        }
        set name "[dict get $result bound] at [dict get $result condition]"
        if {[string first $name $row] < 0} {
            error "signoff/pending does not name the unmet bound $name"
        }
    }
}

# ------------------------------------------------------------------------------
# Batch runner
# ------------------------------------------------------------------------------

# One good deck and one that names a model the kit does not have. The batch
# waits for both and then fails, naming the broken deck.
test spice_batch_fails_on_a_broken_deck {
    set dir [scratch_dir spice_batch]
    set good "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"current = \$&i(v1)\"\n.endc\n.end\n"
    set bad  "* broken\nV1 a 0 1\nX1 a 0 nokit_resistor\n.control\nop\n.endc\n.end\n"
    expect_error {spice::batch [list [list good $good [file join $dir good]] \
        [list bad $bad [file join $dir bad]]] 2} "*[file join $dir bad]*"
}

test spice_batch_returns_every_output {
    set dir [scratch_dir spice_batch_good]
    set jobs {}
    foreach value {1 2 3} {
        lappend jobs [list run$value \
            "* good\nV1 a 0 $value\nR1 a 0 1k\n.control\nop\nlet current = -i(v1) * 1e3\necho \"current = \$&current\"\n.endc\n.end\n" \
            [file join $dir run$value]]
    }
    set outputs [spice::batch $jobs 2]
    foreach value {1 2 3} {
        set current [spice::figures [dict get $outputs run$value] current]
        if {abs($current - $value) > 1e-6} {
            error "run$value printed $current mA"
        }
    }
}

# ------------------------------------------------------------------------------
# Keeper candidates
# ------------------------------------------------------------------------------

# Points of {current freq started}. The ss_cold grid starts at 3 uA, so the
# least IMIN is 3.9 uA, where ff_hot runs at 100 + 100 x 1.9/2 = 195 MHz. The
# reach curve passes 700 MHz at 60 + 30 x 50/110 uA, and the second reach
# curve stops at 600 MHz.
proc keeper_points {} {
    return [dict create \
        {ss_cold 1.08} {{1 0 0} {2 0 0} {3 100 1} {4 150 1}} \
        {ff_hot 1.2}   {{2 100 1} {4 200 1} {6 300 1}} \
        {ss_hot 1.08}  {{30 500 1} {60 600 1}}]
}

proc keeper_reach_points {points} {
    set cold [concat [dict get $points {ss_cold 1.08}] {{30 500 1} {60 650 1} {90 760 1}}]
    return [dict replace $points {ss_cold 1.08} $cold]
}

test keeper_figures_by_hand {
    lassign [study::keeper_figures [keeper_reach_points [keeper_points]] 200] start least floor reach
    expect_near "start (uA)" $start 3
    expect_near "least (uA)" $least 3.9
    expect_near "floor (MHz)" $floor 195
    expect_near "reach at ss_cold (uA)" [lindex $reach 0] [expr {60 + 30 * 50 / 110.0}]
    expect_equal "reach at ss_hot" [lindex $reach 1] "over 200"
}
test keeper_start_at_the_lowest_point_fails {
    set points [dict replace [keeper_reach_points [keeper_points]] {ss_cold 1.08} \
        {{3 100 1} {4 150 1} {30 500 1} {60 650 1} {90 760 1}}]
    expect_error {study::keeper_figures $points 200} "*start current lies under the grid"
}
test keeper_floor_past_the_grid_is_not_measured {
    set points [dict replace [keeper_reach_points [keeper_points]] {ff_hot 1.2} {{1 100 1} {2 150 1}}]
    expect_equal "floor" [lindex [study::keeper_figures $points 200] 2] "not measured"
}
test keeper_floor_under_the_ff_hot_start {
    set points [dict replace [keeper_reach_points [keeper_points]] {ff_hot 1.2} {{2 0 0} {4 200 1} {6 300 1}}]
    expect_equal "floor" [lindex [study::keeper_figures $points 200] 2] "no start"
}
test keeper_reach_with_a_ring_over_the_limit_fails {
    set points [dict replace [keeper_reach_points [keeper_points]] {ss_hot 1.08} {{30 720 1} {60 800 1}}]
    expect_error {study::keeper_figures $points 200} "the ring starts at 720 MHz, above 700 MHz"
}
test keeper_without_a_condition_fails {
    set points [dict remove [keeper_reach_points [keeper_points]] {ff_hot 1.2}]
    expect_error {study::keeper_figures $points 200} "the keeper grid has no points at ff_hot 1.2 V"
}
test start_interval_in_either_order {
    set points {{1 0} {2 0} {3 1} {4 0} {5 1} {6 1}}
    expect_equal "rising" [study::interval $points] {4 5}
    expect_equal "falling" [study::interval [lreverse $points]] {4 5}
    expect_equal "all started" [study::interval {{1 1} {2 1}}] {{} 1}
    expect_equal "none started" [study::interval {{1 0} {2 0}}] {2 {}}
}
