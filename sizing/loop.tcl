# ==============================================================================
# loop.tcl : loop gain over corners and band edges
# ==============================================================================

namespace eval loop {
    variable script [file normalize [info script]]
    variable columns {corner vdd edge_mhz is_ua vod_v gain_ua_per_v tail_v s_v}

    # The half-period delay of the converter costs at most 15 degrees at a
    # crossover of a twelfth of the ring frequency.
    variable spread_limit 2.0
    variable delay_ratio  12
}

source [file join [file dirname $loop::script] bounds.tcl]

# ------------------------------------------------------------------------------
# Control stage study
# ------------------------------------------------------------------------------

# Returns a dict of "corner vdd" and edge to the gain dIS/dV in uA/V. Every
# condition of the ring study must be there at every band edge, once.
proc loop::read {path} {
    variable columns
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set gains  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {$number == 1} {
            if {$fields ne $columns} {
                error "$path line 1: the columns are {$fields}, not {$columns}"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number holds [llength $fields] fields, not [llength $columns]"
        }
        lassign $fields corner vdd edge
        foreach field [lrange $fields 1 end] name [lrange $columns 1 end] {
            if {[catch {curve::decimal $field}]} {
                error "$path line $number: $name '$field' is not a number"
            }
        }
        set condition "$corner [format %g [curve::decimal $vdd]]"
        set edge [format %g [curve::decimal $edge]]
        if {[dict exists $gains $condition $edge]} {
            error "$path line $number: $condition at $edge MHz is given twice"
        }
        dict set gains $condition $edge [curve::decimal [lindex $fields 5]]
    }
    if {$number == 0 || [dict size $gains] == 0} {
        error "$path holds no gain"
    }
    foreach condition [bounds::conditions] {
        foreach edge $bounds::edges {
            if {![dict exists $gains $condition $edge]} {
                error "$path: no gain for $condition at $edge MHz"
            }
        }
    }
    return $gains
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# The crossover of dIS/dV x df/dIS x 2 Cf (VRP - VRN)/CI, with the converter
# term given per corner in V. A slope that is a reason, such as "reaches
# only 520 MHz", gives no crossover.
proc loop::crossovers {gains slopes converter} {
    set entries {}
    foreach condition [lsort -dictionary [dict keys $slopes]] {
        set corner [lindex $condition 0]
        if {![dict exists $converter $corner]} {
            error "no converter term for corner $corner"
        }
        set term [dict get $converter $corner]
        foreach edge $bounds::edges {
            if {![dict exists $gains $condition $edge]} {
                error "no control stage gain for $condition at $edge MHz"
            }
            set gain  [dict get $gains $condition $edge]
            set slope [dict get $slopes $condition $edge]
            if {[string is double -strict $slope]} {
                set crossover [expr {$gain * $slope * $term / (2.0 * acos(-1))}]
            } else {
                set crossover $slope
            }
            lappend entries [dict create condition $condition edge $edge gain $gain \
                slope $slope term $term crossover $crossover]
        }
    }
    return $entries
}

# Entries are visited in sorted order and a tie keeps the first, so the pick
# does not follow the order of the input.
proc loop::spread {entries} {
    set largest  {}
    set smallest {}
    set sorted [lsort -command {apply {{a b} {
        set order [string compare -nocase [dict get $a condition] [dict get $b condition]]
        if {$order != 0} {
            return $order
        }
        expr {[dict get $a edge] < [dict get $b edge] ? -1 : [dict get $a edge] > [dict get $b edge]}
    }}} $entries]
    set count 0
    foreach entry $sorted {
        set value [dict get $entry crossover]
        if {![string is double -strict $value]} {
            error "the loop gain at [dict get $entry condition] and [dict get $entry edge] MHz\
                is not known, $value"
        }
        if {$value <= 0} {
            error "the loop gain at [dict get $entry condition] and [dict get $entry edge] MHz\
                is [format %g $value], not positive"
        }
        incr count
        if {$largest eq "" || $value > [dict get $largest crossover]} {
            set largest $entry
        }
        if {$smallest eq "" || $value < [dict get $smallest crossover]} {
            set smallest $entry
        }
    }
    if {$count < 2} {
        error "the spread needs two loop gains, there are $count"
    }
    return [dict create spread [expr {[dict get $largest crossover] / [dict get $smallest crossover]}] \
        largest $largest smallest $smallest]
}

# Judges the spread against 2 to 1 and the largest crossover against a
# twelfth of the lowest ring frequency. Returns the lines and the count of
# unmet figures.
proc loop::judge {entries lowest} {
    variable spread_limit
    variable delay_ratio
    set picked [spread $entries]
    set largest  [dict get $picked largest]
    set smallest [dict get $picked smallest]
    set limit [expr {$lowest / $delay_ratio}]
    set unmet 0
    set spread_met   [expr {[dict get $picked spread] <= $spread_limit}]
    set crossing_met [expr {[dict get $largest crossover] <= $limit}]
    incr unmet [expr {!$spread_met}]
    incr unmet [expr {!$crossing_met}]
    set lines {}
    lappend lines [format "loop gain spread %.2f, largest at %s and %s MHz, smallest at %s and %s MHz,\
        max %.3g, %s" [dict get $picked spread] \
        [dict get $largest condition] [dict get $largest edge] \
        [dict get $smallest condition] [dict get $smallest edge] $spread_limit \
        [expr {$spread_met ? "met" : "unmet"}]]
    lappend lines [format "loop crossover from %.1f to %.1f MHz, max %.1f MHz (a twelfth of %.1f MHz), %s" \
        [dict get $smallest crossover] [dict get $largest crossover] $limit $lowest \
        [expr {$crossing_met ? "met" : "unmet"}]]
    return [list $lines $unmet]
}
