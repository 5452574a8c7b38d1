# ==============================================================================
# test_loop.tcl : control stage gain and loop gain spread
# ==============================================================================

source [file join $root sizing sizing.tcl]
source [file join $root study control_study.tcl]

proc loop_entry {condition edge crossover} {
    return [dict create condition $condition edge $edge gain 1.0 slope 1.0 term 1.0 \
        crossover $crossover]
}

# ------------------------------------------------------------------------------
# Reading the control stage study
# ------------------------------------------------------------------------------

test loop_reads_the_control_study {
    global root
    set gains [loop::read [file join $root doc control_study.csv]]
    expect_equal "conditions" [dict size $gains] 14
    foreach condition [dict keys $gains] {
        expect_equal "edges of $condition" [dict size [dict get $gains $condition]] 2
    }
}

test loop_refuses_a_garbled_gain {
    global tests_dir
    expect_error {loop::read [file join $tests_dir cases control_garbled.csv]} \
        "*line 7: gain_ua_per_v '9o97.9' is not a number"
}

test loop_refuses_a_missing_condition {
    global tests_dir
    expect_error {loop::read [file join $tests_dir cases control_missing.csv]} \
        "*no gain for ff_hot 1.08 at 400 MHz"
}

test loop_refuses_a_repeated_row {
    global tests_dir
    expect_error {loop::read [file join $tests_dir cases control_twice.csv]} \
        "*line 30: tt 1.2 at 550 MHz is given twice"
}

test loop_refuses_a_missing_file {
    global tests_dir
    expect_error {loop::read [file join $tests_dir cases no_such_control.csv]} "*no such file"
}

# ------------------------------------------------------------------------------
# Spread and crossover limits
# ------------------------------------------------------------------------------

test loop_spread_just_inside_and_just_past {
    set inside [list [loop_entry "tt 1.2" 400 10.0] [loop_entry "ss_hot 1.08" 550 19.9]]
    set past   [list [loop_entry "tt 1.2" 400 10.0] [loop_entry "ss_hot 1.08" 550 20.1]]
    expect_equal "unmet inside" [lindex [loop::judge $inside 300.0] 1] 0
    expect_equal "unmet past" [lindex [loop::judge $past 300.0] 1] 1
}

test loop_crossover_just_inside_and_just_past {
    set inside [list [loop_entry "tt 1.2" 400 20.0] [loop_entry "ff_cold 1.2" 550 24.9]]
    set past   [list [loop_entry "tt 1.2" 400 20.0] [loop_entry "ff_cold 1.2" 550 25.1]]
    expect_equal "unmet inside" [lindex [loop::judge $inside 300.0] 1] 0
    expect_equal "unmet past" [lindex [loop::judge $past 300.0] 1] 1
}

test loop_spread_picks_in_both_orders {
    set entries [list [loop_entry "tt 1.2" 400 12.0] [loop_entry "ss_hot 1.08" 550 6.0] \
        [loop_entry "ff_cold 1.2" 550 18.0] [loop_entry "ff_hot 1.2" 400 6.0]]
    foreach order [list $entries [lreverse $entries]] {
        set picked [loop::spread $order]
        expect_equal "spread" [dict get $picked spread] 3.0
        expect_equal "largest" [dict get $picked largest condition] "ff_cold 1.2"
        expect_equal "smallest" [dict get $picked smallest condition] "ff_hot 1.2"
    }
}

test loop_spread_refuses_an_unknown_gain {
    set entries [list [loop_entry "tt 1.2" 400 12.0] [loop_entry "ss_hot 1.08" 550 "reaches only 520 MHz"]]
    expect_error {loop::spread $entries} "*ss_hot 1.08 and 550 MHz is not known, reaches only 520 MHz"
}

test loop_spread_refuses_fewer_than_two_gains {
    expect_error {loop::spread [list [loop_entry "tt 1.2" 400 12.0]]} \
        "the spread needs two loop gains, there are 1"
    expect_error {loop::spread {}} "the spread needs two loop gains, there are 0"
}

# ------------------------------------------------------------------------------
# Crossovers
# ------------------------------------------------------------------------------

test loop_crossovers_refuse_a_missing_gain {
    set gains     [dict create "tt 1.2" [dict create 400 706.7]]
    set slopes    [dict create "tt 1.2" [dict create 400 6.25 550 5.5]]
    set converter [dict create tt 0.0125]
    expect_error {loop::crossovers $gains $slopes $converter} \
        "no control stage gain for tt 1.2 at 550 MHz"
}

# The reason at 550 MHz must not take the crossover of the 400 MHz entry
# before it. At 400 MHz the crossover is
#   800 uA/V x 6.25 MHz/uA x 0.0125 V / (2 pi) = 62.5 / (2 pi) = 9.9472 MHz.
test loop_crossover_of_a_reason_follows_a_number {
    set gains     [dict create "ss_hot 1.08" [dict create 400 800.0 550 1200.0]]
    set slopes    [dict create "ss_hot 1.08" [dict create 400 6.25 550 "reaches only 520 MHz"]]
    set converter [dict create ss_hot 0.0125]
    set entries [loop::crossovers $gains $slopes $converter]
    expect_equal "entries" [llength $entries] 2
    lassign $entries first second
    expect_equal "first edge" [dict get $first edge] 400
    if {abs([dict get $first crossover] / 9.9472 - 1.0) > 1e-4} {
        error "crossover [dict get $first crossover] MHz at 400 MHz, hand 9.9472 MHz"
    }
    expect_equal "second edge" [dict get $second edge] 550
    expect_equal "second crossover" [dict get $second crossover] "reaches only 520 MHz"
}

