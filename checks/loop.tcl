# ==============================================================================
# loop.tcl : layout rectangles and closed-loop test
# ==============================================================================

# rectangles of a flat .mag file as a dict of layer -> {x0 y0 x1 y1 ...}
proc mag_rects {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        error "[file tail $path] does not start as a Magic layout"
    }
    set rects [dict create]
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[string match "rect *" $line]} {
            set values [lrange $line 1 end]
            if {[llength $values] != 4 || $layer eq ""} {
                error "[file tail $path] line $number is not a rectangle: $line"
            }
            foreach value $values {
                if {![string is integer -strict $value]} {
                    error "[file tail $path] line $number is not a rectangle: $line"
                }
            }
            dict lappend rects $layer $values
        }
    }
    return $rects
}

# lower left and upper right corners of the bounding box of a set of boxes
proc loop_bounds {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Tells whether the centre of the bounding box of a set of boxes is enclosed.
# Returns "" when it is, or the grid point near the centre that a fill from
# outside reached.
proc loop_escape {boxes} {
    lassign [loop_bounds $boxes] xmin ymin xmax ymax
    set xc [expr {($xmin + $xmax) / 2}]
    set yc [expr {($ymin + $ymax) / 2}]
    set centre [list $xc $yc [expr {$xc + 1}] [expr {$yc + 1}]]
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x0 <= $xc && $xc < $x1 && $y0 <= $yc && $yc < $y1} {
            return "the centre, which is covered"
        }
    }
    return [loop_reach $boxes [list $centre]]
}

# Compressed grid of a set of boxes, one step wider than their bounds on each
# side. Returns the sorted x and y grid lines.
proc loop_grid {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    lassign [loop_bounds $boxes] xmin ymin xmax ymax
    set xs [lsort -integer -unique [concat $xs [expr {$xmin - 1}] [expr {$xmax + 1}]]]
    set ys [lsort -integer -unique [concat $ys [expr {$ymin - 1}] [expr {$ymax + 1}]]]
    return [list $xs $ys]
}

# Flood fills the space between walls from the outer corner of a grid. Fills
# the caller's arrays column and line, from grid line to index, and covered
# and reached, keyed by the cell indices i,j.
proc loop_flood {walls xs ys} {
    upvar 1 column column line line covered covered reached reached
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set line($y) $index
        incr index
    }

    # walls
    foreach box $walls {
        lassign $box x0 y0 x1 y1
        for {set i $column($x0)} {$i < $column($x1)} {incr i} {
            for {set j $line($y0)} {$j < $line($y1)} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    # fill, the queue is read by index to stay linear
    set queue [list 0 0]
    set head 0
    set reached(0,0) 1
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                continue
            }
            if {![info exists reached($a,$b)] && ![info exists covered($a,$b)]} {
                set reached($a,$b) 1
                lappend queue $a $b
            }
        }
    }
}

# Tells whether a fill from outside the walls reaches any target box. Returns
# "" when none is reached, or the lower left corner of the first reached grid
# cell of the first target box that is.
proc loop_reach {walls targets} {
    lassign [loop_grid [concat $walls $targets]] xs ys
    loop_flood $walls $xs $ys
    foreach box $targets {
        lassign $box x0 y0 x1 y1
        for {set i $column($x0)} {$i < $column($x1)} {incr i} {
            for {set j $line($y0)} {$j < $line($y1)} {incr j} {
                if {[info exists reached($i,$j)]} {
                    return "[lindex $xs $i] [lindex $ys $j]"
                }
            }
        }
    }
    return ""
}

# Bounding box of the space that the walls enclose, the cells that are neither
# covered nor reached from outside, or "" when they enclose none.
proc loop_hole {walls} {
    lassign [loop_grid $walls] xs ys
    loop_flood $walls $xs $ys
    set box {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[info exists covered($i,$j)] || [info exists reached($i,$j)]} {
                continue
            }
            set cell [list [lindex $xs $i] [lindex $ys $j] \
                [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
            if {$box eq ""} {
                set box $cell
            } else {
                set box [loop_bounds [list $box $cell]]
            }
        }
    }
    return $box
}
