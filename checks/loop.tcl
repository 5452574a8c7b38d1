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

# Flood fills the space of a set of boxes from the centre of their bounding
# box on a compressed grid. Returns "" when the space around the centre is
# enclosed, or the point where the fill reached the outside.
proc loop_escape {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]
    set xc [expr {($xmin + $xmax) / 2.0}]
    set yc [expr {($ymin + $ymax) / 2.0}]
    set xs [lsort -integer -unique [concat $xs [expr {$xmin - 1}] [expr {$xmax + 1}]]]
    set ys [lsort -integer -unique [concat $ys [expr {$ymin - 1}] [expr {$ymax + 1}]]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set i0 [lsearch -exact -integer -sorted $xs $x0]
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set j0 [lsearch -exact -integer -sorted $ys $y0]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    set start ""
    for {set i 0} {$i < $nx && $start eq ""} {incr i} {
        if {[lindex $xs $i] <= $xc && $xc < [lindex $xs [expr {$i + 1}]]} {
            for {set j 0} {$j < $ny} {incr j} {
                if {[lindex $ys $j] <= $yc && $yc < [lindex $ys [expr {$j + 1}]]} {
                    set start [list $i $j]
                    break
                }
            }
        }
    }
    if {$start eq "" || [info exists covered([join $start ,])]} {
        return "the centre, which is covered"
    }

    set queue [list $start]
    set seen([join $start ,]) 1
    while {[llength $queue] > 0} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            return "[lindex $xs $i] [lindex $ys $j]"
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {![info exists seen($key)] && ![info exists covered($key)]} {
                set seen($key) 1
                lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
            }
        }
    }
    return ""
}
