# ==============================================================================
# curve.tcl : ring frequency against control current, from the study
# ==============================================================================

namespace eval curve {
    variable columns {corner vdd current_ua freq_mhz started}
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Study values are converted with scan and never handed to expr as text, as
# expr reads 010 as octal 8 and accepts 0x10.
proc curve::decimal {text} {
    set pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    if {![regexp $pattern $text] || [scan $text %g value] != 1
            || $value in {Inf -Inf}} {
        error "'$text' is not a number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Reading the study
# ------------------------------------------------------------------------------

# whole text of a file, or an error that names it
proc curve::text {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot be read"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read, $channel"
    }
    # Inside the namespace read is curve::read, so the core command is called
    # as ::read.
    set code [catch {::read $channel} text]
    close $channel
    if {$code} {
        error "$path: cannot be read, $text"
    }
    return $text
}

proc curve::read {path} {
    variable columns
    set text [text $path]

    set number 0
    set header {}
    set curves {}
    set seen {}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set where "$path line $number"
        set fields [lmap field [split $line ,] {string trim $field}]

        # header
        if {$header eq ""} {
            foreach name $fields {
                if {$name ni $columns} {
                    error "$where: unknown column '$name'"
                }
                if {[dict exists $header $name]} {
                    error "$where: column $name appears twice"
                }
                dict set header $name [dict size $header]
            }
            foreach name $columns {
                if {![dict exists $header $name]} {
                    error "$where: header lacks column $name"
                }
            }
            set header_line $number
            continue
        }

        # row
        if {[llength $fields] != [dict size $header]} {
            error "$where: [llength $fields] fields, the header has [dict size $header]"
        }
        set row {}
        foreach name $columns {
            dict set row $name [lindex $fields [dict get $header $name]]
        }
        set corner [dict get $row corner]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $corner]} {
            error "$where: corner '$corner' is not a name"
        }
        foreach name {vdd current_ua freq_mhz} {
            if {[catch {decimal [dict get $row $name]} value]} {
                error "$where: $name $value"
            }
            set $name $value
        }
        set started [dict get $row started]
        if {$started ni {0 1}} {
            error "$where: started '$started' is not 0 or 1"
        }
        if {$vdd <= 0} {
            error "$where: vdd [dict get $row vdd] is not positive"
        }
        if {$current_ua < 0} {
            error "$where: current_ua [dict get $row current_ua] is negative"
        }
        if {$started && $freq_mhz <= 0} {
            error "$where: a started point has freq_mhz [dict get $row freq_mhz]"
        }
        if {!$started && $freq_mhz != 0} {
            error "$where: a point that did not start has freq_mhz\
                [dict get $row freq_mhz], expected 0"
        }

        set condition "$corner [format %g $vdd]"
        set key [list $condition $current_ua]
        if {[dict exists $seen $key]} {
            error "$where: a second row of $condition at [format %g $current_ua] uA,\
                the first is on line [dict get $seen $key]"
        }
        dict set seen $key $number
        dict lappend curves $condition [list $current_ua $freq_mhz $started]
    }

    if {$header eq ""} {
        error "$path: the file is empty"
    }
    if {[dict size $curves] == 0} {
        error "$path: no rows after the header on line $header_line"
    }
    dict for {condition points} $curves {
        dict set curves $condition [lsort -real -index 0 $points]
    }
    return $curves
}

# ------------------------------------------------------------------------------
# Start current
# ------------------------------------------------------------------------------

proc curve::start {points} {
    set start ""
    foreach point [lreverse [lsort -real -index 0 $points]] {
        lassign $point current freq started
        if {!$started} {
            break
        }
        set start $current
    }
    if {$start eq ""} {
        return -code error -errorcode {CURVE NO_START} "no start"
    }
    return $start
}

# points at and above the start current, where every point started
proc curve::running {points} {
    set start [start $points]
    set running {}
    foreach point [lsort -real -index 0 $points] {
        if {[lindex $point 0] >= $start} {
            lappend running $point
        }
    }
    return $running
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

proc curve::freq_at {points current} {
    set running [running $points]
    set start   [lindex $running 0 0]
    set highest [lindex $running end 0]
    if {$current < $start} {
        return -code error -errorcode {CURVE NO_START} "no start"
    }
    if {$current > $highest} {
        return -code error -errorcode [list CURVE RANGE $highest] \
            "current [format %g $current] uA is above the highest measured,\
            [format %g $highest] uA"
    }

    lassign [lindex $running 0] below_current below_freq
    foreach point $running {
        lassign $point at freq
        if {$current == $at} {
            return $freq
        }
        if {$current < $at} {
            return [expr {$below_freq + ($freq - $below_freq)
                * ($current - $below_current) / double($at - $below_current)}]
        }
        set below_current $at
        set below_freq    $freq
    }
}

proc curve::current_at {points freq} {
    set running [running $points]

    lassign [lindex $running 0] below_current below_freq
    if {$below_freq >= $freq} {
        if {$below_freq == $freq} {
            return $below_current
        }
        return -code error -errorcode [list CURVE BELOW $below_freq] \
            "the ring starts at [format %g $below_freq] MHz, above\
            [format %g $freq] MHz"
    }
    set highest $below_freq
    foreach point [lrange $running 1 end] {
        lassign $point at reached
        if {$reached >= $freq} {
            return [expr {$below_current + ($at - $below_current)
                * ($freq - $below_freq) / double($reached - $below_freq)}]
        }
        set below_current $at
        set below_freq    $reached
        set highest [expr {max($highest, $reached)}]
    }
    return -code error -errorcode [list CURVE NOT_REACHED $highest] \
        "the curve never reaches [format %g $freq] MHz, the highest measured\
        is [format %g $highest] MHz"
}

# ------------------------------------------------------------------------------
# Slope
# ------------------------------------------------------------------------------

# The three running points nearest the current are taken, ties going to the
# lower current, and the quadratic through them is differentiated there.
proc curve::slope_at {points freq} {
    set running [running $points]
    if {[llength $running] < 3} {
        return -code error -errorcode [list CURVE POINTS [llength $running]] \
            "the slope needs three started points, the curve has [llength $running]"
    }
    set current [current_at $points $freq]

    set distances [lmap point $running {
        list [expr {abs([lindex $point 0] - $current)}] {*}$point
    }]
    set nearest [lrange [lsort -real -index 0 $distances] 0 2]
    lassign [lsort -real -index 1 $nearest] first second third
    lassign [lrange $first  1 2] x0 y0
    lassign [lrange $second 1 2] x1 y1
    lassign [lrange $third  1 2] x2 y2

    return [expr {
          $y0 * (2.0 * $current - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * (2.0 * $current - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * (2.0 * $current - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))
    }]
}
