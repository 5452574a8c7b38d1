# ==============================================================================
# ring.tcl : closed substrate and n-well tap rings
# ==============================================================================

# The tap strip takes the butting-tap width, which leaves 0.06 um of tap on
# each side of a contact.
namespace eval ring {
    variable tap_width [rule::nm diff/tap.4]
}

# The inner box is the hole in the tap, so it keeps the diffusion spacing.
proc ring::size {cell params} {
    set width  [param::length $cell $params W [rule::um diff/tap.3]]
    set height [param::length $cell $params H [rule::um diff/tap.3]]
    return [dict create W $width H $height]
}

proc ring::pins {cell params} {
    return B
}

# ------------------------------------------------------------------------------
# Ring around an inner box
# ------------------------------------------------------------------------------

# Draws tap, li and met1 as four strips each with the inner edge of the tap on
# the inner box. Returns the outer box of the drawing, n-well included.
proc ring::draw {kind x0 y0 x1 y1} {
    variable tap_width
    switch -- $kind {
        ptap    { set tap psd;   set contact psc }
        ntap    { set tap nsd;   set contact nsc }
        mvptap  { set tap mvpsd; set contact mvpsc }
        default { error "ring kind $kind is neither ptap, ntap nor mvptap" }
    }
    set cut         [rule::nm licon.1]
    set cut_space   [rule::nm licon.2]
    set tap_end     [rule::nm licon.7]
    set mcon        [rule::nm ct.1]
    set mcon_space  [rule::nm ct.2]
    set m1_side     [rule::nm m1.4]
    set m1_end      [rule::nm m1.5]
    set inset       [expr {($tap_width - $mcon) / 2 - $m1_side}]
    set middle      [expr {($tap_width - $cut) / 2}]
    set outer_x0    [expr {$x0 - $tap_width}]
    set outer_y0    [expr {$y0 - $tap_width}]
    set outer_x1    [expr {$x1 + $tap_width}]
    set outer_y1    [expr {$y1 + $tap_width}]

    # tap and li
    foreach layer [list $tap li] {
        draw::rect $layer $outer_x0 $outer_y0 $outer_x1 $y0
        draw::rect $layer $outer_x0 $y1 $outer_x1 $outer_y1
        draw::rect $layer $outer_x0 $y0 $x0 $y1
        draw::rect $layer $x1 $y0 $outer_x1 $y1
    }

    # tap contacts, rows over the full width and columns between them
    foreach base [list $outer_y0 $y1] {
        draw::cut_row $contact [expr {$outer_x0 + $tap_end}] [expr {$outer_x1 - $tap_end}] \
            [expr {$base + $middle}] $cut $cut_space
    }
    set column_y0 [expr {$y0 - $middle + $cut_space}]
    set column_y1 [expr {$y1 + $middle - $cut_space}]
    if {[draw::fit [expr {$column_y1 - $column_y0}] $cut $cut_space] > 0} {
        foreach base [list $outer_x0 $x1] {
            draw::cut_column $contact $column_y0 $column_y1 [expr {$base + $middle}] $cut $cut_space
        }
    }

    # met1 and mcons
    set metal_x0 [expr {$outer_x0 + $inset}]
    set metal_x1 [expr {$outer_x1 - $inset}]
    draw::rect m1 $metal_x0 [expr {$outer_y0 + $inset}] $metal_x1 [expr {$y0 - $inset}]
    draw::rect m1 $metal_x0 [expr {$y1 + $inset}] $metal_x1 [expr {$outer_y1 - $inset}]
    draw::rect m1 $metal_x0 [expr {$y0 - $inset}] [expr {$x0 - $inset}] [expr {$y1 + $inset}]
    draw::rect m1 [expr {$x1 + $inset}] [expr {$y0 - $inset}] $metal_x1 [expr {$y1 + $inset}]
    foreach base [list $outer_y0 $y1] {
        draw::cut_row viali [expr {$metal_x0 + $m1_end}] [expr {$metal_x1 - $m1_end}] \
            [expr {$base + $middle}] $mcon $mcon_space
    }
    set column_y0 [expr {$y0 - $middle + $mcon_space}]
    set column_y1 [expr {$y1 + $middle - $mcon_space}]
    if {[draw::fit [expr {$column_y1 - $column_y0}] $mcon $mcon_space] > 0} {
        foreach base [list $outer_x0 $x1] {
            draw::cut_column viali $column_y0 $column_y1 [expr {$base + $middle}] $mcon $mcon_space
        }
    }

    # body pin on the lower left corner of the met1
    draw::pin B m1 $metal_x0 [expr {$outer_y0 + $inset}] \
        [expr {$outer_x0 + $tap_width - $inset}] [expr {$outer_y0 + $tap_width - $inset}]

    if {$kind eq "ntap"} {
        set well [rule::nm diff/tap.10]
        set outer_x0 [expr {$outer_x0 - $well}]
        set outer_y0 [expr {$outer_y0 - $well}]
        set outer_x1 [expr {$outer_x1 + $well}]
        set outer_y1 [expr {$outer_y1 + $well}]
        draw::rect nwell $outer_x0 $outer_y0 $outer_x1 $outer_y1
    }
    return [list $outer_x0 $outer_y0 $outer_x1 $outer_y1]
}

# ------------------------------------------------------------------------------
# Ring tiles
# ------------------------------------------------------------------------------

proc ring::build {cell kind params} {
    set size [size $cell $params]
    draw $kind 0 0 [dict get $size W] [dict get $size H]
}
