# ==============================================================================
# layout_check.tcl : centroid, end dummies and guard ring of tiles
# ==============================================================================
# Magic passes no arguments to a script, so the layouts come from ALF_LAYOUTS.

set checks_dir [file dirname [file normalize [info script]]]
source [file join $checks_dir layout_lib.tcl]
set scratch_root [file join [file dirname $checks_dir] build check layout]
set failed 0

proc report {cell property status message} {
    global failed
    if {$status ne "pass"} {
        set status FAIL
        set failed 1
    }
    puts "$cell $property: $status $message"
}

# ------------------------------------------------------------------------------
# One tile
# ------------------------------------------------------------------------------

# The file is read as text before Magic loads it, because Magic loads a missing
# file as a new empty cell and skips a garbled line with only a warning.
proc read_layout {layout cell} {
    if {![file isfile $layout] || ![file readable $layout]} {
        error "$layout is missing or unreadable"
    }
    if {[file size $layout] == 0} {
        error "$layout is empty"
    }
    mag_rects $layout
    set channel [open $layout]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tech\s+(\S+)\s*$} $text -> kit] || $kit ne [tech name]} {
        error "$layout is not drawn in technology [tech name]"
    }
    if {$cell in [cellname list allcells]} {
        error "a cell named $cell is still loaded from an earlier layout"
    }
    load $layout -silent
    if {[cellname list self] ne $cell} {
        error "Magic could not read $layout"
    }
}

proc check_tile {layout} {
    global scratch_root
    set layout [file normalize $layout]
    set cell [file rootname [file tail $layout]]
    set flat ${cell}_flat
    if {[catch {read_layout $layout $cell} message]} {
        report $cell layout FAIL $message
        return
    }

    # flatten and extract in the scratch folder
    set scratch [file join $scratch_root $cell]
    file delete -force $scratch
    file mkdir $scratch
    flatten $flat
    load $flat
    cellname filepath $flat $scratch
    save
    extract path $scratch
    extract all

    if {[catch {layout::findings [file join $scratch $flat.mag] \
            [file join $scratch $flat.ext]} findings]} {
        report $cell layout FAIL $findings
        return
    }
    foreach finding $findings {
        report $cell {*}$finding
    }
}

# Every cell is dropped after a tile, so that a later layout of the same name
# is read from its own file. Magic keeps a subcell while its parent is loaded,
# so the deletion repeats until nothing more goes.
proc forget_cells {} {
    set left {}
    while {1} {
        set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
        if {[llength $cells] == 0} {
            return
        }
        if {$cells eq $left} {
            error "Magic keeps the cells $cells"
        }
        set left $cells
        foreach cell $cells {
            cellname delete $cell
        }
    }
}

# ------------------------------------------------------------------------------
# All tiles
# ------------------------------------------------------------------------------

if {![info exists env(ALF_LAYOUTS)] || [llength $env(ALF_LAYOUTS)] == 0} {
    puts "layout_check: FAIL ALF_LAYOUTS names no layout"
    exit 1
}
units internal
foreach layout $env(ALF_LAYOUTS) {
    set cell [file rootname [file tail $layout]]
    if {[catch {check_tile $layout} message]} {
        report $cell layout FAIL "the check stopped: $message"
    }
    if {[catch forget_cells message]} {
        report $cell layout FAIL "the check could not drop its cells: $message"
    }
}
if {$failed} {
    exit 1
}
quit -noprompt
