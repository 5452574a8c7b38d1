# ==============================================================================
# test_tiles.tcl : tile generator refusals and extracted sizes
# ==============================================================================

set finger {W 1.0 L 0.35 NF 4 kit sky130A}
set ring   {W 2.0 H 2.0 kit sky130A}
set pair   {W 1.0 L 0.5 U 2 kit sky130A}
set mirror {W 1.0 L 0.5 LEGS {11 1 2 4 11} kit sky130A}
set xpair  {W 0.5 L 0.35 U 2 kit sky130A}
set native {W 1.0 L 0.5 U 2 kit sky130A}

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
test pair_odd_units {
    expect_error {tiles::check alf_pair_abba_n [dict replace $pair U 3]} \
        "alf_pair_abba_n: parameter U = 3 is odd*"
}
test pair_units_below_limit {
    expect_error {tiles::check alf_pair_abba_p [dict replace $pair U 0]} \
        "alf_pair_abba_p: parameter U = 0 is below 2"
}
test pair_length_below_limit {
    expect_error {tiles::check alf_pair_abba_p [dict replace $pair L 0.345]} \
        "alf_pair_abba_p: parameter L = 0.345 um is below 0.35 um"
}
test pair_width_at_limit {
    tiles::check alf_pair_abba_n [dict replace $pair W 0.42]
}
test mirror_single_leg {
    expect_error {tiles::check alf_mirror_n [dict replace $mirror LEGS 4]} \
        "alf_mirror_n: parameter LEGS = {4} holds fewer than 2 weights"
}
test mirror_zero_weight {
    expect_error {tiles::check alf_mirror_n [dict replace $mirror LEGS {11 0 2}]} \
        "alf_mirror_n: parameter LEGS = {11 0 2} holds 0, which is not a whole weight*"
}
test mirror_diode_flag_of_two {
    expect_error {tiles::check alf_mirror_n [dict replace $mirror DIODE 2]} \
        "alf_mirror_n: parameter DIODE = 2 is neither 0 nor 1"
}
test mirror_open_reference_leg_pins {
    expect_equal "pins" [tiles::pins alf_mirror_n [dict replace $mirror DIODE 0]] \
        {G D0 D1 D2 D3 D4 S B}
    expect_equal "pins" [tiles::pins alf_mirror_n $mirror] {G D1 D2 D3 D4 S B}
}
test mirror_garbled_weight {
    expect_error {tiles::check alf_mirror_p [dict replace $mirror LEGS {2 1.5}]} \
        "alf_mirror_p: parameter LEGS = {2 1.5} holds 1.5, which is not a whole weight*"
}
test mirror_missing_legs {
    expect_error {tiles::check alf_mirror_p [dict remove $mirror LEGS]} \
        "alf_mirror_p: parameter LEGS is missing"
}
test mirror_width_below_limit {
    expect_error {tiles::check alf_mirror_n [dict replace $mirror W 0.415]} \
        "alf_mirror_n: parameter W = 0.415 um is below 0.42 um"
}
test xpair_odd_units {
    expect_error {tiles::check alf_xpair_n [dict replace $xpair U 1]} \
        "alf_xpair_n: parameter U = 1 is below 2"
    expect_error {tiles::check alf_xpair_p [dict replace $xpair U 5]} \
        "alf_xpair_p: parameter U = 5 is odd*"
}
test xpair_length_below_limit {
    expect_error {tiles::check alf_xpair_n [dict replace $xpair L 0.345]} \
        "alf_xpair_n: parameter L = 0.345 um is below 0.35 um"
}
test follower_length_at_limits {
    tiles::check alf_follower_nvt [dict replace $native L 0.5]
    tiles::check alf_follower_nvt [dict replace $native L 0.9]
}
test follower_length_below_model {
    expect_error {tiles::check alf_follower_nvt [dict replace $native L 0.495]} \
        "alf_follower_nvt: parameter L = 0.495 um is below 0.5 um"
}
test follower_length_above_model {
    expect_error {tiles::check alf_follower_nvt [dict replace $native L 0.905]} \
        "alf_follower_nvt: parameter L = 0.905 um is above 0.9 um"
}
test follower_lvt_length_refused {
    expect_error {tiles::check alf_follower_nvt [dict replace $native L 0.35]} \
        "alf_follower_nvt: parameter L = 0.35 um is below 0.5 um"
}
test follower_width_below_limit {
    expect_error {tiles::check alf_follower_nvt [dict replace $native W 0.415]} \
        "alf_follower_nvt: parameter W = 0.415 um is below 0.42 um"
}
test follower_odd_units {
    expect_error {tiles::check alf_follower_nvt [dict replace $native U 3]} \
        "alf_follower_nvt: parameter U = 3 is odd*"
}
test follower_garbled_length {
    expect_error {tiles::check alf_follower_nvt [dict replace $native L 0.5u]} \
        "alf_follower_nvt: parameter L = '0.5u' is not a number"
}
test row_finger_gates_refuse_short_length {
    expect_error {row::draw nvt 1000 350 {F1 F1} {F1 {gate G1 side finger drain S1}} D} \
        "gates on side finger need L of at least 490 nm, not 350 nm"
}
test row_bottom_gate_needs_lowest_bus {
    expect_error {row::draw n 1000 350 {A B B A} {
            A {gate GA side top    drain DA}
            B {gate DB side bottom drain DB}
        }} "gate DB rises from below and must own the lowest drain bus"
}
test unknown_tile {
    expect_error {tiles::check alf_nothing $finger} "alf_nothing is not a tile of this library"
}

