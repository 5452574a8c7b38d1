# ==============================================================================
# finger.tcl : lvt finger row with end dummies in a tap ring
# ==============================================================================

namespace eval finger {}

# Both polarities keep the pfet lvt minimum length of poly.1b, which is also
# the shortest length the kit models for pfet_01v8_lvt.
proc finger::size {cell params} {
    set width  [param::length $cell $params W [rule::um diff/tap.2]]
    set length [param::length $cell $params L [rule::um poly.1b]]
    set count  [param::count  $cell $params NF 2]
    if {$count % 2 != 0} {
        error "$cell: parameter NF = $count is odd, and the row needs source regions at both ends"
    }
    return [dict create W $width L $length NF $count]
}

proc finger::check {cell params} {
    param::kit $cell $params
    return [size $cell $params]
}

proc finger::values {cell params} {
    size $cell $params
    return $params
}

proc finger::pins {cell params} {
    return {D G S B}
}

proc finger::build {cell polarity params} {
    set size  [check $cell $params]
    set units [lrepeat [expr {[dict get $size NF] / 2}] M]
    set box   [row::draw $polarity [dict get $size W] [dict get $size L] $units \
        {M {gate G side top drain D}}]
    ring::draw [row::ring_kind $polarity] {*}$box
}
