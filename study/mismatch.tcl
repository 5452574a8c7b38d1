# ==============================================================================
# mismatch.tcl : mismatch samples and the kit's matching constants
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval mismatch {
    variable seeds        {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    variable columns      {set corner vdd seed figure value}
    variable text_columns {set corner figure}
}

# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

# sample table as row dicts, value a number or failed
proc mismatch::samples {path} {
    variable columns
    variable text_columns
    set rows {}
    set seen {}
    foreach record [trim::parsed $path $columns [concat $text_columns seed value]] {
        lassign $record number where row

        # seed and value
        set field [dict get $row seed]
        if {![regexp {^[0-9]+$} $field] || [scan $field %d seed] != 1 || $seed < 1} {
            error "$where: column seed is '$field', not a whole number of 1 or more"
        }
        dict set row seed $seed
        set field [dict get $row value]
        if {$field ne "failed"} {
            if {[catch {curve::decimal $field} value]} {
                error "$where: column value is '$field', neither a number nor failed"
            }
            dict set row value $value
        }

        # one row per sample
        set key [lmap name {set corner vdd seed figure} {dict get $row $name}]
        if {[dict exists $seen $key]} {
            lassign $key set corner vdd seed figure
            error "$where: $set $corner $vdd V seed $seed $figure is given twice, first on line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# Sigma is the sample deviation over n - 1. The lower seed wins a tie for
# the least and the greatest, whatever the row order.
proc mismatch::statistics {rows set corner vdd figure seeds} {
    set condition "$set $corner $vdd V"
    set whole {}
    foreach seed $seeds {
        if {![regexp {^[0-9]+$} $seed] || [scan $seed %d number] != 1 || $number < 1} {
            error "seed '$seed' is not a whole number of 1 or more"
        }
        lappend whole $number
    }
    set seeds [lsort -integer $whole]
    if {[llength [lsort -unique -integer $seeds]] != [llength $seeds]} {
        error "the seeds {$seeds} name a seed twice"
    }
    if {[llength $seeds] < 2} {
        error "[llength $seeds] seeds are too few for a sigma of $figure"
    }

    # samples of the condition
    set found {}
    foreach row $rows {
        if {[dict get $row set] ne $set || [dict get $row corner] ne $corner
                || [dict get $row vdd] != $vdd || [dict get $row figure] ne $figure} {
            continue
        }
        set seed [dict get $row seed]
        if {$seed ni $seeds} {
            error "$condition has $figure for seed $seed, which is not one of the seeds judged"
        }
        if {[dict exists $found $seed]} {
            error "$condition has $figure for seed $seed twice"
        }
        dict set found $seed [dict get $row value]
    }
    set values {}
    foreach seed $seeds {
        if {![dict exists $found $seed]} {
            error "$condition has no $figure for seed $seed"
        }
        set value [dict get $found $seed]
        if {$value eq "failed"} {
            error "$condition seed $seed failed for $figure"
        }
        if {[catch {curve::decimal $value} number]} {
            error "$condition seed $seed has $figure '$value', not a number"
        }
        lappend values $number
    }

    # mean and sigma
    set count [llength $values]
    set mean  [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum   0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    if {$mean == 0} {
        error "$condition has a mean $figure of 0, so its relative sigma is not defined"
    }

    # Equal samples mean that the seeds never reached the models' mismatch.
    if {$sigma == 0} {
        error "$condition has $figure [lindex $values 0] at all $count seeds, so the runs held no mismatch"
    }

    # extremes
    set least    0
    set greatest 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $values $index] < [lindex $values $least]} {
            set least $index
        }
        if {[lindex $values $index] > [lindex $values $greatest]} {
            set greatest $index
        }
    }
    return [dict create count $count mean $mean sigma $sigma relative [expr {$sigma / abs($mean)}] \
        least [lindex $values $least] least_seed [lindex $seeds $least] \
        greatest [lindex $values $greatest] greatest_seed [lindex $seeds $greatest]]
}

# ------------------------------------------------------------------------------
# Matching constants
# ------------------------------------------------------------------------------

proc mismatch::kit_file {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's matching constants cannot be found"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot be read"
    }
    return $path
}

# SPICE names carry no case, so a name written twice in different cases
# counts as given twice.
proc mismatch::coefficient {path name} {
    set text   [curve::text $path]
    set found  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*\+\s*([^\s=]+)\s*=\s*([^;]*)} $line -> word value]} {
            continue
        }
        if {![string equal -nocase $word $name]} {
            continue
        }
        if {$found ne ""} {
            error "$path line $number: $name is given again, first on line [lindex $found 0]"
        }
        set found [list $number [string trim $value]]
    }
    if {$found eq ""} {
        error "$path: no line gives $name"
    }
    lassign $found number value
    if {[catch {curve::decimal $value} coefficient]} {
        error "$path line $number: $name is '$value', not a plain number"
    }
    return $coefficient
}

# threshold sigma in V of a transistor, relative sigma of a resistor or
# MIM capacitor, for count parallel fingers of width x length um
proc mismatch::device_sigma {coefficient width length count} {
    foreach label {coefficient width length count} {
        set text [set $label]
        if {[catch {curve::decimal $text} value] || $value <= 0} {
            error "$label '$text' is not a positive number"
        }
        set $label $value
    }
    return [expr {$coefficient / sqrt($width * $length * $count)}]
}
