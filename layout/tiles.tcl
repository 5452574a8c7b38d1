# ==============================================================================
# tiles.tcl : tile catalogue and generator sources
# ==============================================================================

set layout_dir [file dirname [file normalize [info script]]]
foreach source {
    rules.tcl param.tcl draw.tcl
    tiles/ring.tcl tiles/row.tcl tiles/finger.tcl tiles/pair.tcl tiles/mirror.tcl
    tiles/xpair.tcl tiles/follower.tcl
    tiles/res.tcl
} {
    source [file join $layout_dir $source]
}

# Tile parameters come from the sizing script's Tcl table.
set sizing_table [file join [file dirname $layout_dir] build sizing params.tcl]
if {![file readable $sizing_table]} {
    error "$sizing_table is missing, make sizing writes it"
}
source $sizing_table

# Each generator namespace has size, which refuses bad parameters, build, pins
# in netlist order, and values where the netlist needs derived placeholders.
namespace eval tiles {
    variable generator
    array set generator {
        alf_ring_ptap      {ring    ptap}
        alf_ring_ntap      {ring    ntap}
        alf_finger_n       {finger  n}
        alf_finger_p       {finger  p}
        alf_pair_abba_n    {pair    n}
        alf_pair_abba_p    {pair    p}
        alf_mirror_n       {mirror  n}
        alf_mirror_p       {mirror  p}
        alf_xpair_n        {xpair   n}
        alf_xpair_p        {xpair   p}
        alf_follower_nvt   {follower nvt}
        alf_res_hpo        {res     hpo}
    }
}

proc tiles::names {} {
    variable generator
    return [lsort [array names generator]]
}

proc tiles::generator {cell} {
    variable generator
    if {![info exists generator($cell)]} {
        error "$cell is not a tile of this library"
    }
    return $generator($cell)
}

proc tiles::check {cell params} {
    lassign [generator $cell] space
    param::kit $cell $params
    return [${space}::size $cell $params]
}

proc tiles::values {cell params} {
    lassign [generator $cell] space
    if {[info procs ::${space}::values] eq ""} {
        ${space}::size $cell $params
        return $params
    }
    return [${space}::values $cell $params]
}

proc tiles::pins {cell params} {
    lassign [generator $cell] space
    return [${space}::pins $cell $params]
}

proc tiles::draw {cell params} {
    lassign [generator $cell] space variant
    ${space}::build $cell $variant $params
}
