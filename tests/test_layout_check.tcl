# ==============================================================================
# test_layout_check.tcl : centroid, end dummies and guard ring check
# ==============================================================================

source [file join $root checks layout_lib.tcl]

proc layout_check {layouts} {
    return [run_magic [file join $::root checks layout_check.tcl] [list ALF_LAYOUTS [join $layouts]]]
}

# "cell property" -> "status message" for every verdict line of the output
proc verdicts {output} {
    set found [dict create]
    foreach {-> cell property verdict} [regexp -all -line -inline \
            {^(\S+) (layout|centroid|dummies|ring): ((?:pass|FAIL).*)$} $output] {
        dict set found "$cell $property" $verdict
    }
    return $found
}

proc expect_verdict {found cell property pattern} {
    if {![dict exists $found "$cell $property"]} {
        error "the check printed no $property line for $cell"
    }
    set verdict [dict get $found "$cell $property"]
    if {![string match $pattern $verdict]} {
        error "$cell $property is '$verdict', expected '$pattern'"
    }
}

proc case_path {name} {
    return [file join $::tests_dir cases $name.mag]
}

# ------------------------------------------------------------------------------
# Built tiles
# ------------------------------------------------------------------------------

test layout_check_built_tiles_pass {
    set layouts {}
    foreach cell [tiles::names] {
        set path [file join $root build mag $cell.mag]
        if {![file exists $path]} {
            error "$cell is not built, run make tiles"
        }
        lappend layouts $path
    }
    lassign [layout_check $layouts] code output
    set found [verdicts $output]
    foreach cell [tiles::names] {
        foreach property {centroid dummies ring} {
            expect_verdict $found $cell $property "pass *"
        }
    }
    expect_equal "exit code on the built tiles" $code 0
}

# ------------------------------------------------------------------------------
# Cases, all in one Magic run
# ------------------------------------------------------------------------------

# The run is made by the first test and read by the others, so that one Magic
# process checks every case.
set case_names {
    pair_limit pair_over pair_order_ab pair_order_ba follower_over res_untied_dummy
    res_ten_nm_grid
    finger_no_right_dummy finger_no_left_dummy finger_untied_dummy finger_ring_gap
    finger_bare_columns empty garbled no_such_layout
}
set case_verdicts ""

test layout_check_cases_fail_the_run {
    global case_names case_verdicts
    lassign [layout_check [lmap name $case_names {case_path $name}]] code output
    set case_verdicts [verdicts $output]
    expect_equal "exit code on the cases" $code 1
}

proc case_verdict {cell property pattern} {
    global case_verdicts
    if {$case_verdicts eq ""} {
        error "the case run printed no verdict"
    }
    expect_verdict $case_verdicts $cell $property $pattern
}

test layout_check_centroid_at_limit_passes {
    case_verdict pair_limit centroid "pass worst GA/DA 5 nm *"
    case_verdict pair_limit dummies  "pass *"
    case_verdict pair_limit ring     "pass *"
}
test layout_check_centroid_one_step_over_fails {
    case_verdict pair_over centroid "FAIL GA/DA lies 10 nm from the tile centroid*"
    case_verdict pair_over dummies  "pass *"
    case_verdict pair_over ring     "pass *"
}

# A moved by the larger step and B by the smaller, then the reverse. Both
# report the same worst figure, each naming the device moved further.
test layout_check_worst_device_in_both_orders {
    case_verdict pair_order_ab centroid "FAIL GA/DA lies 10 nm *"
    case_verdict pair_order_ba centroid "FAIL GB/DB lies 10 nm *"
}

test layout_check_follower_centroid_over_fails {
    case_verdict follower_over centroid "FAIL G1/S1 lies 10 nm from the tile centroid*"
    case_verdict follower_over dummies  "pass *"
    case_verdict follower_over ring     "pass *"
}

test layout_check_untied_resistor_dummy_fails {
    case_verdict res_untied_dummy dummies "FAIL row 1 ends on the left in active segment between *"
    case_verdict res_untied_dummy ring    "pass *"
}

# A tile whose edges all lie on the 10 nm grid is written by Magic at
# magscale 1 1. It is a sound layout and must pass.
test layout_check_ten_nm_grid_passes {
    case_verdict res_ten_nm_grid dummies "pass *"
    case_verdict res_ten_nm_grid ring    "pass *"
}

test layout_check_missing_right_dummy_fails {
    case_verdict finger_no_right_dummy dummies "FAIL row 1 ends on the right in active finger G/D"
    case_verdict finger_no_right_dummy centroid "pass *"
}
test layout_check_missing_left_dummy_fails {
    case_verdict finger_no_left_dummy dummies "FAIL row 1 ends on the left in active finger G/D"
}

