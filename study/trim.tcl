# ==============================================================================
# trim.tcl : trim law, load drop and settling of the reference
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] curve.tcl]

namespace eval trim {
    variable base  8
    variable codes {0 1 2 3 4 5 6 7}
    variable tables {
        trim {corner vdd code sink_ua replica_ua vrp_mv}
        load {corner vdd code vrp_open_mv vrp_loaded_mv load_ua}
    }
    variable text_columns {corner}
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# The data lines of a table with a fixed header, as {number where fields},
# after the header and the field count of each line are checked.
proc trim::records {path columns} {
    set text    [curve::text $path]
    set records {}
    set number  0
    set header  {}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        set where "$path line $number"
        if {$header eq ""} {
            if {$fields ne $columns} {
                error "$where: the header is {[join $fields ,]}, not {[join $columns ,]}"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$where: [llength $fields] fields, not [llength $columns]"
        }
        lappend records [list $number $where $fields]
    }
    if {$header eq ""} {
        error "$path: the table is empty"
    }
    if {[llength $records] == 0} {
        error "$path: the table has a header and no rows"
    }
    return $records
}

# The records of a fixed-header table with each line's fields as a row dict,
# as {number where row}. A text column must not be empty, and every other
# column must be a number.
proc trim::parsed {path columns text_columns} {
    set parsed {}
    foreach record [records $path $columns] {
        lassign $record number where fields
        set row {}
        foreach name $columns field $fields {
            if {$name in $text_columns} {
                if {$field eq ""} {
                    error "$where: column $name is empty"
                }
                dict set row $name $field
            } elseif {[catch {curve::decimal $field} value]} {
                error "$where: column $name is '$field', not a number"
            } else {
                dict set row $name $value
            }
        }
        lappend parsed [list $number $where $row]
    }
    return $parsed
}

# table of kind trim or load as row dicts
proc trim::read {path kind} {
    variable tables
    variable text_columns
    if {![dict exists $tables $kind]} {
        error "table kind $kind is neither trim nor load"
    }
    return [lmap record [parsed $path [dict get $tables $kind] $text_columns] {
        lindex $record 2
    }]
}

# rows of one condition by code
proc trim::by_code {rows corner vdd} {
    variable codes
    set found {}
    foreach row $rows {
        if {[dict get $row corner] ne $corner || [dict get $row vdd] != $vdd} {
            continue
        }
        set code [dict get $row code]
        if {$code != round($code) || round($code) ni $codes} {
            error "$corner $vdd V has code $code, which is not one of 0 to 7"
        }
        set code [expr {round($code)}]
        if {[dict exists $found $code]} {
            error "$corner $vdd V has code $code twice"
        }
        dict set found $code $row
    }
    foreach code $codes {
        if {![dict exists $found $code]} {
            error "$corner $vdd V has no row for code $code"
        }
    }
    return $found
}

proc trim::column {row name} {
    if {![dict exists $row $name]} {
        error "the table has no column $name"
    }
    return [dict get $row $name]
}

# ------------------------------------------------------------------------------
# Trim law
# ------------------------------------------------------------------------------

proc trim::formula {ibias code} {
    variable base
    return [expr {double($ibias) * $base / ($base + $code)}]
}

# The lower code wins a tie for the worst, whatever the row order.
proc trim::law {rows corner vdd ibias tolerance name} {
    variable codes
    set found  [by_code $rows $corner $vdd]
    set errors {}
    set worst  {}
    foreach code $codes {
        set measured [column [dict get $found $code] $name]
        set error [expr {$measured / [formula $ibias $code] - 1.0}]
        lappend errors $code $error
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst [list $code $error]
        }
    }
    return [dict create errors $errors worst_code [lindex $worst 0] \
        worst_error [lindex $worst 1] met [expr {abs([lindex $worst 1]) <= $tolerance}]]
}

# IR(code 0)/IR(code 7) against (8 + 7)/8
proc trim::range {rows corner vdd tolerance name} {
    variable base
    set found [by_code $rows $corner $vdd]
    set low [column [dict get $found 7] $name]
    if {$low <= 0} {
        error "$corner $vdd V has $name $low at code 7, so its range is not defined"
    }
    set ratio  [expr {[column [dict get $found 0] $name] / $low}]
    set wanted [expr {($base + 7.0) / $base}]
    set error  [expr {$ratio / $wanted - 1.0}]
    return [dict create ratio $ratio wanted $wanted error $error met [expr {abs($error) <= $tolerance}]]
}

