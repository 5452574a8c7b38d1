# ==============================================================================
# xpair.tcl : cross-coupled lvt keeper pair in a guard ring
# ==============================================================================

namespace eval xpair {}

# The gate of each device is the drain of the other. A drives DA from gate DB
# on the top bus, and B drives DB from gate DA on the bottom bus, which rises
# to the lowest drain bus on met2.
proc xpair::size {cell params} {
    return [pair::size $cell $params]
}

proc xpair::values {cell params} {
    return [pair::values $cell $params]
}

proc xpair::pins {cell params} {
    return {DA DB S B}
}

proc xpair::build {cell polarity params} {
    pair::draw_abba $cell $polarity $params {
        A {gate DB side top    drain DA}
        B {gate DA side bottom drain DB}
    }
}
