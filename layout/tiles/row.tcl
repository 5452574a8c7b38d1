# ==============================================================================
# row.tcl : lvt finger rows of matched units with end dummies
# ==============================================================================

namespace eval row {}

# ------------------------------------------------------------------------------
# Finger size
# ------------------------------------------------------------------------------

# Both polarities keep the pfet lvt minimum length of poly.1b, which is also
# the shortest length the kit models for pfet_01v8_lvt.
proc row::finger_size {cell params} {
    set width  [param::length $cell $params W [rule::um diff/tap.2]]
    set length [param::length $cell $params L [rule::um poly.1b]]
    return [dict create W $width L $length]
}

# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

# Every source and drain region of a row, the end regions too, is one contact
# wide with the contact-to-gate space on both sides.
proc row::region {} {
    return [expr {[rule::nm licon.1] + 2 * [rule::nm licon.11]}]
}

# Drain and source area in um2 and perimeter in um of one finger of width W,
# in the units that the kit models take under their scale of 1u. The
# perimeter holds the gate edge, as Magic extracts it and as the models'
# permod = 1 expects. A region is shared by the two fingers beside it. A
# dummy also owns the whole end region of the row, on its source side.
proc row::junctions {width role} {
    set length    [expr {[region] / 1000.0}]
    set area      [expr {$length * $width}]
    set perimeter [expr {2.0 * ($length + $width)}]
    set half      [dict create ad [expr {$area / 2.0}] as [expr {$area / 2.0}] \
                      pd [expr {$perimeter / 2.0}] ps [expr {$perimeter / 2.0}]]
    switch -- $role {
        finger  { return $half }
        dummy   { return [dict replace $half as $area ps $perimeter] }
        default { error "finger role $role is neither finger nor dummy" }
    }
}

# ------------------------------------------------------------------------------
# Unit orders
# ------------------------------------------------------------------------------

# Units of A and B in ABBA order, mirrored about the centre of the row.
proc row::abba {units} {
    set pattern {A B B A}
    set left {}
    for {set index 0} {$index < $units} {incr index} {
        lappend left [lindex $pattern [expr {$index % 4}]]
    }
    return [concat $left [lreverse $left]]
}

