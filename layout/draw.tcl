# ==============================================================================
# draw.tcl : painting primitives on the 5 nm grid
# ==============================================================================
# Every coordinate is an integer in nanometres. Magic's internal unit for
# sky130A is 5 nm once the grid is scaled by 1 2.

namespace eval draw {
    variable unit 5
}

# ------------------------------------------------------------------------------
# Boxes and paint
# ------------------------------------------------------------------------------

proc draw::internal {value} {
    variable unit
    if {![string is integer -strict $value] || $value % $unit != 0} {
        error "coordinate $value nm is off the $unit nm grid"
    }
    return [expr {$value / $unit}]
}

proc draw::area {x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty box $x0 $y0 $x1 $y1"
    }
    magic::box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
}

proc draw::rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    magic::paint $layer
}

proc draw::pin {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    magic::label $name c $layer
    magic::port make
}

# ------------------------------------------------------------------------------
# Grid arithmetic
# ------------------------------------------------------------------------------

# largest count of cuts of a given size and space that fit in a length
proc draw::fit {length size space} {
    set count [expr {($length + $space) / ($size + $space)}]
    return [expr {max($count, 0)}]
}

# offset that centres a span inside a length, rounded down to the grid
proc draw::centre {length span} {
    variable unit
    set offset [expr {($length - $span) / 2}]
    return [expr {$offset - $offset % $unit}]
}

# ------------------------------------------------------------------------------
# Cut rows
# ------------------------------------------------------------------------------

# Square cuts centred between low and high along one axis, with their other
# edge at base. Returns {count first_edge last_edge} along the axis.
proc draw::cuts {axis layer low high base size space} {
    set count [fit [expr {$high - $low}] $size $space]
    if {$count < 1} {
        error "no $layer cut fits between $low and $high"
    }
    set span  [expr {$count * ($size + $space) - $space}]
    set first [expr {$low + [centre [expr {$high - $low}] $span]}]
    set edge  $first
    for {set i 0} {$i < $count} {incr i} {
        if {$axis eq "x"} {
            rect $layer $edge $base [expr {$edge + $size}] [expr {$base + $size}]
        } else {
            rect $layer $base $edge [expr {$base + $size}] [expr {$edge + $size}]
        }
        incr edge [expr {$size + $space}]
    }
    return [list $count $first [expr {$edge - $space}]]
}

proc draw::cut_row {layer x0 x1 y0 size space} {
    return [cuts x $layer $x0 $x1 $y0 $size $space]
}

proc draw::cut_column {layer y0 y1 x0 size space} {
    return [cuts y $layer $y0 $y1 $x0 $size $space]
}
