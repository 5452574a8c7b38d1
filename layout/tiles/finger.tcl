# ==============================================================================
# finger.tcl : lvt finger row with end dummies in a tap ring
# ==============================================================================

namespace eval finger {}

# Both polarities keep the pfet lvt minimum length of poly.1b, which is also
# the shortest length the kit models for pfet_01v8_lvt.
proc finger::check {cell params} {
    param::kit $cell $params
    set width  [param::length $cell $params W [rule::um diff/tap.2]]
    set length [param::length $cell $params L [rule::um poly.1b]]
    set count  [param::count  $cell $params NF 2]
    if {$count % 2 != 0} {
        error "$cell: parameter NF = $count is odd, and the row needs source regions at both ends"
    }
    return [dict create W $width L $length NF $count]
}

# Regions 0 and NF+2 lie outside the dummies and join the source. Gate 0 and
# gate NF+1 are the dummies. Odd regions are source and even inner ones drain.
proc finger::region_net {index count} {
    if {$index == 0 || $index == $count + 2 || $index % 2 == 1} {
        return S
    }
    return D
}

# ------------------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------------------

proc finger::build {cell polarity params} {
    set size   [check $cell $params]
    set width  [dict get $size W]
    set length [dict get $size L]
    set count  [dict get $size NF]
    switch -- $polarity {
        n       { set diffusion ndiff; set device nfetlvt; set contact ndc; set ring_kind ptap }
        p       { set diffusion pdiff; set device pfetlvt; set contact pdc; set ring_kind ntap }
        default { error "$cell: polarity $polarity is neither n nor p" }
    }

    set cut          [rule::nm licon.1]
    set cut_space    [rule::nm licon.2]
    set cut_to_gate  [rule::nm licon.11]
    set diff_end     [rule::nm licon.5c]
    set li_end       [rule::nm li.5]
    set li_space     [rule::nm li.3]
    set mcon         [rule::nm ct.1]
    set mcon_space   [rule::nm ct.2]
    set m1_side      [rule::nm m1.4]
    set m1_end       [rule::nm m1.5]
    set m1_space     [rule::nm m1.2]
    set poly_side    [rule::nm licon.8]
    set poly_end     [rule::nm licon.8a]
    set endcap       [rule::nm poly.8]
    set tap_space    [rule::nm diff/tap.3]

    # Poly contacts keep licon.9 from the diffusion on both polarities, so the
    # n and p rows share one height.
    set contact_gap  [rule::nm licon.9]

    set region       [expr {$cut + 2 * $cut_to_gate}]
    set pitch        [expr {$length + $region}]
    set row_length   [expr {($count + 2) * $pitch + $region}]
    set half_region  [expr {$region / 2}]
    set half_strip   [expr {$mcon / 2 + $m1_side}]
    set pad          [expr {$mcon + 2 * $m1_end}]

    # ------------------------------------------------------------------------
    # Vertical stack
    # ------------------------------------------------------------------------

    # highest source strip top and lowest drain strip bottom over the diffusion
    set source_top      [expr {$width - $diff_end + $li_end + $m1_end}]
    set drain_bottom    [expr {$diff_end - $li_end - $m1_end}]

    # gate bus, gate pad and drain bus above
    set gate_cut_y0     [expr {max($source_top + $m1_space + $m1_end, $width + $contact_gap)}]
    set gate_cut_y1     [expr {$gate_cut_y0 + $cut}]
    set gate_bus_y0     [expr {$gate_cut_y0 - $poly_end}]
    set gate_bus_y1     [expr {$gate_cut_y1 + $poly_end}]
    set drain_bus_y0    [expr {$gate_cut_y1 + $m1_end + $m1_space}]
    set drain_bus_y1    [expr {$drain_bus_y0 + $pad}]

    # source bus and dummy tie-off contacts below
    set source_bus_y1   [expr {$drain_bottom - $m1_space}]
    set source_bus_y0   [expr {$source_bus_y1 - $pad}]
    set dummy_cut_y1    [expr {-$contact_gap}]
    set dummy_cut_y0    [expr {$dummy_cut_y1 - $cut}]
    set dummy_poly_y0   [expr {$dummy_cut_y0 - $poly_side}]

    # inner box of the ring, whose met1 sits inside its tap by ring_inset
    set ring_inset      [expr {($ring::tap_width - $mcon) / 2 - $m1_side}]
    set inner_x0        [expr {-$tap_space}]
    set inner_x1        [expr {$row_length + $tap_space}]
    set inner_y0        [expr {min($source_bus_y0 - $m1_space + $ring_inset,
                                   $dummy_cut_y0 - max($li_space, $contact_gap))}]
    set inner_y1        [expr {$drain_bus_y1 + $m1_space - $ring_inset}]

    # ------------------------------------------------------------------------
    # Diffusion and gates
    # ------------------------------------------------------------------------

    draw::rect $diffusion 0 0 $row_length $width

    set last [expr {$count + 1}]
    for {set gate 0} {$gate <= $last} {incr gate} {
        set x0 [expr {$gate * $pitch + $region}]
        set x1 [expr {$x0 + $length}]
        if {$gate == 0 || $gate == $last} {
            draw::rect poly $x0 $dummy_poly_y0 $x1 [expr {$width + $endcap}]
            set cut_x [expr {$x0 + [draw::centre $length $cut]}]
            draw::rect pc $cut_x $dummy_cut_y0 [expr {$cut_x + $cut}] $dummy_cut_y1
            if {$gate == 0} {
                draw::rect li $inner_x0 $dummy_cut_y0 [expr {$cut_x + $cut + $li_end}] $dummy_cut_y1
            } else {
                draw::rect li [expr {$cut_x - $li_end}] $dummy_cut_y0 $inner_x1 $dummy_cut_y1
            }
        } else {
            draw::rect poly $x0 -$endcap $x1 $gate_bus_y0
        }
        draw::rect $device $x0 0 $x1 $width
    }

    # ------------------------------------------------------------------------
    # Gate bus and pad
    # ------------------------------------------------------------------------

    set bus_x0 [expr {$pitch + $region}]
    set bus_x1 [expr {$count * $pitch + $region + $length}]
    draw::rect poly $bus_x0 $gate_bus_y0 $bus_x1 $gate_bus_y1
    set cuts [draw::cut_row pc [expr {$bus_x0 + $poly_side}] [expr {$bus_x1 - $poly_side}] \
        $gate_cut_y0 $cut $cut_space]

    # the pad sits over source region 1, where no met1 strip rises
    set pad_x [expr {$pitch + $half_region}]
    draw::rect li [expr {$pad_x - $mcon / 2}] $gate_cut_y0 [expr {[lindex $cuts 2] + $li_end}] $gate_cut_y1
    draw::rect viali [expr {$pad_x - $mcon / 2}] $gate_cut_y0 [expr {$pad_x + $mcon / 2}] $gate_cut_y1
    set gate_pin [list [expr {$pad_x - $pad / 2}] [expr {$gate_cut_y0 - $m1_end}] \
        [expr {$pad_x + $pad / 2}] [expr {$gate_cut_y1 + $m1_end}]]
    draw::rect m1 {*}$gate_pin

    # ------------------------------------------------------------------------
    # Source and drain regions
    # ------------------------------------------------------------------------

    for {set index 0} {$index <= $count + 2} {incr index} {
        set centre [expr {$index * $pitch + $half_region}]
        set cuts [draw::cut_column $contact $diff_end [expr {$width - $diff_end}] \
            [expr {$centre - $cut / 2}] $cut $cut_space]
        set li_y0 [expr {[lindex $cuts 1] - $li_end}]
        set li_y1 [expr {[lindex $cuts 2] + $li_end}]
        draw::rect li [expr {$centre - $cut / 2}] $li_y0 [expr {$centre + $cut / 2}] $li_y1
        set mcons [draw::cut_column viali $li_y0 $li_y1 [expr {$centre - $mcon / 2}] $mcon $mcon_space]
        if {[region_net $index $count] eq "S"} {
            draw::rect m1 [expr {$centre - $half_strip}] $source_bus_y0 \
                [expr {$centre + $half_strip}] [expr {[lindex $mcons 2] + $m1_end}]
        } else {
            draw::rect m1 [expr {$centre - $half_strip}] [expr {[lindex $mcons 1] - $m1_end}] \
                [expr {$centre + $half_strip}] $drain_bus_y1
        }
    }

    set source_pin [list [expr {$half_region - $half_strip}] $source_bus_y0 \
        [expr {($count + 2) * $pitch + $half_region + $half_strip}] $source_bus_y1]
    set drain_pin [list [expr {2 * $pitch + $half_region - $half_strip}] $drain_bus_y0 \
        [expr {$count * $pitch + $half_region + $half_strip}] $drain_bus_y1]
    draw::rect m1 {*}$source_pin
    draw::rect m1 {*}$drain_pin

    # ------------------------------------------------------------------------
    # Pins and ring
    # ------------------------------------------------------------------------

    # pins in schematic order, the ring adds B last
    draw::pin D m1 {*}$drain_pin
    draw::pin G m1 {*}$gate_pin
    draw::pin S m1 {*}$source_pin
    ring::draw $ring_kind $inner_x0 $inner_y0 $inner_x1 $inner_y1
}
