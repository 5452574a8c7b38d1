# ==============================================================================
# netlists.tcl : numeric tile netlists from placeholder sources
# ==============================================================================
# netgen compares numbers and evaluates no parameter, so every {name} in a
# source is replaced by the tile's value or the sizing table's, and an
# unknown name is an error.

source [file join [file dirname [file normalize [info script]]] .. layout tiles.tcl]

proc fill {cell text params} {
    set out ""
    set rest $text
    while {[regexp -indices {\{([A-Za-z_][A-Za-z0-9_]*)\}} $rest whole name]} {
        set key [string range $rest {*}$name]
        if {![dict exists $params $key]} {
            error "$cell: placeholder {$key} has no value in the sizing table"
        }
        append out [string range $rest 0 [expr {[lindex $whole 0] - 1}]]
        append out [dict get $params $key]
        set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
    }
    append out $rest
    if {[regexp {[{}]} $out]} {
        error "$cell: a brace is left after filling placeholders"
    }
    return $out
}

# the ports of the .subckt line must be the generator's pins in order
proc check_ports {cell text pins} {
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$cell: the netlist holds no .subckt $cell line"
    }
    if {[regexp -all -inline {\S+} $ports] ne $pins} {
        error "$cell: the netlist ports {[string trim $ports]} differ from the tile pins {$pins}"
    }
}

# ------------------------------------------------------------------------------
# Junction areas
# ------------------------------------------------------------------------------

# The finger row that gives each transistor model its junctions when no tile
# draws the device yet.
namespace eval junction {
    variable row_tile {
        sky130_fd_pr__nfet_01v8_lvt  alf_finger_n
        sky130_fd_pr__pfet_01v8_lvt  alf_finger_p
        sky130_fd_pr__nfet_03v3_nvt  alf_follower_nvt
    }
}

# a sentence as SPICE comment lines of at most 80 characters
proc junction::comment {text} {
    set lines {}
    set line  "*"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 80} {
            lappend lines $line
            set line "*"
        }
        append line " $word"
    }
    return [lappend lines $line]
}

proc junction::word {device words key default} {
    set found [lsearch -all -inline -nocase -glob $words "$key=*"]
    if {[llength $found] == 0 && $default ne ""} {
        return $default
    }
    if {[llength $found] == 0} {
        error "$device gives no $key"
    }
    if {[llength $found] > 1} {
        error "$device gives $key [llength $found] times"
    }
    set value [string range [lindex $found 0] [string length $key=] end]
    if {![string is double -strict $value] || $value <= 0} {
        error "$device has $key = '$value', not a positive number"
    }
    return $value
}

# Adds ad, as, pd and ps to every transistor line of a filled netlist, and
# mult equal to m to every line that gives m. In a tile's own netlist a line
# with its drain on its source and its gate on its body is a dummy. A device
# of a composite cell takes the inner finger of the row tile of its model,
# and a comment under its .subckt line says so.
proc junction::add {cell text tiled} {
    variable row_tile
    set lines     [split $text \n]
    set out       {}
    set header    -1
    set untiled   {}
    set count     [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line  [lindex $lines $index]
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* $line]} {
            set header  [llength $out]
            set untiled {}
        }
        if {[string match -nocase .ends* $line] && [llength $untiled] > 0} {
            set tiles [lsort -unique [lmap item $untiled {lindex $item 1}]]
            set note "No tile draws [join [lmap item $untiled {lindex $item 0}]] yet.\
                Their junctions are those of an inner finger of [join $tiles { and }]."
            set out [linsert $out [expr {$header + 1}] {*}[comment $note]]
        }
        if {![regexp -nocase {^[xm]} $line] || ![string match -nocase *fet* [lindex $words 5]]} {
            lappend out $line
            continue
        }
        set device [lindex $words 0]
        set model  [lindex $words 5]
        if {![dict exists $row_tile $model]} {
            error "$cell: $device is a $model, which no tile draws, so its junction geometry is unknown"
        }
        if {[string match +* [lindex $lines [expr {$index + 1}]]]} {
            error "$cell: $device goes on in a continuation line, which the writer does not read"
        }
        foreach key {ad as pd ps} {
            if {[lsearch -nocase -glob $words "$key=*"] >= 0} {
                error "$cell: $device already gives $key, which the writer computes"
            }
        }
        if {[lsearch -nocase -glob $words "mult=*"] >= 0} {
            error "$cell: $device already gives mult, which the writer sets from m"
        }
        set width [word "$cell: $device" $words w ""]
        set multiple [word "$cell: $device" $words m 1]
        set role finger
        if {$tiled} {
            lassign [lrange $words 1 4] drain gate source body
            if {$drain eq $source && $gate eq $body} {
                set role dummy
            }
        } else {
            lappend untiled [list $device [dict get $row_tile $model]]
        }
        # The kit's models take their mismatch from mult and ignore m, so a
        # line with m alone would vary as much as a single finger.
        set pairs {}
        if {[lsearch -nocase -glob $words "m=*"] >= 0} {
            lappend pairs "mult=$multiple"
        }
        dict for {key value} [row::junctions $width $role] {
            lappend pairs "$key=[format %.6g $value]"
        }
        lappend out "[string trimright $line]  [join $pairs {  }]"
    }
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

# A tile's netlist takes its own parameters before the table's values. A
# composite cell, which has no generator, takes the table's alone.
proc netlist_text {source {params ""}} {
    global tile sizing
    set cell [file rootname [file tail $source]]
    set tiled [expr {$cell in [tiles::names]}]
    if {$tiled && $params eq ""} {
        set params $tile($cell)
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    set values [array get sizing]
    if {$tiled} {
        set values [dict merge $values [tiles::values $cell $params]]
    }
    set filled [fill $cell $text $values]
    if {$tiled} {
        check_ports $cell $filled [tiles::pins $cell $params]
    }
    return [junction::add $cell $filled $tiled]
}

proc write_netlist {source target} {
    set text [netlist_text $source]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel "* generated by scripts/netlists.tcl from $source"
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "netlists.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/netlists.tcl SOURCE TARGET"
        exit 2
    }
    if {[catch {write_netlist {*}$argv} message]} {
        puts stderr "netlists.tcl: $message"
        exit 1
    }
}
