# ==============================================================================
# test_tiles.tcl : tile generator refusals and extracted sizes
# ==============================================================================

set finger {W 1.0 L 0.35 NF 4 kit sky130A}
set ring   {W 2.0 H 2.0 kit sky130A}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test finger_length_at_limit {
    tiles::check alf_finger_n [dict replace $finger L 0.35]
}
test finger_length_below_limit {
    expect_error {tiles::check alf_finger_n [dict replace $finger L 0.345]} \
        "alf_finger_n: parameter L = 0.345 um is below 0.35 um"
}
test finger_width_at_limit {
    tiles::check alf_finger_p [dict replace $finger W 0.42]
}
test finger_width_below_limit {
    expect_error {tiles::check alf_finger_p [dict replace $finger W 0.415]} \
        "alf_finger_p: parameter W = 0.415 um is below 0.42 um"
}
test finger_missing_parameters {
    foreach name {W L NF kit} {
        expect_error {tiles::check alf_finger_n [dict remove $finger $name]} \
            "alf_finger_n: parameter $name is missing"
    }
}
test finger_garbled_width {
    expect_error {tiles::check alf_finger_n [dict replace $finger W 1.0um]} \
        "alf_finger_n: parameter W = '1.0um' is not a number"
}
test finger_off_grid_length {
    expect_error {tiles::check alf_finger_n [dict replace $finger L 0.352]} \
        "*parameter L = 0.352 um is off the 5 nm grid"
}
test finger_odd_count {
    expect_error {tiles::check alf_finger_n [dict replace $finger NF 3]} \
        "alf_finger_n: parameter NF = 3 is odd*"
}
test finger_unknown_kit {
    expect_error {tiles::check alf_finger_n [dict replace $finger kit nokit]} \
        "alf_finger_n: parameter kit = nokit is not installed under *"
}
test ring_unknown_kit {
    expect_error {tiles::check alf_ring_ntap [dict replace $ring kit nokit]} \
        "alf_ring_ntap: parameter kit = nokit is not installed under *"
}
test ring_inner_box_at_limit {
    tiles::check alf_ring_ptap [dict replace $ring W 0.27 H 0.27]
}
test ring_inner_box_below_limit {
    expect_error {tiles::check alf_ring_ptap [dict replace $ring W 0.265]} \
        "alf_ring_ptap: parameter W = 0.265 um is below 0.27 um"
}
test ring_missing_height {
    expect_error {tiles::check alf_ring_ptap [dict remove $ring H]} \
        "alf_ring_ptap: parameter H is missing"
}
test unknown_tile {
    expect_error {tiles::check alf_nothing $finger} "alf_nothing is not a tile of this library"
}

# The Magic build refuses as the checker does and writes no layout.
test build_refuses_short_length {
    set dir [scratch_dir build_refusal]
    lassign [build_tile alf_finger_n {L 0.30} $dir] code output
    expect_equal "exit code" [expr {$code != 0}] 1
    if {![string match "*parameter L = 0.30 um is below 0.35 um*" $output]} {
        error "the build did not name L: $output"
    }
    expect_equal "layout written" [file exists [file join $dir mag alf_finger_n.mag]] 0
}

# ------------------------------------------------------------------------------
# Extracted sizes against a hand count
# ------------------------------------------------------------------------------

# Active fingers have their gate on G, the two dummies on B. By hand, NF
# fingers of W give NF x W of gate width, each at length L.
proc check_extracted {cell params fingers width length model} {
    set dir [scratch_dir extract_$cell]
    lassign [build_tile $cell $params $dir] code output
    if {$code != 0} {
        error "build failed: $output"
    }
    lassign [run_magic [file join $::tests_dir extract.tcl] \
        [list ALF_LAYOUT [file join $dir mag $cell.mag] ALF_OUT $dir]] code output
    if {$code != 0} {
        error "extraction failed: $output"
    }
    set active 0
    set dummies 0
    set total 0.0
    foreach device [spice_devices [file join $dir $cell.spice]] {
        lassign $device terminals name w l
        expect_equal "model" [expr {$name eq $model}] 1
        expect_equal "length" $l $length
        expect_equal "finger width" $w $width
        switch -- [lindex $terminals 1] {
            G       { incr active; set total [expr {$total + $w}] }
            B       { incr dummies }
            default { error "a device has its gate on [lindex $terminals 1]" }
        }
    }
    expect_equal "active fingers" $active $fingers
    expect_equal "dummy fingers" $dummies 2
    expect_equal "total width" [format %.3f $total] [format %.3f [expr {$fingers * $width}]]
}

test finger_n_extracts_four_by_one {
    check_extracted alf_finger_n {W 1.0 L 0.35 NF 4} 4 1 0.35 sky130_fd_pr__nfet_01v8_lvt
}
test finger_p_extracts_two_by_two {
    check_extracted alf_finger_p {W 2.0 L 0.5 NF 2} 2 2 0.5 sky130_fd_pr__pfet_01v8_lvt
}
test finger_n_extracts_six_narrow {
    check_extracted alf_finger_n {W 0.42 L 0.35 NF 6} 6 0.42 0.35 sky130_fd_pr__nfet_01v8_lvt
}
