# ==============================================================================
# build.tcl : Magic batch script that draws one tile
# ==============================================================================
# Magic passes no arguments to a script, so the cell, kit, parameter override
# and output folder come from ALF_CELL, ALF_KIT, ALF_PARAMS and ALF_OUT.

source [file join [file dirname [file normalize [info script]]] tiles.tcl]

proc build_tile {} {
    global env tile
    set cell $env(ALF_CELL)
    set out  $env(ALF_OUT)
    if {![info exists tile($cell)]} {
        error "$cell has no parameters in the sizing table"
    }
    set params [dict merge $tile($cell) [dict create kit $env(ALF_KIT)]]
    if {[info exists env(ALF_PARAMS)]} {
        set params [dict merge $params $env(ALF_PARAMS)]
    }
    tiles::check $cell $params
    if {[tech name] ne [dict get $params kit]} {
        error "$cell: Magic runs technology [tech name], not kit [dict get $params kit]"
    }

    file mkdir [file join $out mag] [file join $out gds]
    load $cell -silent
    units internal
    snap internal
    tiles::draw $cell $params
    select top cell
    save [file join $out mag $cell.mag]
    gds write [file join $out gds $cell.gds]
}

if {[catch build_tile message]} {
    puts stderr "build.tcl: $message"
    exit 1
}
quit -noprompt
