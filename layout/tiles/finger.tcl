# ==============================================================================
# finger.tcl : lvt finger row with end dummies in a tap ring
# ==============================================================================

namespace eval finger {}

proc finger::check {cell params} {
    param::kit $cell $params
    set width  [param::length $cell $params W [rule::um difftap.2]]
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
        n       { set diff ndiff; set gate nfetlvt; set cut ndc; set ringkind ptap }
        p       { set diff pdiff; set gate pfetlvt; set cut pdc; set ringkind ntap }
        default { error "$cell: polarity $polarity is neither n nor p" }
    }

    set cont    [rule::nm licon.1]
    set space   [rule::nm licon.2]
    set togate  [rule::nm licon.11]
    set diffend [rule::nm licon.5c]
    set lienc   [rule::nm li.5]
    set mcon    [rule::nm ct.1]
    set mspc    [rule::nm ct.2]
    set menc    [rule::nm m1.4]
    set mend    [rule::nm m1.5]
    set polyenc [rule::nm licon.8]
    set polydir [rule::nm licon.8a]
    set endcap  [rule::nm poly.8]
    set tapgap  [rule::nm difftap.3]
    set m1space [rule::nm m1.2]
    set lispace [rule::nm li.3]

    # Poly contacts keep licon.9 from the diffusion on both polarities, so the
    # n and p rows share one height.
    set pcgap   [rule::nm licon.9]

    set region  [expr {$cont + 2 * $togate}]
    set pitch   [expr {$length + $region}]
    set xdiff   [expr {($count + 2) * $pitch + $region}]
    set half    [expr {$region / 2}]
    set strip   [expr {($mcon + 2 * $menc) / 2}]
    set pad     [expr {$mcon + 2 * $mend}]

    # vertical stack: gate bus and drain bus above, dummy ties and source bus below
    set s_top    [expr {$width - $diffend + $lienc + $mend}]
    set pc_y0    [expr {max($s_top + $m1space + $mend, $width + $pcgap)}]
    set pc_y1    [expr {$pc_y0 + $cont}]
    set bus_y0   [expr {$pc_y0 - $polydir}]
    set bus_y1   [expr {$pc_y1 + $polydir}]
    set dbus_y0  [expr {$pc_y1 + $mend + $m1space}]
    set dbus_y1  [expr {$dbus_y0 + $pad}]
    set d_bottom [expr {$diffend - $lienc - $mend}]
    set sbus_y1  [expr {$d_bottom - $m1space}]
    set sbus_y0  [expr {$sbus_y1 - $pad}]
    set dpc_y1   [expr {-$pcgap}]
    set dpc_y0   [expr {$dpc_y1 - $cont}]
    set dpoly_y0 [expr {$dpc_y0 - $polyenc}]

    # inner box of the ring, met1 of the ring sits inside its tap by menc
    set inset [expr {($ring::tap_width - $mcon) / 2 - $menc}]
    set in_x0 [expr {-$tapgap}]
    set in_x1 [expr {$xdiff + $tapgap}]
    set in_y0 [expr {min($sbus_y0 - $m1space + $inset, $dpc_y0 - max($lispace, $pcgap))}]
    set in_y1 [expr {$dbus_y1 + $m1space - $inset}]

    # diffusion
    draw::rect $diff 0 0 $xdiff $width

    # gates and dummies
    set last [expr {$count + 1}]
    for {set j 0} {$j <= $last} {incr j} {
        set gx [expr {$j * $pitch + $region}]
        set gx1 [expr {$gx + $length}]
        if {$j == 0 || $j == $last} {
            draw::rect poly $gx $dpoly_y0 $gx1 [expr {$width + $endcap}]
            set px [expr {$gx + [draw::centre $length $cont]}]
            draw::rect pc $px $dpc_y0 [expr {$px + $cont}] $dpc_y1
            if {$j == 0} {
                draw::rect li $in_x0 $dpc_y0 [expr {$px + $cont + $lienc}] $dpc_y1
            } else {
                draw::rect li [expr {$px - $lienc}] $dpc_y0 $in_x1 $dpc_y1
            }
        } else {
            draw::rect poly $gx -$endcap $gx1 $bus_y0
        }
        draw::rect $gate $gx 0 $gx1 $width
    }

    # gate bus with its contacts and li
    set bus_x0 [expr {$pitch + $region}]
    set bus_x1 [expr {$count * $pitch + $region + $length}]
    draw::rect poly $bus_x0 $bus_y0 $bus_x1 $bus_y1
    set pcs [draw::cut_row pc [expr {$bus_x0 + $polyenc}] [expr {$bus_x1 - $polyenc}] \
        $pc_y0 $cont $space]
    set gx [expr {$pitch + $half}]
    draw::rect li [expr {$gx - $mcon / 2}] $pc_y0 [expr {[lindex $pcs 2] + $lienc}] $pc_y1
    draw::rect viali [expr {$gx - $mcon / 2}] $pc_y0 [expr {$gx + $mcon / 2}] $pc_y1
    set gpin [list [expr {$gx - $pad / 2}] [expr {$pc_y0 - $mend}] \
        [expr {$gx + $pad / 2}] [expr {$pc_y1 + $mend}]]
    draw::rect m1 {*}$gpin

    # source and drain regions
    for {set i 0} {$i <= $count + 2} {incr i} {
        set cx [expr {$i * $pitch + $half}]
        set lic [draw::cut_column $cut $diffend [expr {$width - $diffend}] \
            [expr {$cx - $cont / 2}] $cont $space]
        set li_y0 [expr {[lindex $lic 1] - $lienc}]
        set li_y1 [expr {[lindex $lic 2] + $lienc}]
        draw::rect li [expr {$cx - $cont / 2}] $li_y0 [expr {$cx + $cont / 2}] $li_y1
        set mc [draw::cut_column viali $li_y0 $li_y1 [expr {$cx - $mcon / 2}] $mcon $mspc]
        if {[region_net $i $count] eq "S"} {
            draw::rect m1 [expr {$cx - $strip}] $sbus_y0 [expr {$cx + $strip}] \
                [expr {[lindex $mc 2] + $mend}]
        } else {
            draw::rect m1 [expr {$cx - $strip}] [expr {[lindex $mc 1] - $mend}] \
                [expr {$cx + $strip}] $dbus_y1
        }
    }

    # source and drain buses
    set spin [list [expr {$half - $strip}] $sbus_y0 \
        [expr {($count + 2) * $pitch + $half + $strip}] $sbus_y1]
    set dpin [list [expr {2 * $pitch + $half - $strip}] $dbus_y0 \
        [expr {$count * $pitch + $half + $strip}] $dbus_y1]
    draw::rect m1 {*}$spin
    draw::rect m1 {*}$dpin

    # pins in schematic order, the ring adds B last
    draw::pin D m1 {*}$dpin
    draw::pin G m1 {*}$gpin
    draw::pin S m1 {*}$spin
    ring::draw $ringkind $in_x0 $in_y0 $in_x1 $in_y1
}