# The first condition of the list, then the lower code, wins a tie for the
# worst, whatever the row order.
proc trim::errors {rows conditions ibias tolerance name} {
    variable codes
    if {$name ni {sink_ua replica_ua}} {
        error "$name is not a current of the trim law, sink_ua or replica_ua"
    }
    if {[llength $conditions] == 0} {
        error "no condition was given for the trim errors"
    }
    set judged  {}
    set summary {}
    set worst   {}
    set count   0
    foreach condition $conditions {
        lassign $condition corner vdd
        foreach earlier $judged {
            if {[lindex $earlier 0] eq $corner && [lindex $earlier 1] == $vdd} {
                error "$corner $vdd V is given twice in the conditions"
            }
        }
        lappend judged $condition

        # worst code of the condition
        set law   [law $rows $corner $vdd $ibias $tolerance $name]
        set code  [dict get $law worst_code]
        set error [dict get $law worst_error]
        dict set summary "$corner $vdd" [dict create worst_code $code worst_error $error \
            met [dict get $law met]]
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
            set worst [dict create corner $corner vdd $vdd code $code error $error]
        }
        incr count [llength $codes]
    }

    # coverage
    set extra [expr {[llength $rows] - $count}]
    if {$extra > 0} {
        error "the trim table holds $extra rows outside the conditions judged"
    }
    return [dict create met [expr {abs([dict get $worst error]) <= $tolerance}] \
        worst $worst conditions $summary]
}

# ------------------------------------------------------------------------------
# Load drop
# ------------------------------------------------------------------------------

# The first condition of the list wins a tie for the worst, whatever the
# row order.
proc trim::drop {rows conditions limit} {
    variable codes
    set worst   {}
    set largest {}
    set count   0
    foreach condition $conditions {
        lassign $condition corner vdd
        set found [by_code $rows $corner $vdd]
        foreach code $codes {
            set row    [dict get $found $code]
            set open   [column $row vrp_open_mv]
            set loaded [column $row vrp_loaded_mv]
            set load   [column $row load_ua]
            if {$open <= 0} {
                error "$corner $vdd V code $code has VRP $open mV with no load"
            }
            if {$load <= 0} {
                error "$corner $vdd V code $code has a load of $load uA"
            }
            # drop, kohm from mV over uA
            set drop       [expr {($open - $loaded) / $open}]
            set resistance [expr {($open - $loaded) / $load}]
            set bound      [expr {$limit * $open / $load}]
            set entry [dict create corner $corner vdd $vdd code $code drop $drop \
                resistance $resistance bound $bound]
            if {$worst eq "" || abs($drop) > abs([dict get $worst drop])} {
                set worst $entry
            }
            if {$largest eq "" || $resistance > [dict get $largest resistance]} {
                set largest $entry
            }
            incr count
        }
    }
    # coverage
    if {$count == 0} {
        error "no condition was given for the load drop"
    }
    set extra [expr {[llength $rows] - $count}]
    if {$extra > 0} {
        error "the load table holds $extra rows outside the conditions judged"
    }
    return [dict create worst $worst largest $largest \
        met [expr {abs([dict get $worst drop]) <= $limit}]]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# per-period averages of VRP in mV from the load start
proc trim::settle {windows tail limit} {
    if {$tail < 1} {
        error "the settled value needs at least one window"
    }
    if {[llength $windows] < $tail + 2} {
        error "[llength $windows] windows are too few for a tail of $tail"
    }
    set values {}
    set index 0
    foreach window $windows {
        if {[catch {curve::decimal $window} value]} {
            error "window $index is '$window', not a number"
        }
        lappend values $value
        incr index
    }
    # settled value
    set settled [expr {[tcl::mathop::+ {*}[lrange $values end-[expr {$tail - 1}] end]] / double($tail)}]

    # deepest window
    set lowest 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $lowest]} {
            set lowest $index
        }
    }
    set dip [expr {$settled - [lindex $values $lowest]}]
    if {$dip <= 0} {
        error "no window falls under the settled value of [format %.3f $settled] mV, so the load never reached VRP"
    }
    # overshoot after it
    set overshoot 0.0
    foreach value [lrange $values $lowest end] {
        set overshoot [expr {max($overshoot, $value - $settled)}]
    }
    set ratio [expr {$overshoot / $dip}]
    return [dict create settled $settled dip $dip lowest $lowest overshoot $overshoot \
        ratio $ratio met [expr {$ratio <= $limit}]]
}
