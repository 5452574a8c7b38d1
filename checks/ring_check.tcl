# ==============================================================================
# ring_check.tcl : one body net, a closed and strapped tap ring
# ==============================================================================
# The loop test reads the .mag itself. The well and the substrate join the two
# sides of a broken ring into one net, so extraction alone cannot see a gap.

source [file join [file dirname [file normalize [info script]]] ring_sides.tcl]

array set loop_layers {
    tap   {psubdiff psubdiffcont nsubdiff nsubdiffcont}
    li    {locali psubdiffcont nsubdiffcont viali}
    met1  {metal1 viali}
}

proc fail {cell property message} {
    puts "$cell $property: FAIL $message"
    exit 1
}

proc pass {cell property message} {
    puts "$cell $property: pass $message"
}

# ------------------------------------------------------------------------------
# Extracted nets
# ------------------------------------------------------------------------------

# Returns the nets of an .ext file that carry drawn area. Magic writes the
# implicit substrate of an n-well cell as a net with no area, which is left out.
proc ext_nets {path} {
    set channel [open $path]
    set nets {}
    set ports {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            node - substrate {
                set name [string trim [lindex $words 1] \"]
                set area 0
                foreach value [lrange $words 7 end] {
                    if {[string is integer -strict $value]} {
                        set area [expr {$area + $value}]
                    }
                }
                if {$area > 0} {
                    lappend nets $name
                }
            }
            port {
                lappend ports [string trim [lindex $words 1] \"]
            }
        }
    }
    close $channel
    return [list [lsort -unique $nets] [lsort -unique $ports]]
}

proc check_ring {layout} {
    if {![file readable $layout] || [file size $layout] == 0} {
        fail [file rootname [file tail $layout]] layout "$layout is missing or empty"
    }
    set cell [file rootname [file tail $layout]]
    if {[catch {load $layout -silent} message]} {
        fail $cell layout "Magic could not read $layout: $message"
    }
    if {[cellname list self] ne $cell} {
        fail $cell layout "Magic could not read $layout"
    }
    select top cell
    set bbox [select bbox]
    if {[llength $bbox] != 4 || [lindex $bbox 0] >= [lindex $bbox 2]} {
        fail $cell layout "$layout holds no paint"
    }

    # nets
    set scratch [file join [pwd] build check $cell]
    file delete -force $scratch
    file mkdir $scratch
    extract path $scratch
    extract all
    set ext [file join $scratch $cell.ext]
    if {![file readable $ext]} {
        fail $cell nets "Magic wrote no extraction"
    }
    lassign [ext_nets $ext] nets ports
    if {$nets ne "B" || $ports ne "B"} {
        fail $cell nets "expected one net B with port B, found nets {$nets} and ports {$ports}"
    }
    pass $cell nets "one net, B"

    # closed loops
    set rects [mag_rects $layout]
    global loop_layers
    foreach group {tap li met1} {
        set boxes {}
        foreach layer $loop_layers($group) {
            if {[dict exists $rects $layer]} {
                lappend boxes {*}[dict get $rects $layer]
            }
        }
        if {[llength $boxes] == 0} {
            fail $cell closed "no $group is drawn"
        }
        set escape [loop_escape $boxes]
        if {$escape ne ""} {
            fail $cell closed "$group is open, the centre reaches the outside near $escape"
        }
    }
    pass $cell closed "tap, li and met1 each close a loop"

    # contacts along the sides
    lassign [sides::check $rects $loop_layers(tap)] status message
    if {$status ne "pass"} {
        fail $cell contacts $message
    }
    pass $cell contacts $message
}

if {![info exists env(ALF_LAYOUT)]} {
    puts "ring_check: FAIL ALF_LAYOUT names no layout"
    exit 1
}
units internal
if {[catch {check_ring $env(ALF_LAYOUT)} message]} {
    puts "ring_check: FAIL $message"
    exit 1
}
quit -noprompt
