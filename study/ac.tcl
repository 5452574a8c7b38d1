# ==============================================================================
# ac.tcl : gain, unity-gain frequency and phase margin from AC data
# ==============================================================================

namespace eval ac {}

source [file join [file dirname [file normalize [info script]]] edges.tcl]

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

# Rows of frequency in Hz, magnitude in dB and phase in degrees, from a
# wrdata file of two real vectors. The frequency must start above zero.
proc ac::load {path} {
    set rows [edges::load $path 2]
    if {[lindex $rows 0 0] <= 0} {
        error "$path starts at [lindex $rows 0 0] Hz, not above zero"
    }
    return $rows
}

# The first fall through 0 dB, interpolated in log frequency, with the
# phase there. A curve that starts below 0 dB or never falls through it
# gives no figure.
proc ac::unity {rows path} {
    if {[lindex $rows 0 1] <= 0} {
        error "$path starts at [format %.2f [lindex $rows 0 1]] dB, at or below unity gain"
    }
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        lassign $previous f0 m0 p0
        lassign $row      f1 m1 p1
        if {$m0 > 0 && $m1 <= 0} {
            set share [expr {$m0 / ($m0 - $m1)}]
            set log   [expr {log10($f0) + $share * (log10($f1) - log10($f0))}]
            return [list [expr {10 ** $log}] [expr {$p0 + $share * ($p1 - $p0)}]]
        }
    }
    error "$path never falls through unity gain up to [format %g [lindex $rows end 0]] Hz"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# DC gain at the first point, the unity-gain frequency in MHz, and the
# phase lost from the first point to unity gain in degrees.
proc ac::gain {path} {
    set rows [load $path]
    lassign [unity $rows $path] frequency phase
    return [dict create gain_db [lindex $rows 0 1] ugf_mhz [expr {$frequency * 1e-6}] \
        lag_deg [expr {[lindex $rows 0 2] - $phase}]]
}

# A loop gain whose phase at the first point lies within 90 degrees of zero
# is negative feedback. Its phase margin is 180 degrees plus the phase at
# unity gain, with the phase carried on from the first point.
proc ac::loop {path} {
    set rows [load $path]
    set start [lindex $rows 0 2]
    set turns [expr {round($start / 360.0)}]
    set offset [expr {-360.0 * $turns}]
    if {abs($start + $offset) > 90} {
        error "$path starts at a phase of [format %.1f $start] degrees, which is positive feedback"
    }
    lassign [unity $rows $path] frequency phase
    return [dict create gain_db [lindex $rows 0 1] ugf_mhz [expr {$frequency * 1e-6}] \
        pm_deg [expr {180.0 + $phase + $offset}]]
}

# The phase at a frequency, interpolated in log frequency, less the phase
# at the first point. The frequency must lie inside the record.
proc ac::phase_at {path frequency} {
    set rows [load $path]
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        lassign $previous f0 -> p0
        lassign $row      f1 -> p1
        if {$frequency >= $f0 && $frequency <= $f1} {
            set share [expr {(log10($frequency) - log10($f0)) / (log10($f1) - log10($f0))}]
            return [expr {$p0 + $share * ($p1 - $p0) - [lindex $rows 0 2]}]
        }
    }
    error "$path does not reach [format %g $frequency] Hz"
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# The entry with the least value of key, or the greatest where sense is max.
# Entries are dicts, and a tie keeps the first.
proc ac::worst {entries key sense} {
    if {[llength $entries] == 0} {
        error "no entry to pick the worst $key from"
    }
    if {$sense ni {min max}} {
        error "sense '$sense' is neither min nor max"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [dict get $entry $key]
        set least [dict get $worst $key]
        if {($sense eq "min" && $value < $least) || ($sense eq "max" && $value > $least)} {
            set worst $entry
        }
    }
    return $worst
}

# met when the value lies on the right side of the limit
proc ac::met {value limit sense} {
    if {![string is double -strict $value] || ![string is double -strict $limit]} {
        error "'$value' against '$limit' is not a number against a number"
    }
    switch -- $sense {
        min     { return [expr {$value >= $limit}] }
        max     { return [expr {$value <= $limit}] }
        default { error "sense '$sense' is neither min nor max" }
    }
}
