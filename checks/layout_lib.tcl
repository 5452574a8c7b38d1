# ==============================================================================
# layout_lib.tcl : finger rows, centroids and guard ring of flat tiles
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] ring_sides.tcl]

namespace eval layout {
    variable unit_nm      5
    variable limit_units  1
    variable diffusions   {ndiff pdiff ndiffc pdiffc mvndiff mvpdiff mvndiffc mvpdiffc}
    variable gates        {nmos pmos nmoslvt pmoslvt pmosmvt pmoshvt nnmos mvnmos mvpmos mvnnmos}
    variable taps         {psubdiff psubdiffcont nsubdiff nsubdiffcont
                           mvpsubdiff mvpsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable resistors    {ppolyres}
}

# ------------------------------------------------------------------------------
# Boxes
# ------------------------------------------------------------------------------

proc layout::boxes {rects layers} {
    set boxes {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend boxes {*}[dict get $rects $layer]
        }
    }
    return $boxes
}

proc layout::device_boxes {rects} {
    variable diffusions
    variable gates
    variable resistors
    return [boxes $rects [concat $diffusions $gates $resistors]]
}

proc layout::holds {boxes x y} {
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x0 <= $x && $x < $x1 && $y0 <= $y && $y < $y1} {
            return 1
        }
    }
    return 0
}

# index of the piece that holds the first grid cell of a finger's gate, or -1
proc layout::piece_of {pieces finger} {
    set x [expr {[dict get $finger x] + 0.5}]
    set y [expr {[dict get $finger y] + 0.5}]
    for {set index 0} {$index < [llength $pieces]} {incr index} {
        if {[holds [lindex $pieces $index] $x $y]} {
            return $index
        }
    }
    return -1
}

proc layout::root {parents index} {
    upvar 1 $parents parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Connected pieces of a set of boxes, each a list of boxes, lowest first. Boxes
# that share an edge or overlap connect, boxes that meet at a corner do not.
proc layout::pieces {boxes} {
    set boxes [lsort -integer -index 0 $boxes]
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $boxes $j] a0 b0 a1 b1
            if {$a0 > $x1} {
                break
            }
            if {($a0 < $x1 && $x0 < $a1 && $b0 <= $y1 && $y0 <= $b1)
                    || ($b0 < $y1 && $y0 < $b1 && $a0 <= $x1 && $x0 <= $a1)} {
                set parent([root parent $i]) [root parent $j]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] [lindex $boxes $i]
    }
    set pieces {}
    foreach group [dict values $groups] {
        lassign [loop_bounds $group] x0 y0
        lappend pieces [list $y0 $x0 $group]
    }
    set sorted {}
    foreach piece [lsort -integer -index 0 [lsort -integer -index 1 $pieces]] {
        lappend sorted [lindex $piece 2]
    }
    return $sorted
}

# ------------------------------------------------------------------------------
# Extracted fingers
# ------------------------------------------------------------------------------

