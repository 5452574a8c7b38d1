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
        "*alf_ring_ptap nets: pass one net, B*alf_ring_ptap closed: pass*"
}
test ring_ntap_is_one_closed_net {
    expect_ring [file join $root build mag alf_ring_ntap.mag] 0 \
        "*alf_ring_ntap nets: pass one net, B*alf_ring_ntap closed: pass*"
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
source [file join $root checks loop.tcl]
test loop_closed_square {
    expect_equal "escape" [loop_escape {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 10}}] ""
}
test loop_open_square {
    if {[loop_escape {{0 0 10 2} {0 8 10 10} {0 0 2 10} {8 0 10 5} {8 6 10 10}}] eq ""} {
        error "a square with a gap on its right side was taken as closed"
    }
}
