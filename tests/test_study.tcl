# ==============================================================================
# test_study.tcl : ring study edges, hand check and freshness
# ==============================================================================

source [file join $root study ring_study.tcl]

proc wave_case {name} {
    return [file join $::tests_dir cases $name]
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

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# A starved stage switches once its input has swung most of the supply, so
# the hand figure takes each stage delay as the time to slew the node by the
# full supply at the starve current, f = I / (2 N C VDD). C is the gate
# capacitance of the next inverter pair and of the keeper on the node, from
# the characterised strong-inversion figures. The hand figure leaves out the
# overlap between stages and the drain capacitance, so the study may run up
# to 1.6 times faster. A factor of 2 either way falls outside.
test study_frequency_against_hand_calculation {
    global root
    sizing::evaluate
    set devices [study_devices]
    set current 20.0
    set curves [curve::read [file join $root doc ring_study.csv]]
    set measured [curve::freq_at [dict get $curves "tt 1.2"] $current]
    set ratio [expr {[sizing::value ring_starve_nf] / [sizing::value ring_diode_nf]}]
    set stage [expr {$ratio * $current * 1e-6}]
    set n_gate [dict get $devices nfet_01v8_lvt,cgg_on,tt]
    set p_gate [dict get $devices pfet_01v8_lvt,cgg_on,tt]
    set node [expr {(([sizing::value ring_wn] + [sizing::value ring_keeper_w] * [sizing::value ring_keeper_nf]) * $n_gate
        + [sizing::value ring_wp] * $p_gate) * 1e-15}]
    set hand [expr {$stage / (2.0 * 3 * $node * 1.2) * 1e-6}]
    set quotient [expr {$measured / $hand}]
    if {$quotient < 0.8 || $quotient > 1.6} {
        error "study gives [format %.1f $measured] MHz at $current uA, hand [format %.1f $hand] MHz"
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
    set channel [open [file join $root doc ring_study.rst]]
    set text [read $channel]
    close $channel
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
    set devices [study_devices]
    sizing::evaluate
    set settle [dict create]
    foreach condition {{ss_cold 1.08} {ff_cold 1.2}} {
        dict set settle $condition [sizing::settle_frequency $devices $condition]
    }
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