# One finger from the words of an .ext device line, as a dict of kind, model,
# gate lower left x y, l and w in internal units, body, gate and the sorted
# pair of diffusion nets. A resistor segment reads the same way, with its own
# body node as the gate and its two heads as the terminals.
proc layout::finger_of {words} {
    if {[lindex $words 0] ne "device"} {
        error "a [lindex $words 0] record is not a device line"
    }
    set class [lindex $words 1]
    if {$class in {msubckt mosfet asymmetric}} {
        set kind transistor
    } elseif {$class eq "rsubckt"} {
        set kind resistor
    } else {
        error "device class $class is neither a transistor nor a resistor"
    }
    set model [lindex $words 2]
    set corner [lrange $words 3 6]
    if {[llength $corner] != 4} {
        error "the device has no gate corner"
    }
    foreach value $corner {
        if {![string is integer -strict $value]} {
            error "gate corner $corner is not numeric"
        }
    }
    set rest [lrange $words 7 end]
    set params [dict create]
    while {[llength $rest] > 0 && [regexp {^([A-Za-z_]\w*)=(\S+)$} [lindex $rest 0] -> name value]} {
        dict set params $name $value
        set rest [lrange $rest 1 end]
    }
    # A fixed-width resistor model gives no w, so the width is the length of
    # a head. Magic merges two heads on one net into the first terminal, with
    # both lengths, and gives the second a length of 0.
    if {$class in {mosfet asymmetric}} {
        set rest [lassign $rest l w]
    } elseif {[dict exists $params l] && [dict exists $params w]} {
        set l [dict get $params l]
        set w [dict get $params w]
    } elseif {$kind eq "resistor" && [dict exists $params l]} {
        set l [dict get $params l]
        set w [lindex $rest 5]
        if {[lindex $rest 8] eq "0" && [lindex $rest 4] eq [lindex $rest 7]
                && [string is integer -strict $w] && $w % 2 == 0} {
            set w [expr {$w / 2}]
        }
    } else {
        error "the device gives no l and w"
    }
    foreach value [list $l $w] {
        if {![string is integer -strict $value] || $value <= 0} {
            error "l = $l and w = $w are not lengths in internal units"
        }
    }

    # substrate, then name, length and attributes of the gate and each terminal
    if {[llength $rest] != 10} {
        error "a finger has a body, a gate and two diffusion terminals"
    }
    set nets {}
    foreach index {0 1 4 7} {
        set word [lindex $rest $index]
        if {![regexp {^"([^"]+)"$} $word -> net]} {
            error "net name $word is not quoted"
        }
        lappend nets $net
    }
    lassign $nets body gate first second
    return [dict create kind $kind model $model x [lindex $corner 0] y [lindex $corner 1] \
        l $l w $w body $body gate $gate terminals [lsort [list $first $second]]]
}

# every device line of an .ext file as a finger, or an error naming the line
proc layout::ext_fingers {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set fingers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        if {[lindex $words 0] ni {device fet}} {
            continue
        }
        if {[catch {finger_of $words} finger]} {
            error "[file tail $path] line $number is not a finger: $finger"
        }
        lappend fingers $finger
    }
    return $fingers
}

# Tied off means the gate sits on the body, or on the one net of both sides.
# A resistor segment is tied off when both its heads are on one net.
proc layout::is_dummy {finger} {
    dict with finger {
        lassign $terminals first second
        if {$kind eq "resistor"} {
            return [expr {$first eq $second}]
        }
        return [expr {$gate eq $body || ($gate eq $first && $gate eq $second)}]
    }
}

proc layout::device_key {finger} {
    return [list [dict get $finger model] [dict get $finger gate] [dict get $finger terminals]]
}

# Names each device key as gate/terminal, the terminal being the diffusion net
# that no other device and no dummy touches.
proc layout::device_names {fingers} {
    set users [dict create]
    foreach finger $fingers {
        set owner [expr {[is_dummy $finger] ? "dummy" : [device_key $finger]}]
        foreach net [lsort -unique [dict get $finger terminals]] {
            dict lappend users $net $owner
        }
    }
    set names [dict create]
    set taken {}
    foreach finger $fingers {
        if {[is_dummy $finger]} {
            continue
        }
        set key [device_key $finger]
        if {[dict exists $names $key]} {
            continue
        }
        lassign $key model gate terminals
        set own {}
        foreach net [lsort -unique $terminals] {
            if {[llength [lsort -unique [dict get $users $net]]] == 1} {
                lappend own $net
            }
        }
        if {[llength $own] != 1} {
            set own [lsort -unique $terminals]
        }
        set name $gate/[join $own +]
        if {$name in $taken} {
            set name "$name ($model)"
        }
        lappend taken $name
        dict set names $key $name
    }
    return $names
}

# ------------------------------------------------------------------------------
# Gates in the layout
# ------------------------------------------------------------------------------

