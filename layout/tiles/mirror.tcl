# ==============================================================================
# mirror.tcl : interdigitated lvt mirror with weighted legs
# ==============================================================================

namespace eval mirror {}

# LEGS lists the leg weights, the reference leg first. A leg of weight w
# takes w units on each side of the centre, four fingers a weight. DIODE 0
# brings the reference leg's drain out on D0, so that a cascode outside can
# stand between it and the gate.
proc mirror::size {cell params} {
    set size  [row::finger_size $cell $params]
    set diode 1
    if {[dict exists $params DIODE]} {
        set diode [param::count $cell $params DIODE 0]
        if {$diode > 1} {
            error "$cell: parameter DIODE = $diode is neither 0 nor 1"
        }
    }
    return [dict replace $size LEGS [param::weights $cell $params LEGS 2] DIODE $diode]
}

# fingers of the reference leg as M0 and of output leg k as Mk
proc mirror::values {cell params} {
    set size   [size $cell $params]
    set values [dict remove $params LEGS DIODE]
    set index  0
    foreach weight [dict get $size LEGS] {
        dict set values M$index [expr {4 * $weight}]
        incr index
    }
    return $values
}

proc mirror::pins {cell params} {
    set size [size $cell $params]
    set pins G
    set legs [llength [dict get $size LEGS]]
    set first [dict get $size DIODE]
    for {set index $first} {$index < $legs} {incr index} {
        lappend pins D$index
    }
    return [concat $pins S B]
}

proc mirror::build {cell polarity params} {
    set size    [size $cell $params]
    set names   {}
    set devices [dict create]
    set index   0
    foreach weight [dict get $size LEGS] {
        set drain [expr {$index == 0 && [dict get $size DIODE] ? "G" : "D$index"}]
        lappend names leg$index
        dict set devices leg$index [dict create gate G side top drain $drain]
        incr index
    }
    set units [row::interleave $names [dict get $size LEGS]]
    set box   [row::draw $polarity [dict get $size W] [dict get $size L] $units $devices]
    ring::draw [row::ring_kind $polarity] {*}$box
}
