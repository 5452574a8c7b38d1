# ==============================================================================
# tiles.tcl : tile catalogue and generator sources
# ==============================================================================

set layout_dir [file dirname [file normalize [info script]]]
foreach source {rules.tcl param.tcl draw.tcl tiles/ring.tcl tiles/finger.tcl defaults.tcl} {
    source [file join $layout_dir $source]
}

namespace eval tiles {
    variable generator
    array set generator {
        alf_ring_ptap    {ring::build    ptap}
        alf_ring_ntap    {ring::build    ntap}
        alf_finger_n     {finger::build  n}
        alf_finger_p     {finger::build  p}
    }
    variable checker
    array set checker {
        alf_ring_ptap    ring::check
        alf_ring_ntap    ring::check
        alf_finger_n     finger::check
        alf_finger_p     finger::check
    }
}

proc tiles::names {} {
    variable generator
    return [lsort [array names generator]]
}

proc tiles::check {cell params} {
    variable checker
    if {![info exists checker($cell)]} {
        error "$cell is not a tile of this library"
    }
    return [$checker($cell) $cell $params]
}

proc tiles::draw {cell params} {
    variable generator
    if {![info exists generator($cell)]} {
        error "$cell is not a tile of this library"
    }
    lassign $generator($cell) command variant
    $command $cell $variant $params
}
