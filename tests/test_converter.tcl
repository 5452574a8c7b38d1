# ==============================================================================
# test_converter.tcl : converter study against the sizing and its bounds
# ==============================================================================

source [file join $root sizing sizing.tcl]
source [file join $root study transfer.tcl]

# rows of doc/converter_transfer.csv as dicts, one for each band edge
proc converter_rows {} {
    global root
    set channel [open [file join $root doc converter_transfer.csv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line ,] {
            if {![string is double -strict $value]} {
                error "converter_transfer.csv holds $name '$value', not a number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] != 2} {
        error "converter_transfer.csv holds [llength $rows] band edges, not 2"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Study against the sizing table
# ------------------------------------------------------------------------------

# Cf as drawn is the MIM plate of the sizing's side, and the law adds half
# the plate junction of the sizing table.
test converter_study_matches_the_sizing {
    sizing::evaluate
    set side [sizing::value cap_feedback_side]
    set drawn [expr {[sizing::value mim_area] * $side ** 2 + 4.0 * [sizing::value mim_perimeter] * $side}]
    set law [expr {$drawn + [sizing::value cap_plate] / 2.0}]
    foreach row [converter_rows] {
        if {abs([dict get $row cap_drawn_ff] - $drawn) > 0.002} {
            error "the study ran with Cf of [dict get $row cap_drawn_ff] fF, the sizing draws $drawn fF"
        }
        if {abs([dict get $row cap_law_ff] - $law) > 0.002} {
            error "the study's law takes [dict get $row cap_law_ff] fF, the sizing $law fF"
        }
    }
}

# ------------------------------------------------------------------------------
# SC current at tt
# ------------------------------------------------------------------------------

# The converter run is the second simulation of the sizing's transfer law,
# 2 f (Cf + Cp/2)(VRP - VRN), and must agree within 2% at both band edges.
test converter_sc_current_against_the_sizing_law {
    foreach row [converter_rows] {
        set ratio [dict get $row ratio_law]
        if {abs($ratio - 1.0) > $transfer::sc_tolerance} {
            error "at [dict get $row edge_mhz] MHz the SC current is [format %.4f $ratio] of the sizing's law"
        }
    }
}

# Against 2 f Cf (VRP - VRN) with Cf as drawn the plate junctions stand out.
test converter_sc_current_against_the_drawn_capacitor {
    foreach row [converter_rows] {
        set ratio [dict get $row ratio_drawn]
        if {abs($ratio - 1.0) > $transfer::sc_tolerance} {
            error "at [dict get $row edge_mhz] MHz the SC current is [format %.4f $ratio] of 2 f Cf (VRP - VRN)"
        }
    }
}

# The hand figure of the plate junction, two 14 um drains at the
# characterised 0.1375 fF/um, gives Cp/(2 Cf) = 1.925/45.12 = 4.3% more
# charge than Cf alone. The runs must show the excess within a third of that,
# which a swapped plate or a missing junction would not.
test converter_excess_against_hand {
    foreach row [converter_rows] {
        set excess [expr {[dict get $row ratio_drawn] - 1.0}]
        set hand [expr {1.925 / 45.12}]
        if {abs($excess / $hand - 1.0) > 0.33} {
            error "the excess over Cf at [dict get $row edge_mhz] MHz is\
                [format %.2f%% [expr {100 * $excess}]], by hand [format %.2f%% [expr {100 * $hand}]]"
        }
    }
}

test converter_reference_drop_at_tt {
    foreach row [converter_rows] {
        set drop [expr {1.0 - [dict get $row vrp_v] / [dict get $row idle_vrp_v]}]
        if {abs($drop) > 0.05} {
            error "VRP drops by [format %.2f%% [expr {100 * $drop}]] at [dict get $row edge_mhz] MHz"
        }
    }
}

# ------------------------------------------------------------------------------
# Settle rows
# ------------------------------------------------------------------------------

test converter_settle_rows_refuse_a_garbled_error {
    global tests_dir
    expect_error {bounds::read_settle [file join $tests_dir cases converter_garbled.csv]} \
        "settle error of ff_cold 1.2 '-o0.009448' is not a number"
}

test converter_settle_rows_refuse_a_missing_condition {
    global tests_dir
    expect_error {bounds::read_settle [file join $tests_dir cases converter_missing.csv]} \
        "no settle error for ff_cold 1.2"
}

# ------------------------------------------------------------------------------
# Supply table
# ------------------------------------------------------------------------------

source [file join $root study converter_study.tcl]

test converter_supply_total_just_inside_and_just_past {
    set inside [converter::supply_judge {A 700.0 650.0 750 B 499.0 400.0 450} 1200]
    expect_equal "total inside" [dict get $inside tt] 1199.0
    expect_equal "verdict inside" [dict get $inside verdict] within
    set past [converter::supply_judge {A 700.0 650.0 750 B 501.0 400.0 450} 1200]
    expect_equal "verdict past" [dict get $past verdict] over
    expect_equal "budget" [dict get $past budget] 1200
}

# The larger corner decides, whichever column holds it.
test converter_supply_judges_the_larger_corner_in_both_orders {
    foreach parts {{A 1201.0 900.0 1300} {A 900.0 1201.0 1300}} {
        expect_equal "verdict of $parts" [dict get [converter::supply_judge $parts 1200] verdict] over
    }
    foreach parts {{A 760.0 700.0 750 B 10.0 10.0 30} {A 700.0 760.0 750 B 10.0 10.0 30}} {
        expect_equal "parts over in $parts" [dict get [converter::supply_judge $parts 1200] over] A
    }
    expect_equal "part at its budget" [dict get [converter::supply_judge {A 750.0 700.0 750} 1200] over] {}
}

test converter_supply_refuses_a_garbled_or_missing_figure {
    expect_error {converter::supply_judge {A 70o.0 650.0 750} 1200} "the supply of A holds '70o.0', not a number"
    expect_error {converter::supply_judge {A 700.0 650.0} 1200} "the supply table needs rows*"
    expect_error {converter::supply_judge {} 1200} "the supply table needs rows*"
}

# With a taper of 4 and a 50 fF load each side holds
#   50 + 12.5 + 3.125 fF of next gates and d x (12.5 + 3.125 + 0.78125) fF
# of drains, with d the drain share, and both sides switch at 550 MHz.
test converter_buffer_figure_against_hand {
    sizing::evaluate
    set share [converter::buffer_drain_share]
    set hand [expr {2.0 * (65.625 + $share * 16.40625) * 1e-15 * 1.2 * 550e6 * 1e6}]
    if {abs([converter::buffer_estimate 1.2] / $hand - 1.0) > 1e-6} {
        error "buffer [converter::buffer_estimate 1.2] uA, hand $hand uA"
    }
    if {$share < 0.1 || $share > 0.4} {
        error "drain share $share, outside what the kit's figures give"
    }
}
