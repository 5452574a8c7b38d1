# ==============================================================================
# ring.tcl : closed substrate and n-well tap rings
# ==============================================================================

namespace eval ring {
    variable tap_width 290
}

proc ring::check {cell params} {
    param::kit $cell $params
    set width  [param::length $cell $params W [rule::um li.1]]
    set height [param::length $cell $params H [rule::um li.1]]
    return [dict create W $width H $height]
}

# ------------------------------------------------------------------------------
# Ring around an inner box
# ------------------------------------------------------------------------------

# Draws tap, contacts, li and met1 as four strips each, with the inner edge of
# the tap on the inner box. Returns the outer box of the drawing, n-well
# included.
proc ring::draw {kind x0 y0 x1 y1} {
    variable tap_width
    switch -- $kind {
        ptap    { set tap psd; set cut psc }
        ntap    { set tap nsd; set cut nsc }
        default { error "ring kind $kind is neither ptap nor ntap" }
    }
    set t     $tap_width
    set cont  [rule::nm licon.1]
    set space [rule::nm licon.2]
    set along [rule::nm licon.7]
    set mcon  [rule::nm ct.1]
    set mspc  [rule::nm ct.2]
    set menc  [rule::nm m1.5]
    set minset [expr {($t - $mcon) / 2 - [rule::nm m1.4]}]
    set X0 [expr {$x0 - $t}]
    set Y0 [expr {$y0 - $t}]
    set X1 [expr {$x1 + $t}]
    set Y1 [expr {$y1 + $t}]
    set middle [expr {($t - $cont) / 2}]

    # tap and li frames
    foreach layer [list $tap li] {
        draw::rect $layer $X0 $Y0 $X1 $y0
        draw::rect $layer $X0 $y1 $X1 $Y1
        draw::rect $layer $X0 $y0 $x0 $y1
        draw::rect $layer $x1 $y0 $X1 $y1
    }

    # tap contacts, rows across the full width and columns between them
    foreach ybase [list $Y0 $y1] {
        draw::cut_row $cut [expr {$X0 + $along}] [expr {$X1 - $along}] \
            [expr {$ybase + $middle}] $cont $space
    }
    set ylow  [expr {$y0 - $middle + $space}]
    set yhigh [expr {$y1 + $middle - $space}]
    if {[draw::fit [expr {$yhigh - $ylow}] $cont $space] > 0} {
        foreach xbase [list $X0 $x1] {
            draw::cut_column $cut $ylow $yhigh [expr {$xbase + $middle}] $cont $space
        }
    }

    # met1 frame and mcons
    draw::rect m1 [expr {$X0 + $minset}] [expr {$Y0 + $minset}] [expr {$X1 - $minset}] [expr {$y0 - $minset}]
    draw::rect m1 [expr {$X0 + $minset}] [expr {$y1 + $minset}] [expr {$X1 - $minset}] [expr {$Y1 - $minset}]
    draw::rect m1 [expr {$X0 + $minset}] [expr {$y0 - $minset}] [expr {$x0 - $minset}] [expr {$y1 + $minset}]
    draw::rect m1 [expr {$x1 + $minset}] [expr {$y0 - $minset}] [expr {$X1 - $minset}] [expr {$y1 + $minset}]
    foreach ybase [list $Y0 $y1] {
        draw::cut_row viali [expr {$X0 + $minset + $menc}] [expr {$X1 - $minset - $menc}] \
            [expr {$ybase + $middle}] $mcon $mspc
    }
    set ylow  [expr {$y0 - $middle + $mspc}]
    set yhigh [expr {$y1 + $middle - $mspc}]
    if {[draw::fit [expr {$yhigh - $ylow}] $mcon $mspc] > 0} {
        foreach xbase [list $X0 $x1] {
            draw::cut_column viali $ylow $yhigh [expr {$xbase + $middle}] $mcon $mspc
        }
    }

    # body pin on the lower left corner of the met1 frame
    draw::pin B m1 [expr {$X0 + $minset}] [expr {$Y0 + $minset}] \
        [expr {$X0 + $t - $minset}] [expr {$Y0 + $t - $minset}]

    if {$kind eq "ntap"} {
        set well [rule::nm difftap.10]
        set X0 [expr {$X0 - $well}]
        set Y0 [expr {$Y0 - $well}]
        set X1 [expr {$X1 + $well}]
        set Y1 [expr {$Y1 + $well}]
        draw::rect nwell $X0 $Y0 $X1 $Y1
    }
    return [list $X0 $Y0 $X1 $Y1]
}

# ------------------------------------------------------------------------------
# Ring tiles
# ------------------------------------------------------------------------------

proc ring::build {cell kind params} {
    set size [check $cell $params]
    draw $kind 0 0 [dict get $size W] [dict get $size H]
}
