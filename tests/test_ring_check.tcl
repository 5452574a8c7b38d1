# ==============================================================================
# test_ring_check.tcl : body net and closed loop of the tap rings
# ==============================================================================

proc ring_check {layout} {
    return [run_magic [file join $::root checks ring_check.tcl] [list ALF_LAYOUT $layout]]
}

proc expect_ring {layout code pattern} {
    lassign [ring_check $layout] got output
    expect_equal "ring check exit code of [file tail $layout]" [expr {$got != 0}] $code
    if {![string match $pattern $output]} {
        error "ring check output does not match '$pattern': $output"
    }
}

# ------------------------------------------------------------------------------
# Built rings
# ------------------------------------------------------------------------------

test ring_ptap_is_one_closed_net {
    expect_ring [file join $root build mag alf_ring_ptap.mag] 0 \
        "*alf_ring_ptap nets: pass one net, B*alf_ring_ptap closed: pass*alf_ring_ptap contacts: pass*"
}
test ring_ntap_is_one_closed_net {
    expect_ring [file join $root build mag alf_ring_ntap.mag] 0 \
        "*alf_ring_ntap nets: pass one net, B*alf_ring_ntap closed: pass*alf_ring_ntap contacts: pass*"
}

# ------------------------------------------------------------------------------
# Broken rings and files
# ------------------------------------------------------------------------------

test ring_gap_of_one_step_fails {
    expect_ring [file join $tests_dir cases ring_gap_ptap.mag] 1 \
        "*ring_gap_ptap closed: FAIL tap is open*"
}
test ring_split_by_two_gaps_fails {
    expect_ring [file join $tests_dir cases ring_split_ntap.mag] 1 \
        "*ring_split_ntap closed: FAIL tap is open*"
}
test ring_met1_gap_fails {
    expect_ring [file join $tests_dir cases ring_gap_met1_ptap.mag] 1 \
        "*ring_gap_met1_ptap closed: FAIL met1 is open*"
}
test ring_without_licon_columns_fails {
    expect_ring [file join $tests_dir cases ring_bare_columns_ptap.mag] 1 \
        "*closed: pass*contacts: FAIL the left side has no licon*; the right side has no licon*"
}
test ring_without_mcon_rows_fails {
    expect_ring [file join $tests_dir cases ring_bare_mcon_rows_ptap.mag] 1 \
        "*closed: pass*contacts: FAIL the bottom side has no mcon*; the top side has no mcon*"
}
test ring_missing_licon_mid_side_fails {
    expect_ring [file join $tests_dir cases ring_missing_licon_ntap.mag] 1 \
        "*contacts: FAIL the bottom side has no licon over 0.510 um*"
}
test ring_missing_mcon_mid_side_fails {
    expect_ring [file join $tests_dir cases ring_missing_mcon_ptap.mag] 1 \
        "*contacts: FAIL the right side has no mcon over 0.550 um*"
}
test ring_least_inner_box_passes {
    expect_ring [file join $tests_dir cases ring_least_ptap.mag] 0 \
        "*ring_least_ptap closed: pass*ring_least_ptap contacts: pass*"
}
test ring_with_devices_fails_nets {
    expect_ring [file join $root build mag alf_finger_n.mag] 1 \
        "*alf_finger_n nets: FAIL expected one net B*"
}
test ring_missing_file_fails {
    expect_ring [file join $tests_dir cases no_such_ring.mag] 1 "*FAIL*missing or empty*"
}
test ring_empty_file_fails {
    expect_ring [file join $tests_dir cases empty.mag] 1 "*FAIL*missing or empty*"
}
test ring_garbled_file_fails {
    expect_ring [file join $tests_dir cases garbled.mag] 1 "*garbled*FAIL*"
}

# The loop test alone, on boxes whose answer is known by hand.
source [file join $root checks ring_sides.tcl]
test loop_closed_square {
    expect_equal "escape" [loop_escape {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 10}}] ""
}
test loop_open_square {
    if {[loop_escape {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 5} {8 6 10 10}}] eq ""} {
        error "a square with a gap on its right side was taken as closed"
    }
}
test loop_hole_of_a_square {
    expect_equal "hole" [loop_hole {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 10}}] {2 2 8 8}
}
test loop_hole_of_an_open_square {
    expect_equal "hole" [loop_hole {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 5} {8 6 10 10}}] ""
}

# ------------------------------------------------------------------------------
# Cuts along the sides, on rings written here
# ------------------------------------------------------------------------------

