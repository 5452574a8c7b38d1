# ==============================================================================
# bounds.tcl : control range bounds checked on the ring study
# ==============================================================================

namespace eval bounds {
    variable script [file normalize [info script]]

    variable corners  {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
    variable supplies {1.2 1.08}
    variable edges    {400 550}
    variable settled  {{ss_cold 1.08} {ff_cold 1.2}}

    # The reach is held 10% above the 633 MHz of the specification, so that
    # wiring the layout adds beyond the study's estimate leaves the row met.
    variable start_margin 1.3
    variable reach_high   700
    variable reach_low    340
    variable settle_limit 0.001
}

source [file join [file dirname [file dirname $bounds::script]] study curve.tcl]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc bounds::conditions {} {
    variable corners
    variable supplies
    set conditions {}
    foreach vdd $supplies {
        foreach corner $corners {
            lappend conditions "$corner $vdd"
        }
    }
    return $conditions
}

proc bounds::load {csv} {
    set curves [curve::read $csv]
    foreach condition [conditions] {
        if {![dict exists $curves $condition]} {
            error "$csv: condition $condition is missing"
        }
    }
    foreach condition [dict keys $curves] {
        if {$condition ni [conditions]} {
            error "$csv: condition $condition is not a study condition"
        }
    }
    return $curves
}

proc bounds::amount {name text} {
    if {[catch {curve::decimal $text} value]} {
        error "$name $value"
    }
    return $value
}

# The settle errors come from the converter study, 1 - top/slow for the
# charge per transfer at IMIN + IT against a slow clock. Keys are rewritten
# as corner and vdd in %g, so "ff_cold 1.20" is accepted.
proc bounds::settle_errors {settle} {
    variable settled
    if {[catch {dict size $settle}]} {
        error "settle errors '$settle' are not a list of condition and error"
    }
    set errors {}
    dict for {condition text} $settle {
        lassign $condition corner vdd
        if {[llength $condition] != 2 || [catch {curve::decimal $vdd} vdd]} {
            error "settle condition '$condition' is not a corner and a vdd"
        }
        set condition "$corner [format %g $vdd]"
        if {$condition ni $settled} {
            error "settle error given for $condition, which has no settle bound"
        }
        if {[catch {curve::decimal $text} value]} {
            error "settle error of $condition $value"
        }
        dict set errors $condition $value
    }
    foreach condition $settled {
        if {![dict exists $errors $condition]} {
            error "no settle error for $condition"
        }
    }
    return $errors
}

# Returns a dict of condition and settle error from the converter study's
# CSV, whose columns are corner, vdd, code, top_mhz, slow_mhz, top_ff,
# slow_ff and error.
proc bounds::read_settle {path} {
    set columns {corner vdd code top_mhz slow_mhz top_ff slow_ff error}
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[lmap field [split [lindex $lines 0] ,] {string trim $field}] ne $columns} {
        error "$path line 1: the columns are not {$columns}"
    }
    set settle {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number holds [llength $fields] fields, not [llength $columns]"
        }
        dict set settle [lrange $fields 0 1] [lindex $fields end]
    }
    return [settle_errors $settle]
}

# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

# frequency at a current, or the reason there is none
proc bounds::frequency {points current} {
    if {[catch {curve::freq_at $points $current} value options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 1] {
            NO_START {return "no start"}
            RANGE    {return "beyond [format %g [lindex $code 2]] uA measured"}
        }
        return -options $options $value
    }
    return $value
}

proc bounds::result {bound condition measured limit met} {
    return [dict create bound $bound condition $condition measured $measured \
        limit $limit met $met]
}

# A measured value that is a reason, such as "no start", never meets a bound.
proc bounds::check {csv imin it settle} {
    variable start_margin
    variable reach_high
    variable reach_low
    variable settled
    variable settle_limit

    set imin [amount IMIN $imin]
    set it   [amount IT $it]
    if {$imin <= 0} {
        error "IMIN [format %g $imin] uA is not positive"
    }
    if {$it <= 0} {
        error "IT [format %g $it] uA is not positive"
    }
    set errors [settle_errors $settle]
    set curves [load $csv]
    set top [expr {$imin + $it}]
    set results {}

    # start
    foreach condition [conditions] {
        set limit [expr {$imin / $start_margin}]
        if {[catch {curve::start [dict get $curves $condition]} start options]} {
            if {[lindex [dict get $options -errorcode] 1] ne "NO_START"} {
                return -options $options $start
            }
            lappend results [result start $condition "no start" $limit 0]
        } else {
            set met [expr {$imin >= $start_margin * $start}]
            lappend results [result start $condition $start $limit $met]
        }
    }

    # reach high, at 1.08 V only
    foreach condition [conditions] {
        if {[lindex $condition 1] ne "1.08"} {
            continue
        }
        set freq [frequency [dict get $curves $condition] $top]
        set met [expr {[string is double -strict $freq] && $freq >= $reach_high}]
        lappend results [result reach_high $condition $freq $reach_high $met]
    }

    # reach low
    foreach condition [conditions] {
        set freq [frequency [dict get $curves $condition] $imin]
        set met [expr {[string is double -strict $freq] && $freq <= $reach_low}]
        lappend results [result reach_low $condition $freq $reach_low $met]
    }

    # settle
    foreach condition $settled {
        set error [dict get $errors $condition]
        set met [expr {abs($error) <= $settle_limit}]
        lappend results [result settle $condition $error $settle_limit $met]
    }
    return $results
}

