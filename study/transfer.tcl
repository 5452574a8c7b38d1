# ==============================================================================
# transfer.tcl : SC converter currents from a bench waveform
# ==============================================================================

namespace eval transfer {
    variable least_periods  8
    variable sc_tolerance   0.02
    variable settle_limit   0.001
}

source [file join [file dirname [file normalize [info script]]] edges.tcl]

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# NaN fails every comparison, so each test is written to pass only a
# finite value.
proc transfer::finite {value} {
    return [expr {[string is double -strict $value] && $value > -Inf && $value < Inf}]
}

proc transfer::positive {what value} {
    if {![finite $value] || !($value > 0)} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

proc transfer::figure {what result name} {
    if {[catch {dict get $result $name} value]} {
        error "$what holds no figure $name"
    }
    if {![finite $value]} {
        error "$what holds $name '$value', not a finite number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

# Integrals of every value column over from to to by the trapezoid rule.
# Each sample interval is clipped to the span and its ends interpolated, so
# a span that ends between samples is integrated to its exact ends.
proc transfer::integrate {rows from to} {
    set first [lindex $rows 0 0]
    set last  [lindex $rows end 0]
    if {!($to > $from)} {
        error "the span from $from to $to s is empty"
    }
    if {$from < $first || $to > $last} {
        error "the span from $from to $to s leaves the record from $first to $last s"
    }

    # clipped trapezoids
    set sums [lrepeat [expr {[llength [lindex $rows 0]] - 1}] 0.0]
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set start [lindex $previous 0]
            set end   [lindex $row 0]
            set low   [expr {max($start, $from)}]
            set high  [expr {min($end, $to)}]
            if {$high > $low} {
                set width [expr {$end - $start}]
                set index 0
                foreach before [lrange $previous 1 end] after [lrange $row 1 end] {
                    set slope [expr {($after - $before) / $width}]
                    set at_low  [expr {$before + $slope * ($low - $start)}]
                    set at_high [expr {$before + $slope * ($high - $start)}]
                    lset sums $index [expr {[lindex $sums $index] + 0.5 * ($at_low + $at_high) * ($high - $low)}]
                    incr index
                }
            }
        }
        set previous $row
    }
    return $sums
}

# ------------------------------------------------------------------------------
# Averages over whole periods
# ------------------------------------------------------------------------------

# The record holds v(p1), i(vxa), i(vxb) and v(vrp), in that order.
proc transfer::average {path vdd} {
    variable least_periods
    positive "vdd" $vdd
    set rows [edges::load $path 4]

    # whole periods of P1
    set times [edges::rising $rows 1 [expr {$vdd / 2.0}] [expr {$vdd / 10.0}]]
    if {[llength $times] == 0} {
        error "P1 never switches through [format %g [expr {$vdd / 2.0}]] V in $path"
    }
    set periods [expr {[llength $times] - 1}]
    if {$periods < $least_periods} {
        error "$path holds $periods whole periods of P1, fewer than $least_periods"
    }

    # averages over the span
    set from [lindex $times 0]
    set to   [lindex $times end]
    set span [expr {$to - $from}]
    lassign [lrange [integrate $rows $from $to] 1 end] charge_a charge_b area_vrp

    return [dict create \
        freq_mhz  [expr {$periods / $span * 1e-6}] \
        periods   $periods \
        diff_ua   [expr {($charge_a - $charge_b) / (2.0 * $span) * 1e6}] \
        common_ua [expr {($charge_a + $charge_b) / (2.0 * $span) * 1e6}] \
        vrp_v     [expr {$area_vrp / $span}]]
}

# ------------------------------------------------------------------------------
# SC current
# ------------------------------------------------------------------------------

# VRN is VSS on the bench, so VRP - VRN is the average of VRP. The current
# of 2 f Cf (VRP - VRN) comes out in uA from f in MHz and Cf in fF.
proc transfer::sc_compare {average cf} {
    variable sc_tolerance
    positive "Cf" $cf
    set frequency [positive "the frequency" [figure "the average" $average freq_mhz]]
    set reference [positive "VRP - VRN" [figure "the average" $average vrp_v]]
    set measured  [figure "the average" $average diff_ua]

    # verdict
    set expected  [expr {2.0 * $frequency * $cf * $reference * 1e-3}]
    set ratio     [expr {$measured / $expected}]
    set deviation [expr {$ratio - 1.0}]
    set met       [expr {abs($deviation) <= $sc_tolerance}]
    set message [format "the SC current is %.4f uA against 2 f Cf (VRP - VRN) = %.4f uA\
        at %.2f MHz, %g fF and %.4f V, a ratio of %.4f, %s %g%%" \
        $measured $expected $frequency $cf $reference $ratio \
        [expr {$met ? "within" : "off by more than"}] [expr {100.0 * $sc_tolerance}]]

    return [dict create measured_ua $measured expected_ua $expected ratio $ratio \
        error $deviation tolerance $sc_tolerance met $met message $message]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# charge per transfer over VRP - VRN, in fF
proc transfer::capacitance {average} {
    set frequency [positive "the frequency" [figure "the average" $average freq_mhz]]
    set reference [positive "VRP - VRN" [figure "the average" $average vrp_v]]
    set measured  [figure "the average" $average diff_ua]
    return [expr {$measured / (2.0 * $frequency * $reference) * 1e3}]
}

# A slow clock lets every transfer settle, so its capacitance is the
# reference for the run at the top of the control range.
proc transfer::settle {top slow} {
    variable settle_limit
    set top_ff  [capacitance $top]
    set slow_ff [capacitance $slow]
    if {$slow_ff <= 0} {
        error [format "the slow-clock run transfers %.4f fF, not a positive charge" $slow_ff]
    }

    # verdict
    set deviation [expr {1.0 - $top_ff / $slow_ff}]
    set met       [expr {abs($deviation) <= $settle_limit}]
    set message [format "the transfer is %.4f fF at %.2f MHz and %.4f fF on the slow clock\
        at %.2f MHz, a settle error of %.4f%%, %s %g%%" \
        $top_ff [dict get $top freq_mhz] $slow_ff [dict get $slow freq_mhz] \
        [expr {100.0 * $deviation}] [expr {$met ? "within" : "past"}] [expr {100.0 * $settle_limit}]]

    return [dict create top_ff $top_ff slow_ff $slow_ff error $deviation \
        tolerance $settle_limit met $met message $message]
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

proc transfer::require {verdict} {
    set met [figure "the verdict" $verdict met]
    if {$met != 1} {
        if {[catch {dict get $verdict message} message]} {
            set message "the verdict is unmet and gives no message"
        }
        return -code error -errorcode {TRANSFER UNMET} $message
    }
    return $verdict
}

# Keys are visited in sorted order and only a strictly larger error
# replaces the pick, so a tie goes to the first key whatever the input order.
proc transfer::worst {verdicts} {
    if {[catch {dict size $verdicts} size]} {
        error "the results to pick the worst from are not a dictionary of verdicts"
    }
    if {$size == 0} {
        error "there is no result to pick the worst from"
    }
    set worst {}
    foreach key [lsort -dictionary [dict keys $verdicts]] {
        set verdict [dict get $verdicts $key]
        set size [expr {abs([figure "result $key" $verdict error])}]
        if {$worst eq "" || $size > [lindex $worst 0]} {
            set worst [list $size $key $verdict]
        }
    }
    return [lrange $worst 1 2]
}