# Spreads the units of every leg evenly over the left half of the row and
# mirrors that half, so each leg has its centroid on the centre of the row.
proc row::interleave {names weights} {
    set total  [tcl::mathop::+ {*}$weights]
    set placed [lrepeat [llength $weights] 0]
    set left   {}
    for {set position 1} {$position <= $total} {incr position} {
        set best    -1
        set lagging 0.0
        for {set index 0} {$index < [llength $weights]} {incr index} {
            set weight [lindex $weights $index]
            set count  [lindex $placed $index]
            if {$count >= $weight} {
                continue
            }
            set behind [expr {double($position) * $weight / $total - $count}]
            if {$best < 0 || $behind > $lagging + 1e-9} {
                set best    $index
                set lagging $behind
            }
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lappend left [lindex $names $best]
    }
    return [concat $left [lreverse $left]]
}

# tap ring around a row of each polarity
proc row::ring_kind {polarity} {
    switch -- $polarity {
        n       { return ptap }
        p       { return ntap }
        nvt     { return mvptap }
        default { error "polarity $polarity is neither n, p nor nvt" }
    }
}

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

# A unit is two fingers around one drain region, and it shares the source
# regions on both sides with its neighbours. Each drain net gets its own met2
# bus, so that drains of different devices can cross on the way up. A gate
# on side finger is contacted over each of its fingers and gets a met2 bus too.
#   units:   one device name for each unit, left to right
#   devices: name -> {gate NET side top|bottom|finger drain NET}
#   source:  net of the shared regions and of the met1 bus below
# Returns the inner box that the tap ring must surround.
proc row::draw {polarity width length units devices {source S}} {
    switch -- $polarity {
        n       { set diffusion ndiff;   set device nfetlvt; set contact ndc;   set tap_rule diff/tap.3 }
        p       { set diffusion pdiff;   set device pfetlvt; set contact pdc;   set tap_rule diff/tap.3 }
        nvt     { set diffusion mvndiff; set device nnfet;   set contact mvndc; set tap_rule diff/tap.15b }
        default { error "polarity $polarity is neither n, p nor nvt" }
    }

    set cut          [rule::nm licon.1]
    set cut_space    [rule::nm licon.2]
    set diff_end     [rule::nm licon.5c]
    set li_end       [rule::nm li.5]
    set li_space     [rule::nm li.3]
    set mcon         [rule::nm ct.1]
    set mcon_space   [rule::nm ct.2]
    set m1_side      [rule::nm m1.4]
    set m1_end       [rule::nm m1.5]
    set m1_space     [rule::nm m1.2]
    set m2_space     [rule::nm m2.2]
    set poly_side    [rule::nm licon.8]
    set poly_end     [rule::nm licon.8a]
    set poly_space   [rule::nm poly.2]
    set endcap       [rule::nm poly.8]
    set tap_space    [rule::nm $tap_rule]
    set contact_gap  [rule::nm licon.9]

    # Magic draws a via1 with its enclosure, and each metal must reach one
    # direction further by the difference of the two enclosure rules.
    set via          [expr {[rule::nm via.1a] + 2 * [rule::nm via.4a]}]
    set via_m1       [expr {[rule::nm via.5a] - [rule::nm via.4a]}]
    set via_m2       [expr {[rule::nm m2.5] - [rule::nm m2.4]}]

    set region       [row::region]
    set pitch        [expr {$length + $region}]
    set fingers      [expr {2 * [llength $units]}]
    set row_length   [expr {($fingers + 2) * $pitch + $region}]
    set half_region  [expr {$region / 2}]
    set half_strip   [expr {$mcon / 2 + $m1_side}]
    set pad          [expr {$mcon + 2 * $m1_end}]

    # ------------------------------------------------------------------------
    # Nets of gates, regions and buses
    # ------------------------------------------------------------------------

    set gate_net(top)    ""
    set gate_net(bottom) ""
    set buses {}
    set finger_gates {}
    dict for {name spec} $devices {
        set side [dict get $spec side]
        if {$side ni {top bottom finger}} {
            error "device $name has gate side $side, neither top, bottom nor finger"
        }
        set net [dict get $spec gate]
        if {$side eq "finger"} {
            lappend finger_gates $net
        } elseif {$gate_net($side) ne "" && $gate_net($side) ne $net} {
            error "gates $gate_net($side) and $net both take the $side bus"
        } else {
            set gate_net($side) $net
        }
        if {[dict get $spec drain] ni $buses} {
            lappend buses [dict get $spec drain]
        }
    }
    foreach net $finger_gates {
        if {$net in $buses} {
            error "gate $net on side finger is also a drain net"
        }
        lappend buses $net
    }
    foreach end [list [lindex $units 0] [lindex $units end]] {
        if {![dict exists $devices $end]} {
            error "unit device $end is not described"
        }
        if {[dict get $devices $end side] eq "bottom"} {
            error "device $end ends the row but has its gate below, where the dummies are tied"
        }
    }

    # A bottom gate that owns a drain bus rises to it on met2 over the drain
    # strips, so it must take the lowest bus and cross no other.
    if {$gate_net(bottom) in $buses && [lsearch -exact $buses $gate_net(bottom)] != 0} {
        error "gate $gate_net(bottom) rises from below and must own the lowest drain bus"
    }

    # A finger gate rises on met1 halfway between two region strips, and its
    # via to the bus must keep the met1 space to the strip beside it.
    if {[llength $finger_gates] > 0 && $pitch / 2 < $via / 2 + $half_strip + $m1_space} {
        error "gates on side finger need L of at least\
            [expr {2 * ($via / 2 + $half_strip + $m1_space) - $region}] nm, not $length nm"
    }

    # region 0 and the last region lie outside the dummies and join the source
    set region_net {}
    for {set index 0} {$index <= $fingers + 2} {incr index} {
        if {$index % 2 == 1 || $index == 0 || $index == $fingers + 2} {
            lappend region_net $source
        } else {
            lappend region_net [dict get $devices [lindex $units [expr {$index / 2 - 1}]] drain]
        }
    }

    # finger sides and the span of each gate bus
    set finger_side [list dummy]
    foreach unit $units {
        set side [dict get $devices $unit side]
        lappend finger_side $side $side
    }
    lappend finger_side dummy
    foreach side {top bottom} {
        set span($side) {}
        set first [lsearch -exact $finger_side $side]
        if {$first >= 0} {
            set last [lindex [lsearch -all -exact $finger_side $side] end]
            set span($side) [list [expr {$first * $pitch + $region}] \
                [expr {$last * $pitch + $region + $length}]]
        }
    }

    # ------------------------------------------------------------------------
    # Vertical stack
    # ------------------------------------------------------------------------

    # highest source strip top and lowest drain strip bottom over the diffusion
    set source_top     [expr {$width - $diff_end + $li_end + $m1_end}]
    set drain_bottom   [expr {$diff_end - $li_end - $m1_end}]

    # top gate bus, clear of the upper endcaps of bottom-bus fingers
    set top_cut_y0     [expr {max($source_top + $m1_space + $m1_end, $width + $contact_gap)}]
    if {$gate_net(bottom) ne ""} {
        set top_cut_y0 [expr {max($top_cut_y0, $width + $endcap + $poly_space + $poly_end)}]
    }
    set top_cut_y1     [expr {$top_cut_y0 + $cut}]
    set top_bus_y0     [expr {$top_cut_y0 - $poly_end}]
    set top_bus_y1     [expr {$top_cut_y1 + $poly_end}]
    set top_pad_y1     [expr {$top_cut_y1 + $m1_end}]

    # met2 drain buses above the gate pad
    set bus_base       [expr {$top_pad_y1 + $m1_space + $via_m1}]
    set bus_pitch      [expr {$via + $m2_space}]
    set metal_top      [expr {$bus_base + ([llength $buses] - 1) * $bus_pitch + $via + $via_m1}]

    # dummy tie-off contacts below
    set dummy_cut_y1   [expr {-$contact_gap}]
    set dummy_cut_y0   [expr {$dummy_cut_y1 - $cut}]
    set dummy_poly_y0  [expr {$dummy_cut_y0 - $poly_side}]

    # bottom gate bus, clear of the lower endcaps of top-bus fingers
    set lowest_metal   $drain_bottom
    if {$gate_net(bottom) ne ""} {
        set bottom_bus_y1  [expr {-$endcap - $poly_space}]
        set bottom_cut_y1  [expr {$bottom_bus_y1 - $poly_end}]
        set bottom_cut_y0  [expr {$bottom_cut_y1 - $cut}]
        set bottom_bus_y0  [expr {$bottom_cut_y0 - $poly_end}]
        set lowest_metal   [expr {$bottom_cut_y0 - $m1_end}]
    }

    # source bus at the bottom
    set source_bus_y1  [expr {$lowest_metal - $m1_space}]
    set source_bus_y0  [expr {$source_bus_y1 - $pad}]

    # inner box of the ring, whose met1 sits inside its tap by ring_inset
    set ring_inset     [expr {($ring::tap_width - $mcon) / 2 - $m1_side}]
    set inner_x0       [expr {-$tap_space}]
    set inner_x1       [expr {$row_length + $tap_space}]
    set inner_y0       [expr {min($source_bus_y0 - $m1_space + $ring_inset,
                                  $dummy_cut_y0 - max($li_space, $contact_gap))}]
    set inner_y1       [expr {$metal_top + $m1_space - $ring_inset}]

    # ------------------------------------------------------------------------
    # Diffusion and fingers
    # ------------------------------------------------------------------------

    draw::rect $diffusion 0 0 $row_length $width

    set finger_cuts {}
    set last [expr {$fingers + 1}]
    for {set finger 0} {$finger <= $last} {incr finger} {
        set x0 [expr {$finger * $pitch + $region}]
        set x1 [expr {$x0 + $length}]
        switch -- [lindex $finger_side $finger] {
            dummy {
                draw::rect poly $x0 $dummy_poly_y0 $x1 [expr {$width + $endcap}]
                set cut_x [expr {$x0 + [draw::centre $length $cut]}]
                draw::rect pc $cut_x $dummy_cut_y0 [expr {$cut_x + $cut}] $dummy_cut_y1
                if {$finger == 0} {
                    draw::rect li $inner_x0 $dummy_cut_y0 [expr {$cut_x + $cut + $li_end}] $dummy_cut_y1
                } else {
                    draw::rect li [expr {$cut_x - $li_end}] $dummy_cut_y0 $inner_x1 $dummy_cut_y1
                }
            }
            top {
                draw::rect poly $x0 -$endcap $x1 $top_bus_y0
            }
            bottom {
                draw::rect poly $x0 $bottom_bus_y1 $x1 [expr {$width + $endcap}]
            }
            finger {
                draw::rect poly $x0 -$endcap $x1 $top_bus_y1
                lappend finger_cuts [expr {$x0 + [draw::centre $length $cut] + $cut / 2}] \
                    [dict get $devices [lindex $units [expr {($finger - 1) / 2}]] gate]
            }
        }
        draw::rect $device $x0 0 $x1 $width
    }

    # ------------------------------------------------------------------------
    # Gate buses and pads
    # ------------------------------------------------------------------------

    # The top pad sits over source region 1, where no met1 rises. The bottom
    # pad sits under the first drain of its device, where no met1 falls.
    set pads {}
    foreach side {top bottom} {
        if {$gate_net($side) eq ""} {
            continue
        }
        lassign $span($side) bus_x0 bus_x1
        if {$side eq "top"} {
            set cut_y0 $top_cut_y0
            set pad_x  [expr {$pitch + $half_region}]
        } else {
            set cut_y0 $bottom_cut_y0
            set first  [lsearch -exact $finger_side bottom]
            set pad_x  [expr {($first + 1) * $pitch + $half_region}]
        }
        set cut_y1 [expr {$cut_y0 + $cut}]
        draw::rect poly $bus_x0 [expr {$cut_y0 - $poly_end}] $bus_x1 [expr {$cut_y1 + $poly_end}]
        set cuts [draw::cut_row pc [expr {$bus_x0 + $poly_side}] [expr {$bus_x1 - $poly_side}] \
            $cut_y0 $cut $cut_space]
        set li_x0 [expr {min($pad_x - $mcon / 2, [lindex $cuts 1] - $li_end)}]
        set li_x1 [expr {max($pad_x + $mcon / 2, [lindex $cuts 2] + $li_end)}]
        draw::rect li $li_x0 $cut_y0 $li_x1 $cut_y1
        draw::rect viali [expr {$pad_x - $mcon / 2}] $cut_y0 [expr {$pad_x + $mcon / 2}] $cut_y1
        set box [list [expr {$pad_x - $pad / 2}] [expr {$cut_y0 - $m1_end}] \
            [expr {$pad_x + $pad / 2}] [expr {$cut_y1 + $m1_end}]]
        draw::rect m1 {*}$box
        lappend pads $gate_net($side) $side $pad_x $box
    }

    # one contact over each finger whose gate is on side finger
    foreach {x net} $finger_cuts {
        draw::rect pc [expr {$x - $cut / 2}] $top_cut_y0 [expr {$x + $cut / 2}] $top_cut_y1
        draw::rect li [expr {$x - $cut / 2 - $li_end}] $top_cut_y0 \
            [expr {$x + $cut / 2 + $li_end}] $top_cut_y1
        draw::rect viali [expr {$x - $mcon / 2}] $top_cut_y0 [expr {$x + $mcon / 2}] $top_cut_y1
    }

    # ------------------------------------------------------------------------
    # Source and drain regions
    # ------------------------------------------------------------------------

    set bus_vias [dict create]
    for {set index 0} {$index <= $fingers + 2} {incr index} {
        set centre [expr {$index * $pitch + $half_region}]
        set cuts [draw::cut_column $contact $diff_end [expr {$width - $diff_end}] \
            [expr {$centre - $cut / 2}] $cut $cut_space]
        set li_y0 [expr {[lindex $cuts 1] - $li_end}]
        set li_y1 [expr {[lindex $cuts 2] + $li_end}]
        draw::rect li [expr {$centre - $cut / 2}] $li_y0 [expr {$centre + $cut / 2}] $li_y1
        set mcons [draw::cut_column viali $li_y0 $li_y1 [expr {$centre - $mcon / 2}] $mcon $mcon_space]
        set net [lindex $region_net $index]
        if {$net eq $source} {
            draw::rect m1 [expr {$centre - $half_strip}] $source_bus_y0 \
                [expr {$centre + $half_strip}] [expr {[lindex $mcons 2] + $m1_end}]
        } else {
            set via_y0 [expr {$bus_base + [lsearch -exact $buses $net] * $bus_pitch}]
            draw::rect m1 [expr {$centre - $half_strip}] [expr {[lindex $mcons 1] - $m1_end}] \
                [expr {$centre + $half_strip}] $via_y0
            dict lappend bus_vias $net $centre
        }
    }

    # finger gates rise on met1 to their buses
    foreach {x net} $finger_cuts {
        set via_y0 [expr {$bus_base + [lsearch -exact $buses $net] * $bus_pitch}]
        draw::rect m1 [expr {$x - $half_strip}] [expr {$top_cut_y0 - $m1_end}] \
            [expr {$x + $half_strip}] $via_y0
        dict lappend bus_vias $net $x
    }

    # A gate whose net owns a drain bus rises to it from its pad, on met1 from
    # the top and on met2 from below, where a drain strip shares the column.
    set risers [dict create]
    foreach {net side pad_x box} $pads {
        if {$net ni $buses} {
            continue
        }
        set via_y0 [expr {$bus_base + [lsearch -exact $buses $net] * $bus_pitch}]
        if {$side eq "top"} {
            draw::rect m1 [expr {$pad_x - $half_strip}] [lindex $box 3] [expr {$pad_x + $half_strip}] $via_y0
            dict lappend bus_vias $net $pad_x
            continue
        }
        set pad_y [expr {([lindex $box 1] + [lindex $box 3]) / 2}]
        set y0    [expr {$pad_y - $via / 2}]
        draw::rect m1 [expr {$pad_x - $via / 2 - $via_m1}] $y0 \
            [expr {$pad_x + $via / 2 + $via_m1}] [expr {$y0 + $via}]
        draw::rect via1 [expr {$pad_x - $via / 2}] $y0 [expr {$pad_x + $via / 2}] [expr {$y0 + $via}]
        draw::rect m2 [expr {$pad_x - $via / 2}] [expr {$y0 - $via_m2}] [expr {$pad_x + $via / 2}] $via_y0
        dict lappend risers $net $pad_x
    }

    # ------------------------------------------------------------------------
    # Drain buses
    # ------------------------------------------------------------------------

    set bus_boxes {}
    foreach net $buses {
        set via_y0 [expr {$bus_base + [lsearch -exact $buses $net] * $bus_pitch}]
        set via_y1 [expr {$via_y0 + $via}]
        set xs [lsort -integer [dict get $bus_vias $net]]
        foreach x $xs {
            draw::rect m1 [expr {$x - $via / 2}] [expr {$via_y0 - $via_m1}] \
                [expr {$x + $via / 2}] [expr {$via_y1 + $via_m1}]
            draw::rect via1 [expr {$x - $via / 2}] $via_y0 [expr {$x + $via / 2}] $via_y1
        }
        if {[dict exists $risers $net]} {
            set xs [lsort -integer [concat $xs [dict get $risers $net]]]
        }
        set box [list [expr {[lindex $xs 0] - $via / 2 - $via_m2}] $via_y0 \
            [expr {[lindex $xs end] + $via / 2 + $via_m2}] $via_y1]
        draw::rect m2 {*}$box
        lappend bus_boxes $net $box
    }

    set source_box [list [expr {$half_region - $half_strip}] $source_bus_y0 \
        [expr {($fingers + 2) * $pitch + $half_region + $half_strip}] $source_bus_y1]
    draw::rect m1 {*}$source_box

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    # drains first, then gates and source, the ring adds B last
    set labelled {}
    foreach {net box} $bus_boxes {
        draw::pin $net m2 {*}$box
        lappend labelled $net
    }
    foreach {net side pad_x box} $pads {
        if {$net ni $labelled} {
            draw::pin $net m1 {*}$box
            lappend labelled $net
        }
    }
    draw::pin $source m1 {*}$source_box
    return [list $inner_x0 $inner_y0 $inner_x1 $inner_y1]
}
