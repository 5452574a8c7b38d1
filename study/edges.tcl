# ==============================================================================
# edges.tcl : ring edges and clock phases from a waveform
# ==============================================================================

namespace eval edges {
    variable least_edges 4
    variable decimal     {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

# ngspice wrdata writes a time column before every vector. Each row must
# hold the same time in every pair, and time must rise from row to row. A
# leading block of lines that begin with # is a header, which recorded cases
# carry. A record that does not end in a newline is refused as cut, because
# a cut inside its last number can leave a row that still parses.
proc edges::load {path vectors} {
    variable decimal
    if {![file exists $path]} {
        error "waveform $path is missing"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "waveform $path cannot be read"
    }
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "waveform $path is empty"
    }
    set lines [split $text \n]

    # cut record
    if {[string index $text end] ne "\n"} {
        error "$path ends inside line [llength $lines], the record is cut"
    }

    # rows
    set rows   {}
    set number 0
    set last   {}
    set header 1
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$header && [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        set header 0
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $vectors} {
            error "$path line $number has [llength $fields] fields, not [expr {2 * $vectors}]"
        }
        # scan, not expr, so that 010 is not read as octal
        set values {}
        foreach field $fields {
            if {![regexp $decimal $field] || [scan $field %g value] != 1} {
                error "$path line $number: '$field' is not a number"
            }
            lappend values $value
        }
        set time [lindex $values 0]
        foreach {other value} $values {
            if {$other != $time} {
                error "$path line $number: the time columns differ"
            }
        }
        if {$last ne "" && $time <= $last} {
            error "$path line $number: time does not rise"
        }
        set last $time
        lappend rows [concat $time [lmap {other value} $values {set value}]]
    }
    if {[llength $rows] < 2} {
        error "waveform $path holds fewer than two samples"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Rising crossings of level in column, each taken by linear interpolation.
# A crossing counts once the signal has been below level - band since the
# last one and goes on to pass level + band, so noise on a stopped ring
# makes no edge.
proc edges::rising {rows column level band} {
    set times {}
    set armed 0
    set candidate {}
    set previous {}
    foreach row $rows {
        set time  [lindex $row 0]
        set value [lindex $row $column]
        if {$value < $level - $band} {
            set armed 1
            set candidate {}
        } elseif {$armed && $candidate eq "" && $previous ne "" && $value >= $level} {
            lassign $previous time0 value0
            set candidate [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
        }
        if {$candidate ne "" && $value > $level + $band} {
            lappend times $candidate
            set candidate {}
            set armed 0
        }
        set previous [list $time $value]
    }
    return $times
}

proc edges::falling {rows column level band} {
    set inverted [lmap row $rows {
        lreplace $row $column $column [expr {-[lindex $row $column]}]
    }]
    return [rising $inverted $column [expr {-$level}] $band]
}

# Frequency in MHz over whole periods between the first and last rising
# edge, or "no start" with fewer than four edges.
proc edges::frequency {times} {
    variable least_edges
    if {[llength $times] < $least_edges} {
        return "no start"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    return [expr {([llength $times] - 1) / $span * 1e-6}]
}

# ------------------------------------------------------------------------------
# Clock phases
# ------------------------------------------------------------------------------

# The gap is the least time, in ps, from one phase falling through half the
# supply to the nearest rise of the other through it, within half a period
# either way. A negative gap is an overlap. A fall at the end of the record
# whose partner lies outside it is left out.
proc edges::phase_gap {rows first second vdd} {
    set level [expr {$vdd / 2.0}]
    set band  [expr {$vdd / 10.0}]
    set gaps {}
    foreach {falls rises} [list $first $second $second $first] {
        set fall [falling $rows $falls $level $band]
        set rise [rising  $rows $rises $level $band]
        if {[llength $fall] < 2} {
            continue
        }
        set period [expr {([lindex $fall end] - [lindex $fall 0]) / ([llength $fall] - 1)}]
        foreach time $fall {
            foreach edge $rise {
                if {abs($edge - $time) < $period / 2.0} {
                    lappend gaps [expr {($edge - $time) * 1e12}]
                }
            }
        }
    }
    if {[llength $gaps] == 0} {
        return -code error -errorcode {EDGES NO_PAIR} "the clock phases show no edge pair"
    }
    return [tcl::mathfunc::min {*}$gaps]
}
