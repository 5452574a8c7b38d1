# ==============================================================================
# pair.tcl : ABBA common-centroid lvt pair in a guard ring
# ==============================================================================

namespace eval pair {}

# U is the count of units of each device, two fingers around a drain each.
proc pair::size {cell params} {
    set units [param::even $cell $params U 2 "ABBA order needs an even count of units"]
    return [dict replace [row::finger_size $cell $params] U $units]
}

proc pair::values {cell params} {
    set size [size $cell $params]
    return [dict merge $params [dict create NF [expr {2 * [dict get $size U]}]]]
}

proc pair::pins {cell params} {
    return {DA DB GA GB S B}
}

# devices A and B in ABBA order inside their ring
proc pair::draw_abba {cell polarity params devices} {
    set size [size $cell $params]
    set box  [row::draw $polarity [dict get $size W] [dict get $size L] \
        [row::abba [dict get $size U]] $devices]
    ring::draw [row::ring_kind $polarity] {*}$box
}

proc pair::build {cell polarity params} {
    draw_abba $cell $polarity $params {
        A {gate GA side top    drain DA}
        B {gate GB side bottom drain DB}
    }
}
