# ==============================================================================
# param.tcl : tile parameter reading and refusal
# ==============================================================================

namespace eval param {}

proc param::value {cell params name} {
    if {![dict exists $params $name]} {
        error "$cell: parameter $name is missing"
    }
    set value [dict get $params $name]
    if {![string is double -strict $value]} {
        error "$cell: parameter $name = '$value' is not a number"
    }
    return $value
}

# a length in um, returned in nm on the 5 nm grid, from min_um to max_um
proc param::length {cell params name min_um {max_um ""}} {
    set value [value $cell $params $name]
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5 != 0} {
        error "$cell: parameter $name = $value um is off the 5 nm grid"
    }
    if {$nm < round($min_um * 1000.0)} {
        error "$cell: parameter $name = $value um is below [format %g $min_um] um"
    }
    if {$max_um ne "" && $nm > round($max_um * 1000.0)} {
        error "$cell: parameter $name = $value um is above [format %g $max_um] um"
    }
    return $nm
}

proc param::count {cell params name min} {
    set value [value $cell $params $name]
    if {![string is integer -strict $value]} {
        error "$cell: parameter $name = $value is not a whole number"
    }
    if {$value < $min} {
        error "$cell: parameter $name = $value is below $min"
    }
    return $value
}

# a whole count of at least min that must be even, for the reason given
proc param::even {cell params name min reason} {
    set value [count $cell $params $name $min]
    if {$value % 2 != 0} {
        error "$cell: parameter $name = $value is odd, and $reason"
    }
    return $value
}

# the kit must be installed under PDK_ROOT with its Magic technology
proc param::kit {cell params} {
    if {![dict exists $params kit]} {
        error "$cell: parameter kit is missing"
    }
    set kit [dict get $params kit]
    if {![info exists ::env(PDK_ROOT)]} {
        error "$cell: PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set tech [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.tech]
    if {![file readable $tech]} {
        error "$cell: parameter kit = $kit is not installed under $::env(PDK_ROOT)"
    }
    if {![string match sky130* $kit]} {
        error "$cell: parameter kit = $kit is not a sky130 kit"
    }
    return $kit
}

# a list of at least min whole weights, each one or more
proc param::weights {cell params name min} {
    if {![dict exists $params $name]} {
        error "$cell: parameter $name is missing"
    }
    set weights [dict get $params $name]
    if {[catch {llength $weights} count] || $count < $min} {
        error "$cell: parameter $name = {$weights} holds fewer than $min weights"
    }
    foreach weight $weights {
        if {![string is integer -strict $weight] || $weight < 1} {
            error "$cell: parameter $name = {$weights} holds $weight, which is not a whole weight of 1 or more"
        }
    }
    return $weights
}