# Gives each finger the axis its length lies along, read from the gate piece
# that holds its lower left corner, or from the resistor body for a resistor
# segment. Every gate and every body piece must hold one device.
proc layout::annotate {rects fingers} {
    variable gates
    variable resistors
    set pieces(transistor) [pieces [boxes $rects $gates]]
    set pieces(resistor)   [pieces [boxes $rects $resistors]]
    set drawn(transistor)  gates
    set drawn(resistor)    "resistor bodies"
    foreach kind {transistor resistor} {
        set count [llength [lsearch -all -exact [lmap finger $fingers {dict get $finger kind}] $kind]]
        if {[llength $pieces($kind)] != $count} {
            error "the layout draws [llength $pieces($kind)] $drawn($kind) and the extraction\
                gives $count ${kind}s"
        }
    }
    set annotated {}
    foreach finger $fingers {
        dict with finger {}
        set found [piece_of $pieces($kind) $finger]
        if {$found < 0} {
            error "the $kind at $x $y has no [lindex $drawn($kind) 0] drawn under its corner"
        }
        if {[info exists used($kind,$found)]} {
            error "the ${kind}s at $used($kind,$found) and $x $y share one piece"
        }
        set used($kind,$found) "$x $y"
        lassign [loop_bounds [lindex $pieces($kind) $found]] x0 y0 x1 y1
        set across [expr {$x1 - $x0}]
        set along  [expr {$y1 - $y0}]
        if {$across == $l && $along == $w} {
            dict set finger axis x
        } elseif {$across == $w && $along == $l} {
            dict set finger axis y
        } else {
            error "the $kind at $x $y is $across by $along, not l = $l by w = $w"
        }
        lappend annotated $finger
    }
    return $annotated
}

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

proc layout::gate_centre {finger} {
    dict with finger {
        if {$axis eq "x"} {
            return [list [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0}]]
        }
        return [list [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]]
    }
}