# A ring in internal units of 5 nm, its tap 58 wide around an inner box of
# 400, with licon and mcon rows of 34 and 36 on the top and bottom and
# columns on the sides between them. The cuts are 34 wide. Each entry of
# gaps widens the space after one cut of a side: {side layer index extra}.
proc hand_ring {gaps} {
    set rects [dict create psubdiff {{-58 -58 458 0} {-58 400 458 458} {-58 0 0 400} {400 0 458 400}}]
    foreach {layer pitch} {psubdiffcont 68 viali 72} {
        set cuts {}
        foreach side {bottom top left right} {
            set extra 0
            set index 0
            switch -- $side {
                bottom - top {
                    set base [expr {$side eq "bottom" ? -46 : 412}]
                    for {set x -34} {$x + 34 <= 434} {incr x $pitch} {
                        lappend cuts [list [expr {$x + $extra}] $base [expr {$x + $extra + 34}] [expr {$base + 34}]]
                        set extra [expr {$extra + [side_gap $gaps $side $layer $index]}]
                        incr index
                    }
                }
                left - right {
                    set base [expr {$side eq "left" ? -46 : 412}]
                    for {set y 22} {$y + 34 <= 378} {incr y $pitch} {
                        lappend cuts [list $base [expr {$y + $extra}] [expr {$base + 34}] [expr {$y + $extra + 34}]]
                        set extra [expr {$extra + [side_gap $gaps $side $layer $index]}]
                        incr index
                    }
                }
            }
        }
        dict set rects $layer $cuts
    }
    return $rects
}

proc side_gap {gaps side layer index} {
    set name [dict get {psubdiffcont licon viali mcon} $layer]
    foreach gap $gaps {
        lassign $gap gap_side gap_layer gap_index extra
        if {$gap_side eq $side && $gap_layer eq $name && $gap_index == $index} {
            return $extra
        }
    }
    return 0
}

proc sides_verdict {gaps} {
    return [sides::check [hand_ring $gaps] {psubdiff psubdiffcont}]
}

# A space of 34 is 68 short of the 102 that holds another licon, and one of
# 38 is 72 short of the 110 that holds another mcon.
test sides_hand_ring_passes {
    expect_equal "verdict" [lindex [sides_verdict {}] 0] pass
}
test sides_licon_stretch_just_inside_passes {
    expect_equal "verdict" [lindex [sides_verdict {{left licon 2 67}}] 0] pass
}
test sides_licon_stretch_just_past_fails {
    lassign [sides_verdict {{left licon 2 68}}] status message
    expect_equal "verdict" $status FAIL
    expect_equal "message" $message \
        "the left side has no licon over 0.510 um from y 0.960 um, room for a cut from 0.510 um"
}
test sides_mcon_stretch_just_inside_passes {
    expect_equal "verdict" [lindex [sides_verdict {{bottom mcon 3 71}}] 0] pass
}
test sides_mcon_stretch_just_past_fails {
    lassign [sides_verdict {{bottom mcon 3 72}}] status message
    expect_equal "verdict" $status FAIL
    if {![string match "the bottom side has no mcon over 0.550 um*" $message]} {
        error "message names no bottom mcon stretch of 0.550 um: $message"
    }
}

# The longer of two stretches is named, whichever side of the other it lies.
test sides_longest_stretch_in_both_orders {
    expect_equal "first longer" [sides::longest_bare {{10 20} {50 60} {70 80}} 0 100] {30 20}
    expect_equal "last longer"  [sides::longest_bare {{10 20} {40 50} {80 90}} 0 100] {30 50}
    expect_equal "ends"         [sides::longest_bare {{45 55}} 0 100] {45 0}
    expect_equal "none"         [sides::longest_bare {} 0 100] {100 0}
}
test sides_both_failures_named {
    lassign [sides_verdict {{right licon 1 80} {top mcon 2 80}}] status message
    expect_equal "verdict" $status FAIL
    if {![string match "the right side has no licon*; the top side has no mcon*" $message]} {
        error "message does not name both sides: $message"
    }
}
test sides_without_tap_fails {
    expect_equal "verdict" [sides::check [dict create viali {{0 0 34 34}}] {psubdiff psubdiffcont}] \
        {FAIL {no tap is drawn}}
}
test sides_of_an_open_tap_fail {
    set rects [dict create psubdiff {{-58 -58 458 0} {-58 400 458 458} {-58 0 0 400} {400 0 458 200}}]
    expect_equal "verdict" [lindex [sides::check $rects {psubdiff}] 0] FAIL
}
test sides_without_cuts_fail {
    set rects [dict create psubdiff {{-58 -58 458 0} {-58 400 458 458} {-58 0 0 400} {400 0 458 400}}]
    lassign [sides::check $rects {psubdiff}] status message
    expect_equal "verdict" $status FAIL
    if {![string match "the bottom side has no licon over 2.580 um*" $message]} {
        error "message names no bare bottom side: $message"
    }
}
