# ==============================================================================
# follower.tcl : three matched native source followers
# ==============================================================================

namespace eval follower {}

# The kit models nfet_03v3_nvt only for L from 0.5 to 0.9 um. U is the count
# of units of each follower, half of them on each side of the centre.
proc follower::size {cell params} {
    set width  [param::length $cell $params W [rule::um diff/tap.2]]
    set length [param::length $cell $params L 0.5 0.9]
    set units  [param::even $cell $params U 2 "the units of each follower are split about the centre"]
    return [dict create W $width L $length U $units]
}

proc follower::values {cell params} {
    set size [size $cell $params]
    return [dict merge $params [dict create NF [expr {2 * [dict get $size U]}]]]
}

proc follower::pins {cell params} {
    return {S1 S2 S3 G1 G2 G3 D B}
}

# The followers share their drain D in the common regions, and each source
# takes the region between its two fingers. Every finger is contacted over
# the diffusion, because three gate nets cannot share two poly buses.
proc follower::build {cell polarity params} {
    set size  [size $cell $params]
    set half  [expr {[dict get $size U] / 2}]
    set units [row::interleave {F1 F2 F3} [list $half $half $half]]
    set box   [row::draw $polarity [dict get $size W] [dict get $size L] $units {
            F1 {gate G1 side finger drain S1}
            F2 {gate G2 side finger drain S2}
            F3 {gate G3 side finger drain S3}
        } D]
    ring::draw [row::ring_kind $polarity] {*}$box
}
