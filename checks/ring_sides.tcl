# ==============================================================================
# ring_sides.tcl : contact cuts along each side of a tap ring
# ==============================================================================
# A side fails where a stretch of it without a cut is as long as one cut and
# two spaces, since the rules would fit another cut there. That is 1.5 pitches
# of licon and 1.53 pitches of mcon.

set sides_dir [file dirname [file normalize [info script]]]
source [file join $sides_dir loop.tcl]
source [file join [file dirname $sides_dir] layout rules.tcl]

namespace eval sides {
    variable unit_nm 5
    variable cuts {
        licon {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont} licon.1 licon.2
        mcon  {viali}                                                  ct.1    ct.2
    }
}

proc sides::units {rule} {
    variable unit_nm
    return [expr {[rule::nm $rule] / $unit_nm}]
}

proc sides::um {units} {
    variable unit_nm
    return [format %.3f [expr {$units * $unit_nm / 1000.0}]]
}

# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------

# Longest stretch of low to high that no interval covers, as {length start}.
proc sides::longest_bare {intervals low high} {
    set longest [list 0 $low]
    set reach $low
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval start end
        if {$start - $reach > [lindex $longest 0]} {
            set longest [list [expr {$start - $reach}] $reach]
        }
        set reach [expr {max($reach, $end)}]
    }
    if {$high - $reach > [lindex $longest 0]} {
        set longest [list [expr {$high - $reach}] $reach]
    }
    return $longest
}

# The cuts that overlap a band, as intervals along the side's axis. A cut of
# a corner counts for both its sides, and the generator centres a row of cuts
# so that a corner cut may stand partly outside the band of the crossing side.
proc sides::along {boxes band axis} {
    lassign $band bx0 by0 bx1 by1
    set intervals {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x0 < $bx1 && $bx0 < $x1 && $y0 < $by1 && $by0 < $y1} {
            if {$axis eq "x"} {
                lappend intervals [list $x0 $x1]
            } else {
                lappend intervals [list $y0 $y1]
            }
        }
    }
    return $intervals
}

# ------------------------------------------------------------------------------
# All sides
# ------------------------------------------------------------------------------

# Judges the cuts along the four sides of the ring that the tap boxes form.
# Returns {pass message} or {FAIL message}, the failure naming every side
# and layer that leaves room for a cut.
proc sides::check {rects taps} {
    variable cuts
    set walls {}
    foreach layer $taps {
        if {[dict exists $rects $layer]} {
            lappend walls {*}[dict get $rects $layer]
        }
    }
    if {[llength $walls] == 0} {
        return [list FAIL "no tap is drawn"]
    }
    set hole [loop_hole $walls]
    if {$hole eq ""} {
        return [list FAIL "the tap encloses no space, so it has no sides"]
    }
    lassign [loop_bounds $walls] ox0 oy0 ox1 oy1
    lassign $hole hx0 hy0 hx1 hy1
    set sides [list \
        bottom x [list $ox0 $oy0 $ox1 $hy0] $ox0 $ox1 \
        top    x [list $ox0 $hy1 $ox1 $oy1] $ox0 $ox1 \
        left   y [list $ox0 $oy0 $hx0 $oy1] $oy0 $oy1 \
        right  y [list $hx1 $oy0 $ox1 $oy1] $oy0 $oy1]

    set failures {}
    set longest {}
    foreach {layer names size space} $cuts {
        set boxes {}
        foreach name $names {
            if {[dict exists $rects $name]} {
                lappend boxes {*}[dict get $rects $name]
            }
        }
        set room  [expr {[units $size] + 2 * [units $space]}]
        set worst 0
        foreach {side axis band low high} $sides {
            lassign [longest_bare [along $boxes $band $axis] $low $high] length start
            if {$length >= $room} {
                lappend failures "the $side side has no $layer over [um $length] um from\
                    $axis [um $start] um, room for a cut from [um $room] um"
            }
            set worst [expr {max($worst, $length)}]
        }
        lappend longest "[um $worst] um of $layer against [um $room] um"
    }
    if {[llength $failures] > 0} {
        return [list FAIL [join $failures {; }]]
    }
    return [list pass "cuts along all four sides, longest stretch without a cut\
        [join $longest { and }]"]
}