# ------------------------------------------------------------------------------
# Unit orders
# ------------------------------------------------------------------------------

# Unit positions weighted by count, about the centre of the row.
proc centroid_offsets {units} {
    set last [expr {[llength $units] - 1}]
    set sums [dict create]
    set counts [dict create]
    set index 0
    foreach unit $units {
        dict incr sums $unit [expr {2 * $index - $last}]
        dict incr counts $unit
        incr index
    }
    set offsets {}
    foreach unit [lsort [dict keys $sums]] {
        lappend offsets $unit [expr {double([dict get $sums $unit]) / [dict get $counts $unit]}]
    }
    return $offsets
}

test abba_order_of_two_units {
    expect_equal "order" [expr {[row::abba 2] eq {A B B A}}] 1
}
test abba_order_of_six_units {
    set units [row::abba 6]
    expect_equal "order" [expr {$units eq {A B B A A B B A A B B A}}] 1
    expect_equal "offsets" [expr {[centroid_offsets $units] eq {A 0.0 B 0.0}}] 1
}
test interleave_trim_legs_centred {
    set units [row::interleave {R T1 T2 T4 O} {11 1 2 4 11}]
    expect_equal "units" [llength $units] 58
    foreach {leg offset} [centroid_offsets $units] {
        expect_equal "offset of $leg" $offset 0.0
    }
    set counts [dict create]
    foreach unit $units {
        dict incr counts $unit
    }
    expect_equal "counts" [expr {[dict get $counts R] == 22 && [dict get $counts T1] == 2 \
        && [dict get $counts T2] == 4 && [dict get $counts T4] == 8 && [dict get $counts O] == 22}] 1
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

# Counts extracted fingers by gate net and the diffusion net other than the
# common one, and checks every finger's model, width and length.
proc extracted_fingers {cell params model width length {common S}} {
    set netlist [extract_tile $cell $params [scratch_dir extract_$cell]]
    set counts [dict create]
    foreach device [spice_devices $netlist] {
        lassign $device terminals name w l
        expect_equal "model" [expr {$name eq $model}] 1
        expect_equal "length" $l $length
        expect_equal "finger width" $w $width
        lassign $terminals first gate second
        set other [expr {$first eq $common ? $second : $first}]
        dict incr counts $gate/$other
    }
    return $counts
}

proc expect_fingers {counts expected} {
    foreach key [lsort [dict keys [dict merge $counts $expected]]] {
        set got  [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]
        set want [expr {[dict exists $expected $key] ? [dict get $expected $key] : 0}]
        expect_equal "fingers $key" $got $want
    }
}

# By hand, NF fingers of W give NF x W of gate width, each at length L, and
# the two dummies have their gates on B with S on both sides.
test finger_n_extracts_four_by_one {
    expect_fingers [extracted_fingers alf_finger_n {W 1.0 L 0.35 NF 4} \
        sky130_fd_pr__nfet_01v8_lvt 1 0.35] {G/D 4 B/S 2}
}
test finger_p_extracts_two_by_two {
    expect_fingers [extracted_fingers alf_finger_p {W 2.0 L 0.5 NF 2} \
        sky130_fd_pr__pfet_01v8_lvt 2 0.5] {G/D 2 B/S 2}
}
test finger_n_extracts_six_narrow {
    expect_fingers [extracted_fingers alf_finger_n {W 0.42 L 0.35 NF 6} \
        sky130_fd_pr__nfet_01v8_lvt 0.42 0.35] {G/D 6 B/S 2}
}

# U units of two fingers for each device.
test pair_n_extracts_two_units_each {
    expect_fingers [extracted_fingers alf_pair_abba_n {W 1.0 L 0.5 U 2} \
        sky130_fd_pr__nfet_01v8_lvt 1 0.5] {GA/DA 4 GB/DB 4 B/S 2}
}
test pair_p_extracts_six_units_each {
    expect_fingers [extracted_fingers alf_pair_abba_p {W 0.84 L 0.35 U 6} \
        sky130_fd_pr__pfet_01v8_lvt 0.84 0.35] {GA/DA 12 GB/DB 12 B/S 2}
}

# Four fingers for each unit of weight, the reference leg on G. The build
# merges these parameters over the sizing table's, so DIODE is given.
test mirror_n_extracts_trim_legs {
    expect_fingers [extracted_fingers alf_mirror_n {W 0.5 L 0.35 LEGS {3 1 2 4 3} DIODE 1} \
        sky130_fd_pr__nfet_01v8_lvt 0.5 0.35] {G/G 12 G/D1 4 G/D2 8 G/D3 16 G/D4 12 B/S 2}
}
# With DIODE 0 the reference leg drains to its own pin D0.
test mirror_n_extracts_an_open_reference_leg {
    expect_fingers [extracted_fingers alf_mirror_n {W 0.5 L 0.35 LEGS {3 1 2 4 3} DIODE 0} \
        sky130_fd_pr__nfet_01v8_lvt 0.5 0.35] {G/D0 12 G/D1 4 G/D2 8 G/D3 16 G/D4 12 B/S 2}
}
test mirror_p_extracts_two_legs {
    expect_fingers [extracted_fingers alf_mirror_p {W 2.0 L 0.5 LEGS {1 2}} \
        sky130_fd_pr__pfet_01v8_lvt 2 0.5] {G/G 4 G/D1 8 B/S 2}
}

# Each keeper's gate is the other's drain, U units of two fingers each.
test xpair_n_extracts_cross_coupled {
    expect_fingers [extracted_fingers alf_xpair_n {W 0.5 L 0.35 U 2} \
        sky130_fd_pr__nfet_01v8_lvt 0.5 0.35] {DB/DA 4 DA/DB 4 B/S 2}
}
test xpair_p_extracts_cross_coupled {
    expect_fingers [extracted_fingers alf_xpair_p {W 1.0 L 0.5 U 4} \
        sky130_fd_pr__pfet_01v8_lvt 1 0.5] {DB/DA 8 DA/DB 8 B/S 2}
}

# Three followers on the shared drain D, U units of two fingers each.
test follower_extracts_three_followers {
    expect_fingers [extracted_fingers alf_follower_nvt {W 1.0 L 0.5 U 2} \
        sky130_fd_pr__nfet_03v3_nvt 1 0.5 D] {G1/S1 4 G2/S2 4 G3/S3 4 B/D 2}
}
test follower_extracts_longest_length {
    expect_fingers [extracted_fingers alf_follower_nvt {W 0.42 L 0.9 U 4} \
        sky130_fd_pr__nfet_03v3_nvt 0.42 0.9 D] {G1/S1 8 G2/S2 8 G3/S3 8 B/D 2}
}

# A length of an odd count of grid steps puts the finger centre between two
# grid points, and the gate contacts must still land on the grid.
test follower_extracts_odd_step_length {
    expect_fingers [extracted_fingers alf_follower_nvt {W 0.42 L 0.505 U 2} \
        sky130_fd_pr__nfet_03v3_nvt 0.42 0.505 D] {G1/S1 4 G2/S2 4 G3/S3 4 B/D 2}
}