# The untied dummy is an active finger of its own, so its centroid fails too.
test layout_check_untied_dummy_fails {
    case_verdict finger_untied_dummy dummies \
        "FAIL row 1: the left end finger has its gate on net * and is not tied off"
    case_verdict finger_untied_dummy centroid "FAIL *"
}

test layout_check_ring_gap_fails {
    case_verdict finger_ring_gap ring "FAIL *guard ring*open*"
    case_verdict finger_ring_gap centroid "pass *"
    case_verdict finger_ring_gap dummies "pass *"
}

test layout_check_ring_without_licon_columns_fails {
    case_verdict finger_bare_columns ring \
        "FAIL *not strapped*left side has no licon*right side has no licon*"
    case_verdict finger_bare_columns centroid "pass *"
}

test layout_check_empty_file_fails {
    case_verdict empty layout "FAIL *empty*"
}
test layout_check_garbled_file_fails {
    case_verdict garbled layout "FAIL *not a rectangle*"
}
test layout_check_missing_file_fails {
    case_verdict no_such_layout layout "FAIL *missing*"
}

# One failing property fails the run, and the tiles after it are still checked.
test layout_check_one_failure_fails_the_run {
    lassign [layout_check [list [case_path finger_ring_gap] \
        [file join $root build mag alf_finger_n.mag]]] code output
    set found [verdicts $output]
    expect_verdict $found finger_ring_gap ring "FAIL *"
    expect_verdict $found alf_finger_n ring "pass *"
    expect_equal "exit code" $code 1
}

test layout_check_without_layouts_fails {
    lassign [layout_check {}] code output
    expect_equal "exit code" $code 1
    if {![string match "*layout_check: FAIL ALF_LAYOUTS names no layout*" $output]} {
        error "the check did not name the missing list: $output"
    }
}

# ------------------------------------------------------------------------------
# Arithmetic without Magic
# ------------------------------------------------------------------------------

test layout_worst_device_in_both_orders {
    set errors {{GA/DA 2.0} {GB/DB 1.0}}
    expect_equal "worst of A then B" [layout::worst_device $errors] {GA/DA 2.0}
    expect_equal "worst of B then A" [layout::worst_device [lreverse $errors]] {GA/DA 2.0}
    set tied {{GB/DB 1.5} {GA/DA 1.5}}
    expect_equal "tie of B then A" [layout::worst_device $tied] {GA/DA 1.5}
    expect_equal "tie of A then B" [layout::worst_device [lreverse $tied]] {GA/DA 1.5}
}

# hand_pair.mag and hand_pair.ext, in internal units of 5 nm. The device
# diffusion spans x 0 to 124 and y 0 to 40, so the tile centroid is 62 20. The
# tap ring spans x -20 to 154 and is left out of it.
#   GA/DA  gate 30 0, l 6, w 40, centre 33 20, area 240
#          gate 75 0, l 6, w 10, centre 78  5, area  60
#          centroid (240 x 33 + 60 x 78) / 300 = 42, (240 x 20 + 60 x 5) / 300 = 17
#          error max(|42 - 62|, |17 - 20|) = 20 units = 100 nm
#   GB/DB  gates 50 0 and 95 0, l 6, w 40, centres 53 20 and 98 20
#          centroid 75.5 20, error 13.5 units = 67.5 nm
# A factor of 2 on the half lengths puts GA/DA at 45 34, a swap of l and w
# puts it at 56 3, and an unweighted mean puts it at 55.5 12.5.
test layout_centroid_by_hand {
    set mag [file join $tests_dir cases hand_pair.mag]
    set ext [file join $tests_dir cases hand_pair.ext]
    set rects [mag_rects $mag]
    set fingers [layout::annotate $rects [layout::ext_fingers $ext]]
    expect_equal "fingers" [llength $fingers] 6
    expect_equal "tile centroid" [layout::tile_centre $rects] {62.0 20.0}
    set centroids [layout::device_centroids $fingers]
    expect_equal "devices" [lsort [dict keys $centroids]] {GA/DA GB/DB}
    expect_equal "GA/DA centroid" [dict get $centroids GA/DA] {42.0 17.0}
    expect_equal "GB/DB centroid" [dict get $centroids GB/DB] {75.5 20.0}
    set worst [layout::worst_device [layout::centroid_errors $centroids {62.0 20.0}]]
    expect_equal "worst device" $worst {GA/DA 20.0}
    set found [dict create]
    foreach finding [layout::findings $mag $ext] {
        dict set found [lindex $finding 0] [lrange $finding 1 end]
    }
    expect_equal "centroid verdict" [expr {[dict get $found centroid] eq
        {FAIL {GA/DA lies 100 nm from the tile centroid, over the 5 nm limit}}}] 1
    expect_equal "dummies status" [lindex [dict get $found dummies] 0] pass

    # The hand ring is closed and has no cuts. Its sides of 0.40 um need none,
    # while its top and bottom of 0.87 um do.
    lassign [dict get $found ring] status message
    expect_equal "ring status" $status FAIL
    if {![string match "*the bottom side has no licon over 0.870 um from x -0.100 um*" $message]
            || [string match "*left side*" $message]} {
        error "the hand ring gives '$message'"
    }
}