# ------------------------------------------------------------------------------
# Slopes
# ------------------------------------------------------------------------------

proc bounds::slopes {csv} {
    variable edges
    set curves [load $csv]
    set slopes {}
    foreach condition [conditions] {
        set row {}
        foreach edge $edges {
            if {[catch {curve::slope_at [dict get $curves $condition] $edge} \
                    slope options]} {
                lassign [dict get $options -errorcode] domain reason value
                switch -- $reason {
                    NO_START    {set slope "no start"}
                    NOT_REACHED {set slope "reaches only [format %g $value] MHz"}
                    BELOW       {set slope "starts at [format %g $value] MHz"}
                    POINTS      {set slope "only $value started points"}
                    default     {return -options $options $slope}
                }
            }
            dict set row $edge $slope
        }
        dict set slopes $condition $row
    }
    return $slopes
}

# Conditions and edges are visited in sorted order and a tie keeps the first,
# so the pick does not follow the order of the rows in the study.
proc bounds::spread {slopes} {
    set largest  {}
    set smallest {}
    set count 0
    foreach condition [lsort -dictionary [dict keys $slopes]] {
        set row [dict get $slopes $condition]
        foreach edge [lsort -real [dict keys $row]] {
            set slope [dict get $row $edge]
            if {![string is double -strict $slope]} {
                continue
            }
            incr count
            if {$largest eq "" || $slope > [lindex $largest 2]} {
                set largest [list $condition $edge $slope]
            }
            if {$smallest eq "" || $slope < [lindex $smallest 2]} {
                set smallest [list $condition $edge $slope]
            }
        }
    }
    if {$count < 2} {
        error "the spread needs two numeric slopes, there are $count"
    }
    lassign $largest  largest_condition  largest_edge  largest_value
    lassign $smallest smallest_condition smallest_edge smallest_value
    if {$smallest_value <= 0} {
        error "the slope of $smallest_condition at $smallest_edge MHz is\
            [format %g $smallest_value] MHz/uA, the spread needs positive slopes"
    }
    return [dict create \
        spread             [expr {double($largest_value) / $smallest_value}] \
        largest_condition  $largest_condition \
        largest_edge       $largest_edge \
        largest_value      $largest_value \
        smallest_condition $smallest_condition \
        smallest_edge      $smallest_edge \
        smallest_value     $smallest_value]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc bounds::quantity {value unit} {
    if {[string is double -strict $value]} {
        return "[format %.6g $value] $unit"
    }
    return $value
}

# The whole report is built before any of it is written, so an input error
# leaves no partial report behind.
proc bounds::report {csv imin it settle {channel stdout}} {
    variable edges
    set results [check $csv $imin $it $settle]
    set slopes  [slopes $csv]
    set imin [amount IMIN $imin]
    set it   [amount IT $it]
    set top  [expr {$imin + $it}]
    set lines {}

    # bounds
    lappend lines "Control range bounds on $csv"
    lappend lines "IMIN [format %g $imin] uA, IT [format %g $it] uA,\
        IMIN + IT [format %g $top] uA"
    lappend lines ""
    set layout "%-11s %-13s %-24s %-20s %s"
    lappend lines [format $layout bound condition measured limit result]
    set unmet 0
    foreach result $results {
        dict with result {}
        switch -- $bound {
            start      {set unit uA;  set relation max}
            reach_high {set unit MHz; set relation min}
            settle     {set unit %;   set relation "max abs"}
            default    {set unit MHz; set relation max}
        }
        if {!$met} {
            incr unmet
        }
        set measured_text [quantity $measured $unit]
        set limit_text    [quantity $limit $unit]
        if {$bound eq "settle"} {
            set measured_text "[format %+.3f [expr {100.0 * $measured}]] %"
            set limit_text    "[format %g [expr {100.0 * $limit}]] %"
        }
        lappend lines [format $layout $bound $condition $measured_text \
            "$relation $limit_text" [expr {$met ? "met" : "unmet"}]]
    }

    # slopes
    lappend lines ""
    lappend lines "Slope df/dIS in MHz/uA at the band edges"
    lappend lines ""
    set layout "%-13s %-24s %s"
    lappend lines [format $layout condition {*}[lmap edge $edges {string cat $edge " MHz"}]]
    dict for {condition row} $slopes {
        set cells [lmap edge $edges {
            set slope [dict get $row $edge]
            expr {[string is double -strict $slope] ? [format %.4g $slope] : $slope}
        }]
        lappend lines [format $layout $condition {*}$cells]
    }

    # spread
    lappend lines ""
    if {[catch {spread $slopes} picked]} {
        lappend lines "spread not found, $picked"
    } else {
        dict with picked {}
        lappend lines "spread [format %.4g $spread],\
            largest [format %.4g $largest_value] at $largest_condition and\
            $largest_edge MHz, smallest [format %.4g $smallest_value] at\
            $smallest_condition and $smallest_edge MHz"
    }
    lappend lines "$unmet of [llength $results] bounds unmet"

    puts $channel [join $lines \n]
    return $unmet
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq $bounds::script} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh sizing/bounds.tcl CSV IMIN IT CONVERTER_CSV"
        exit 1
    }
    lassign $argv csv imin it converter
    if {[catch {bounds::report $csv $imin $it [bounds::read_settle $converter]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