# ------------------------------------------------------------------------------
# Figures against hand values
# ------------------------------------------------------------------------------

# At ss_hot the code is 7, so IR = 10 uA x 8/15 = 5.333 uA, and RR is
# 32 kohm x 382.377/324.972 = 37.652 kohm, so VRP - VRN = 200.81 mV. Cf and
# CI are square MIM plates of 4.604 and 27.24 um, the sides that give 45.19
# and 1500 fF at tt. At the high capacitor corner of 2.2273 fF/um2 and
# 0.2832 fF/um, and with the 1.925 fF of plate junction that the converter
# adds to Cf, they hold
#   Cf = 2.2273 x 4.604^2 + 4 x 0.2832 x 4.604 + 1.925  =   54.36 fF
#   CI = 2.2273 x 27.24^2 + 4 x 0.2832 x 27.24          = 1683.5 fF
# With the study's gain and slope at 1.08 V and 550 MHz the crossover is
#   g x df/dIS x 2 Cf (VRP - VRN) / CI / (2 pi).
test loop_crossover_against_hand {
    global root
    set devices [characterise::read_table [file join $root sizing devices.tcl]]
    sizing::evaluate
    set term [sizing::converter_term $devices ss_hot]
    set hand [expr {2.0 * 54.36 / 1683.5 * 0.20081}]
    if {abs($term / $hand - 1.0) > 0.02} {
        error "2 Cf (VRP - VRN)/CI at ss_hot is $term V, hand $hand V"
    }
    set gains  [loop::read [file join $root doc control_study.csv]]
    set slopes [bounds::slopes [file join $root doc ring_study.csv]]
    set entries [loop::crossovers $gains $slopes [dict create ss_hot $term tt 1 tt_cold 1 \
        tt_hot 1 ss_cold 1 ff_cold 1 ff_hot 1]]
    foreach entry $entries {
        if {[dict get $entry condition] eq "ss_hot 1.08" && [dict get $entry edge] == 550} {
            set gain  [dict get $gains "ss_hot 1.08" 550]
            set slope [dict get $slopes "ss_hot 1.08" 550]
            set want [expr {$gain * $slope * $hand / (2.0 * acos(-1))}]
            if {abs([dict get $entry crossover] / $want - 1.0) > 0.02} {
                error "crossover [dict get $entry crossover] MHz, hand $want MHz"
            }
        }
    }
}

# The gain of the sweep against the pair's own gm at the same point. With
# the pair's output conductances left out, IS moves by gmA gmB/(gmA + gmB)
# per volt of Vod, twice that per volt of one output's swing.
test control_gain_against_operating_point {
    global root
    sizing::evaluate
    set corners [study::corners [file join $root signoff pfm.limits.toml]]
    set tt [lindex $corners 0]
    set dir [scratch_dir control_gain]
    set channel [open [file join $root doc control_study.csv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set row {}
    foreach line [lrange $lines 1 end] {
        if {[lrange [split $line ,] 0 2] eq {tt 1.2 400}} {
            set row [split $line ,]
        }
    }
    if {$row eq ""} {
        error "the control stage study has no row for tt 1.2 at 400 MHz"
    }
    lassign $row corner vdd edge current vod gain
    set deck [control::deck $tt 1.2 [file join $dir wave.txt]]
    set op "op\nlet gma = @m.xdut.xa.msky130_fd_pr__nfet_01v8_lvt\[gm\]\
        \nlet gmb = @m.xdut.xb.msky130_fd_pr__nfet_01v8_lvt\[gm\]\
        \nlet pair = 2 * gma * gmb / (gma + gmb) * 1e6\necho \"pair = \$&pair\"\n"
    set deck [string map [list "VD       vd     0      0" "VD       vd     0      $vod"] $deck]
    set first [string first "dc VD" $deck]
    set last  [string first "\n" $deck [string first "wrdata" $deck]]
    set deck [string replace $deck $first $last $op]
    set pair [spice::figures [spice::run $deck $dir] pair]
    if {abs($pair / $gain - 1.0) > 0.1} {
        error "the sweep gives $gain uA/V at tt 1.2 and 400 MHz, the operating point $pair uA/V"
    }
    puts [format "      %.1f uA/V by the sweep, %.1f uA/V from gm" $gain $pair]
}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

# An unmet loop-gain figure must be named in the sizing row of
# signoff/pending, with its figure.
test pending_names_an_unmet_loop_gain {
    global root
    set devices [characterise::read_table [file join $root sizing devices.tcl]]
    sizing::evaluate
    set converter [dict create]
    foreach corner $sizing::corners {
        dict set converter $corner [sizing::converter_term $devices $corner]
    }
    set entries [loop::crossovers [loop::read [file join $root doc control_study.csv]] \
        [bounds::slopes [file join $root doc ring_study.csv]] $converter]
    lassign [loop::judge $entries [sizing::lowest_frequency $devices]] lines unmet
    set channel [open [file join $root signoff pending]]
    set row ""
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] eq "alftiles:sizing"} {
            set row $line
        }
    }
    close $channel
    set picked [loop::spread $entries]
    if {[string match "*unmet" [lindex $lines 0]]} {
        set figure [format "loop gain spread %.2f" [dict get $picked spread]]
        if {[string first $figure $row] < 0} {
            error "signoff/pending does not name the unmet '$figure'"
        }
    }
    if {[string match "*unmet" [lindex $lines 1]]} {
        set figure [format "loop crossover up to %.1f MHz" [dict get $picked largest crossover]]
        if {[string first $figure $row] < 0} {
            error "signoff/pending does not name the unmet '$figure'"
        }
    }
}