# The tile centroid comes from the device diffusion and gates alone, as the
# ring and the wiring need not be symmetric about the devices.
proc layout::tile_centre {rects} {
    lassign [loop_bounds [device_boxes $rects]] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# device name -> {x y} of its gate-area-weighted centre
proc layout::device_centroids {fingers} {
    set names [device_names $fingers]
    set sums [dict create]
    foreach finger $fingers {
        if {[is_dummy $finger] || [dict get $finger kind] ne "transistor"} {
            continue
        }
        set name [dict get $names [device_key $finger]]
        set area [expr {double([dict get $finger l]) * [dict get $finger w]}]
        lassign [gate_centre $finger] cx cy
        if {![dict exists $sums $name]} {
            dict set sums $name {0.0 0.0 0.0}
        }
        lassign [dict get $sums $name] ax ay total
        dict set sums $name [list [expr {$ax + $area * $cx}] [expr {$ay + $area * $cy}] \
            [expr {$total + $area}]]
    }
    set centroids [dict create]
    dict for {name sum} $sums {
        lassign $sum ax ay total
        dict set centroids $name [list [expr {$ax / $total}] [expr {$ay / $total}]]
    }
    return $centroids
}

# list of {name error} with the error max(|dx|, |dy|) in internal units
proc layout::centroid_errors {centroids centre} {
    lassign $centre xc yc
    set errors {}
    dict for {name point} $centroids {
        lassign $point x y
        lappend errors [list $name [expr {max(abs($x - $xc), abs($y - $yc))}]]
    }
    return $errors
}

# Largest error, and on a tie the first name in sort order, so that the answer
# does not depend on the order of the list.
proc layout::worst_device {errors} {
    if {[llength $errors] == 0} {
        error "no device to compare"
    }
    set worst ""
    foreach entry $errors {
        lassign $entry name error
        if {$worst eq ""} {
            set worst $entry
            continue
        }
        lassign $worst worst_name worst_error
        if {$error > $worst_error || ($error == $worst_error && [string compare $name $worst_name] < 0)} {
            set worst $entry
        }
    }
    return $worst
}

proc layout::nm {units} {
    variable unit_nm
    return [format %g [expr {$units * $unit_nm}]]
}

proc layout::check_centroid {rects fingers} {
    variable limit_units
    set centroids [device_centroids $fingers]
    if {[dict size $centroids] == 0} {
        set segments [llength [lsearch -all -exact [lmap finger $fingers {dict get $finger kind}] resistor]]
        if {$segments > 0} {
            return [list pass "no transistor to match, $segments resistor segments are judged by dummies and ring"]
        }
        return [list pass "no device"]
    }
    set errors [centroid_errors $centroids [tile_centre $rects]]
    lassign [worst_device $errors] name error
    set count [dict size $centroids]
    set limit [nm $limit_units]
    if {$error > $limit_units + 1e-9} {
        return [list FAIL "$name lies [nm $error] nm from the tile centroid, over the $limit nm limit"]
    }
    set devices [expr {$count == 1 ? "1 device" : "$count devices"}]
    return [list pass "worst $name [nm $error] nm from the tile centroid, limit $limit nm, $devices"]
}

# ------------------------------------------------------------------------------
# Finger rows and end dummies
# ------------------------------------------------------------------------------

# Transistor rows are the pieces of diffusion and gate. Resistor segments
# form one row when they lie along one axis and their lengths overlap.
proc layout::finger_rows {rects fingers} {
    variable diffusions
    variable gates
    set pieces [pieces [boxes $rects [concat $diffusions $gates]]]
    set members [dict create]
    set segments {}
    foreach finger $fingers {
        dict with finger {}
        if {$kind eq "resistor"} {
            lappend segments $finger
            continue
        }
        set found [piece_of $pieces $finger]
        if {$found < 0} {
            error "the finger at $x $y lies in no row"
        }
        dict lappend members $found $finger
    }
    set rows {}
    for {set index 0} {$index < [llength $pieces]} {incr index} {
        if {[dict exists $members $index]} {
            lappend rows [dict get $members $index]
        }
    }

    set groups {}
    foreach segment $segments {
        dict with segment {}
        set low  [expr {$axis eq "y" ? $y : $x}]
        set high [expr {$low + $l}]
        set joined 0
        for {set index 0} {$index < [llength $groups]} {incr index} {
            lassign [lindex $groups $index] group_axis group_low group_high members
            if {$group_axis eq $axis && $low < $group_high && $group_low < $high} {
                lappend members $segment
                lset groups $index [list $axis [expr {min($low, $group_low)}] \
                    [expr {max($high, $group_high)}] $members]
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend groups [list $axis $low $high [list $segment]]
        }
    }
    foreach group $groups {
        lappend rows [lindex $group 3]
    }
    return $rows
}

proc layout::check_dummies {rects fingers} {
    if {[llength $fingers] == 0} {
        return [list pass "no finger and no resistor segment"]
    }
    set rows  [finger_rows $rects $fingers]
    set names [device_names $fingers]

    set problems {}
    set ends 0
    set number 0
    foreach row $rows {
        incr number
        set axes [lsort -unique [lmap finger $row {dict get $finger axis}]]
        set kinds [lsort -unique [lmap finger $row {dict get $finger kind}]]
        if {[llength $axes] != 1} {
            lappend problems "row $number holds gates along both axes"
            continue
        }

        # transistors line up along their gate length, resistors across it
        set across [expr {$kinds eq "resistor"}]
        if {($axes eq "x") != $across} {
            set coordinate 0
            set sides {left right}
        } else {
            set coordinate 1
            set sides {bottom top}
        }
        set ordered [lsort -real -index 0 [lmap finger $row {
            list [lindex [gate_centre $finger] $coordinate] $finger
        }]]
        foreach side $sides finger [list [lindex $ordered 0 1] [lindex $ordered end 1]] {
            if {[is_dummy $finger]} {
                incr ends
                continue
            }
            lassign [dict get $finger terminals] first second
            if {[dict get $finger kind] eq "resistor"} {
                lappend problems "row $number ends on the $side in active segment between\
                    $first and $second"
            } elseif {$first eq $second} {
                lappend problems "row $number: the $side end finger has its gate on net\
                    [dict get $finger gate] and is not tied off"
            } else {
                lappend problems "row $number ends on the $side in active finger\
                    [dict get $names [device_key $finger]]"
            }
        }
    }
    if {[llength $problems] > 0} {
        return [list FAIL [join $problems "; "]]
    }
    set rows_text [expr {[llength $rows] == 1 ? "1 row" : "[llength $rows] rows"}]
    set segments [llength [lsearch -all -exact [lmap finger $fingers {dict get $finger kind}] resistor]]
    set counts {}
    if {[llength $fingers] > $segments} {
        lappend counts "[expr {[llength $fingers] - $segments}] fingers"
    }
    if {$segments > 0} {
        lappend counts "$segments resistor segments"
    }
    return [list pass "$ends tied-off ends on $rows_text of [join $counts { and }]"]
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

proc layout::um {units} {
    variable unit_nm
    return [format %.3f [expr {$units * $unit_nm / 1000.0}]]
}

proc layout::check_ring {rects} {
    variable taps
    set walls [boxes $rects $taps]
    if {[llength $walls] == 0} {
        return [list FAIL "no guard ring, no tap is drawn"]
    }
    set pieces [pieces $walls]
    if {[llength $pieces] != 1} {
        set corners [lmap piece $pieces {
            lassign [loop_bounds $piece] x0 y0
            list [um $x0] [um $y0]
        }]
        return [list FAIL "the guard ring is in [llength $pieces] pieces, from\
            [join $corners {, }] um"]
    }
    set devices [device_boxes $rects]
    if {[llength $devices] == 0} {
        set escape [loop_escape $walls]
        if {[regexp {^(-?\d+) (-?\d+)$} $escape -> x y]} {
            return [list FAIL "the guard ring does not enclose the tile centre, which reaches\
                the outside near [um $x] [um $y] um"]
        } elseif {$escape ne ""} {
            return [list FAIL "the guard ring does not enclose the tile centre, it covers $escape"]
        }
        set enclosed "one tap piece encloses the tile centre"
    } else {
        set reached [loop_reach $walls $devices]
        if {$reached ne ""} {
            lassign $reached x y
            return [list FAIL "the guard ring is open, device diffusion near [um $x] [um $y] um\
                reaches the outside"]
        }
        set enclosed "one tap piece encloses every device"
    }

    # contacts along the sides
    lassign [sides::check $rects $taps] status message
    if {$status ne "pass"} {
        return [list FAIL "the guard ring is not strapped along its sides, $message"]
    }
    return [list pass "$enclosed, $message"]
}

# ------------------------------------------------------------------------------
# All properties
# ------------------------------------------------------------------------------

# Reads a flattened .mag and its .ext and returns {property status message}
# for centroid, dummies and ring. Without a usable extraction the first two
# fail with the reason, and the ring is judged from the layout alone.
proc layout::findings {mag ext} {
    set rects [dict remove [mag_rects $mag] checkpaint]
    if {[dict size $rects] == 0} {
        error "[file tail $mag] holds no paint"
    }
    set scale [mag_scale $mag]
    if {$scale ne "1 2"} {
        error "[file tail $mag] has magscale $scale, not the 5 nm grid of magscale 1 2"
    }

    set results {}
    if {![file readable $ext]} {
        set fingers "Magic wrote no extraction [file tail $ext]"
        set usable 0
    } else {
        set usable [expr {![catch {annotate $rects [ext_fingers $ext]} fingers]}]
    }
    foreach property {centroid dummies} {
        if {!$usable} {
            lappend results [list $property FAIL "extraction: $fingers"]
        } elseif {[catch {check_$property $rects $fingers} verdict]} {
            lappend results [list $property FAIL "the check stopped: $verdict"]
        } else {
            lappend results [list $property {*}$verdict]
        }
    }
    if {[catch {check_ring $rects} verdict]} {
        lappend results [list ring FAIL "the guard ring check stopped: $verdict"]
    } else {
        lappend results [list ring {*}$verdict]
    }
    return $results
}

proc layout::mag_scale {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)\s*$} $text -> numerator denominator]} {
        return "$numerator $denominator"
    }
    return "1 1"
}
