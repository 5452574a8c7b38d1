# ==============================================================================
# finger.tcl : lvt finger row with end dummies in a tap ring
# ==============================================================================

namespace eval finger {}

proc finger::size {cell params} {
    set count [param::even $cell $params NF 2 "the row needs source regions at both ends"]
    return [dict replace [row::finger_size $cell $params] NF $count]
}

proc finger::pins {cell params} {
    return {D G S B}
}

proc finger::build {cell polarity params} {
    set size  [size $cell $params]
    set units [lrepeat [expr {[dict get $size NF] / 2}] M]
    set box   [row::draw $polarity [dict get $size W] [dict get $size L] $units \
        {M {gate G side top drain D}}]
    ring::draw [row::ring_kind $polarity] {*}$box
}
