# ==============================================================================
# res.tcl : series res_high_po segments in a substrate ring
# ==============================================================================

# The kit models res_high_po at these widths only, one model name for each.
# Magic extracts l as the drawn body plus 0.16 um, the span between the contact
# slots, which sit 0.08 um inside each head.
namespace eval res {
    variable widths    {0.35 0.69 1.41 2.85 5.73}
    variable extension 160
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# W is the body width, L the drawn body length between the heads and N the
# count of segments in series.
proc res::size {cell params} {
    variable widths
    set value [param::value $cell $params W]
    set width [expr {round($value * 1000.0)}]
    set allowed [lmap kit_width $widths {expr {round($kit_width * 1000.0)}}]
    if {abs($value * 1000.0 - $width) > 1e-6 || $width ni $allowed} {
        error "$cell: parameter W = $value um is not a res_high_po width of the kit,\
            which are [join $widths {, }] um"
    }
    set length [param::length $cell $params L 0.5]
    set count  [param::count $cell $params N 1]
    return [dict create W $width L $length N $count]
}

# The schematic holds one device line for each segment of the chain, written
# here because their count follows N. Its l is the span that Magic extracts.
proc res::values {cell params} {
    variable extension
    set size   [size $cell $params]
    set code   [string map {. p} [format %.2f [expr {[dict get $size W] / 1000.0}]]]
    set model  sky130_fd_pr__res_high_po_$code
    set length [expr {([dict get $size L] + $extension) / 1000.0}]
    set count  [dict get $size N]
    set lines  {}
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? "PLUS" : "R[expr {$index - 1}]"}]
        set to   [expr {$index == $count ? "MINUS" : "R$index"}]
        lappend lines [format "%-8s %-6s %-6s B  %s  l=%s" XR$index $from $to $model $length]
    }
    return [dict merge $params [dict create MODEL $model SEGMENT_LENGTH $length \
        SEGMENTS [join $lines \n]]]
}

proc res::pins {cell params} {
    return {PLUS MINUS B}
}

# ------------------------------------------------------------------------------
# Segment row
# ------------------------------------------------------------------------------

# Columns 0 and N + 1 are the dummies, and columns 1 to N form the chain from
# PLUS at the bottom of column 1. Column k joins column k + 1 at the top for
# odd k and at the bottom for even k.
proc res::build {cell variant params} {
    set size   [size $cell $params]
    set width  [dict get $size W]
    set length [dict get $size L]
    set count  [dict get $size N]

    set mcon       [rule::nm ct.1]
    set m1_end     [rule::nm m1.5]
    set m1_space   [rule::nm m1.2]
    set m1_side    [rule::nm m1.4]
    set li_space   [rule::nm li.3]
    set space      [rule::nm poly.2]
    set tap_space  [rule::nm poly.9]

    # The head holds a contact slot of licon.1c with li.5 at both ends, which
    # is the 2.16 um that Magic asks of an xpc beyond the body.
    set head       [expr {[rule::nm licon.1c] + 2 * [rule::nm li.5]}]
    set pitch      [expr {$width + $space}]
    set last       [expr {$count + 1}]
    set top        [expr {2 * $head + $length}]
    set row_length [expr {$last * $pitch + $width}]

    # ------------------------------------------------------------------------
    # Inner box of the ring
    # ------------------------------------------------------------------------

    # A pin tab is one mcon on li beyond the head, under a square met1 pad of
    # m1.5 on every side. The pad of 0.29 um also meets the met1 area rule.
    set ring_inset [expr {($ring::tap_width - $mcon) / 2 - $m1_side}]
    set margin     [expr {max($tap_space, $mcon + $li_space,
                              $mcon + $m1_end + $m1_space - $ring_inset)}]
    set inner_x0   [expr {-$tap_space}]
    set inner_x1   [expr {$row_length + $tap_space}]
    set inner_y0   [expr {-$margin}]
    set inner_y1   [expr {$top + $margin}]

    # ------------------------------------------------------------------------
    # Segments
    # ------------------------------------------------------------------------

    for {set column 0} {$column <= $last} {incr column} {
        set x0 [expr {$column * $pitch}]
        set x1 [expr {$x0 + $width}]
        draw::rect xpc     $x0 0 $x1 $head
        draw::rect xhrpoly $x0 $head $x1 [expr {$head + $length}]
        draw::rect xpc     $x0 [expr {$head + $length}] $x1 $top
    }

    # ------------------------------------------------------------------------
    # Series straps and dummy ties
    # ------------------------------------------------------------------------

    for {set column 1} {$column < $count} {incr column} {
        set x0 [expr {$column * $pitch + $width}]
        if {$column % 2 == 1} {
            draw::rect li $x0 [expr {$top - $head}] [expr {$x0 + $space}] $top
        } else {
            draw::rect li $x0 0 [expr {$x0 + $space}] $head
        }
    }

    # both heads of each dummy run on li into the ring
    foreach y0 [list 0 [expr {$top - $head}]] {
        draw::rect li $inner_x0 $y0 0 [expr {$y0 + $head}]
        draw::rect li $row_length $y0 $inner_x1 [expr {$y0 + $head}]
    }

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    set minus_end [expr {$count % 2 == 0 ? "bottom" : "top"}]
    foreach {name column end} [list PLUS 1 bottom MINUS $count $minus_end] {
        set centre [expr {$column * $pitch + $width / 2}]
        set cut_x0 [expr {$centre - $mcon / 2}]
        set cut_y0 [expr {$end eq "bottom" ? -$mcon : $top}]
        set cut_x1 [expr {$cut_x0 + $mcon}]
        set cut_y1 [expr {$cut_y0 + $mcon}]
        set box [list [expr {$cut_x0 - $m1_end}] [expr {$cut_y0 - $m1_end}] \
            [expr {$cut_x1 + $m1_end}] [expr {$cut_y1 + $m1_end}]]
        draw::rect li    $cut_x0 $cut_y0 $cut_x1 $cut_y1
        draw::rect viali $cut_x0 $cut_y0 $cut_x1 $cut_y1
        draw::rect m1 {*}$box
        draw::pin $name m1 {*}$box
    }

    ring::draw ptap $inner_x0 $inner_y0 $inner_x1 $inner_y1
}