test layout_dummy_definition {
    set finger {kind transistor body B}
    expect_equal "gate on body" [layout::is_dummy [dict merge $finger {gate B terminals {D S}}]] 1
    expect_equal "gate on both sides" [layout::is_dummy [dict merge $finger {gate S terminals {S S}}]] 1
    expect_equal "gate on one side" [layout::is_dummy [dict merge $finger {gate D terminals {D S}}]] 0
    expect_equal "active" [layout::is_dummy [dict merge $finger {gate G terminals {D S}}]] 0
    set segment {kind resistor body B gate a_0_432#}
    expect_equal "heads on the body" [layout::is_dummy [dict merge $segment {terminals {B B}}]] 1
    expect_equal "heads on one net" [layout::is_dummy [dict merge $segment {terminals {X X}}]] 1
    expect_equal "head on the body" [layout::is_dummy [dict merge $segment {terminals {B PLUS}}]] 0
    expect_equal "series segment" [layout::is_dummy [dict merge $segment {terminals {MINUS a_1#}}]] 0
}

# Magic gives a fixed-width resistor no w. Its width is the length of a head,
# or half the merged length when both heads lie on one net.
test layout_resistor_lines {
    set series {device rsubckt sky130_fd_pr__res_high_po_0p69 180 432 181 433 l=1000 "B" "a_180_432#" 0 0 "a_1#" 138 59616,1140 "PLUS" 138 59616,1140}
    set dummy  {device rsubckt sky130_fd_pr__res_high_po_0p69 0 432 1 433 l=1000 "B" "a_0_432#" 0 0 "B" 276 59616,1140 "B" 0 0}
    set words [regexp -all -inline {"[^"]*"|\S+} $series]
    set segment [layout::finger_of $words]
    expect_equal "kind" [dict get $segment kind] resistor
    expect_equal "series width" [dict get $segment w] 138
    expect_equal "series length" [dict get $segment l] 1000
    expect_equal "series heads" [dict get $segment terminals] {PLUS a_1#}
    set segment [layout::finger_of [regexp -all -inline {"[^"]*"|\S+} $dummy]]
    expect_equal "dummy width" [dict get $segment w] 138
    expect_equal "dummy tied" [layout::is_dummy $segment] 1
    regsub { l=1000} $series {} lengthless
    expect_error {layout::finger_of [regexp -all -inline {"[^"]*"|\S+} $lengthless]} \
        "the device gives no l and w"
    regsub {rsubckt} $series {csubckt} capacitor
    expect_error {layout::finger_of [regexp -all -inline {"[^"]*"|\S+} $capacitor]} \
        "device class csubckt is neither a transistor nor a resistor"
}

test layout_unparsed_device_line_fails {
    set dir [scratch_dir layout_ext]
    set ext [file join $dir bad.ext]
    set channel [open $ext w]
    puts $channel "tech sky130A"
    puts $channel {device msubckt sky130_fd_pr__nfet_01v8_lvt 10 0 11 1 l=6 w=forty "B" "G" 12 0 "S" 40 0 "D" 40 0}
    close $channel
    expect_error {layout::ext_fingers $ext} "bad.ext line 2 is not a finger: *"
    set findings [layout::findings [file join $tests_dir cases hand_pair.mag] $ext]
    expect_equal "centroid status" [lindex $findings 0 1] FAIL
    expect_equal "dummies status" [lindex $findings 1 1] FAIL
}

test layout_missing_extraction_fails {
    set dir [scratch_dir layout_ext_missing]
    set findings [layout::findings [file join $tests_dir cases hand_pair.mag] [file join $dir none.ext]]
    foreach finding [lrange $findings 0 1] {
        lassign $finding property status message
        expect_equal "$property status" $status FAIL
        if {![string match "extraction: Magic wrote no extraction*" $message]} {
            error "$property does not name the missing extraction: $message"
        }
    }
}

test layout_reach_through_gap {
    set square {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 10}}
    set open   {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 5} {8 6 10 10}}
    expect_equal "closed square" [loop_reach $square {{4 4 6 6}}] ""
    if {[loop_reach $open {{4 4 6 6}}] eq ""} {
        error "a square with a gap on its right side was taken as closed"
    }
}
