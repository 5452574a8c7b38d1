# ==============================================================================
# make_layout_cases.tcl : Magic script that writes the layout check cases
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_layout_cases.tcl

source [file join [pwd] layout tiles.tcl]
source [file join [pwd] checks loop.tcl]
source [file join [pwd] tests cases ring_deletions.tcl]
set cases   [file join [pwd] tests cases]
set scratch [file join [pwd] build tests layout_cases]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Drawing and reading back
# ------------------------------------------------------------------------------

# The pair and follower cases keep the sizes they were first drawn with, so
# that each defect moves a centroid by the step the cases' README gives.
array set tile {
    alf_pair_abba_n  {W 1.0 L 0.5 U 2}
    alf_follower_nvt {W 1.0 L 0.5 U 2}
}

proc draw_case {name cell} {
    global tile
    load $name -silent
    units internal
    snap internal
    tiles::draw $cell [dict merge $tile($cell) {kit sky130A}]
}

# Magic gives no list of its tiles to Tcl, so each tile is drawn once more in
# a probe cell, saved to the scratch folder and read back from the file. The
# case cells are saved only once, as a second save after an edit makes Magic
# complain about the timestamp.
proc drawn {cell layer} {
    global scratch probe
    if {![info exists probe($cell)]} {
        set current [cellname list self]
        draw_case ${cell}_probe $cell
        set path [file join $scratch ${cell}_probe.mag]
        select top cell
        save $path
        set probe($cell) [mag_rects $path]
        load $current
    }
    if {![dict exists $probe($cell) $layer]} {
        error "$cell draws no $layer"
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 [dict get $probe($cell) $layer]]]
}

proc write_case {name} {
    global cases
    select top cell
    save [file join $cases $name.mag]
}

# ------------------------------------------------------------------------------
# Edits
# ------------------------------------------------------------------------------

# Moves a gate along the row by dx internal units and fills its old place with
# diffusion. The poly outside the diffusion stays, and it still meets the
# moved gate while dx is shorter than the gate length.
proc move_gate {gate device diffusion dx} {
    lassign $gate x0 y0 x1 y1
    box values $x0 $y0 $x1 $y1
    erase $device
    paint $diffusion
    box values [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1
    paint $device
}

proc drop_gate {gate device diffusion} {
    box values {*}$gate
    erase $device
    paint $diffusion
}

# gate indices of one device of the ABBA pair, counted from the left dummy
proc pair_gates {device} {
    global tile
    set index 1
    set gates {}
    foreach unit [row::abba [dict get $tile(alf_pair_abba_n) U]] {
        if {$unit eq $device} {
            lappend gates $index [expr {$index + 1}]
        }
        incr index 2
    }
    return $gates
}

# Moves the first gate of a pair device so far that the device centroid
# leaves the tile centroid by error internal units. All its gates are alike,
# so the move is error times their count.
proc shift_device {device error} {
    set gates [pair_gates $device]
    set gate  [lindex [drawn alf_pair_abba_n nmoslvt] [lindex $gates 0]]
    move_gate $gate nfetlvt ndiff [expr {$error * [llength $gates]}]
}

# ------------------------------------------------------------------------------
# Pair centroid cases
# ------------------------------------------------------------------------------

draw_case pair_limit alf_pair_abba_n
shift_device A 1
write_case pair_limit

draw_case pair_over alf_pair_abba_n
shift_device A 2
write_case pair_over

draw_case pair_order_ab alf_pair_abba_n
shift_device A 2
shift_device B 1
write_case pair_order_ab

draw_case pair_order_ba alf_pair_abba_n
shift_device A 1
shift_device B 2
write_case pair_order_ba

# ------------------------------------------------------------------------------
# Follower centroid case
# ------------------------------------------------------------------------------

# Follower F1 has four fingers, the first and last of the row's active ones.
# Moving its first finger by 8 grid steps moves its centroid by 2 steps.
draw_case follower_over alf_follower_nvt
move_gate [lindex [drawn alf_follower_nvt nnmos] 1] nnfet mvndiff 8
write_case follower_over

# ------------------------------------------------------------------------------
# Resistor dummy case
# ------------------------------------------------------------------------------

# The left dummy segment starts at x 0, and li runs from its lower head to the
# ring on the left. A cut through that strap leaves the head floating.
draw_case res_untied_dummy alf_res_hpo
set head [lindex [lsort -integer -index 1 [lmap rect [drawn alf_res_hpo xpolycontact] {
    if {[lindex $rect 0] != 0} continue
    set rect
}]] 0]
box values -60 [lindex $head 1] -20 [lindex $head 3]
erase li
write_case res_untied_dummy

# ------------------------------------------------------------------------------
# Finger row dummy and ring cases
# ------------------------------------------------------------------------------

draw_case finger_no_right_dummy alf_finger_n
drop_gate [lindex [drawn alf_finger_n nmoslvt] end] nfetlvt ndiff
write_case finger_no_right_dummy

draw_case finger_no_left_dummy alf_finger_n
drop_gate [lindex [drawn alf_finger_n nmoslvt] 0] nfetlvt ndiff
write_case finger_no_left_dummy

# the tie-off contacts are the poly contacts below the diffusion
draw_case finger_untied_dummy alf_finger_n
set ties [lmap rect [drawn alf_finger_n polycont] {
    if {[lindex $rect 3] > 0} continue
    set rect
}]
box values {*}[lindex $ties 0]
erase pc
write_case finger_untied_dummy

# gap of one grid step across the bottom strip of the tap, li and met1 kept
draw_case finger_ring_gap alf_finger_n
set tap [drawn alf_finger_n psubdiff]
set x0 [tcl::mathfunc::min {*}[lmap rect $tap {lindex $rect 0}]]
set x1 [tcl::mathfunc::max {*}[lmap rect $tap {lindex $rect 2}]]
set y0 [tcl::mathfunc::min {*}[lmap rect $tap {lindex $rect 1}]]
set middle [expr {($x0 + $x1) / 2}]
set strip [draw::internal $ring::tap_width]
box values $middle [expr {$y0 - 1}] [expr {$middle + 1}] [expr {$y0 + $strip + 1}]
erase psd,psc
write_case finger_ring_gap

without_ring_command $ring_columns {draw_case finger_bare_columns alf_finger_n}
write_case finger_bare_columns

quit -noprompt
