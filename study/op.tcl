# ==============================================================================
# op.tcl : transistor operating points from ngspice
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts spice.tcl]

namespace eval op {
    variable parameters {id vds vdsat gm gds gmbs}
    variable tiles      {alf_pair_abba_n alf_pair_abba_p alf_follower_nvt alf_mirror_n
                         alf_mirror_p alf_xpair_n alf_xpair_p alf_finger_n alf_finger_p}
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# The transistors of a cell as {path model} pairs, where path is the
# instance path from the bench, which starts with prefix. Tile instances are
# followed into the tile's netlist, and a tile device with its drain on its
# source is a dummy and is left out.
proc op::devices {netlists cell {prefix ""} {tiled 0}} {
    variable tiles
    set path [file join $netlists $cell.spice]
    if {![file readable $path]} {
        error "the netlist $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set inside 0
    set found  {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside || ![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set name [string tolower [lindex $words 0]]
        set model [lindex $words 5]
        if {[string match *fet* $model]} {
            if {$tiled && [lindex $words 1] eq [lindex $words 3]} {
                continue
            }
            lappend found [list "$prefix$name" $model]
            continue
        }
        set sub [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]
        if {$sub in $tiles} {
            lappend found {*}[devices $netlists $sub "$prefix$name." 1]
        }
    }
    if {[llength $found] == 0} {
        error "$path holds no transistor of $cell"
    }
    return $found
}

# the ngspice vector of one parameter of a device
proc op::vector {device parameter} {
    lassign $device path model
    return "@m.$path.m$model\[$parameter\]"
}

# Print lines for every parameter of every device, appended to a file,
# because ngspice's notes on standard error can break into its printed lines.
proc op::prints {devices path} {
    variable parameters
    set lines {}
    foreach device $devices {
        lappend lines "print [join [lmap parameter $parameters {vector $device $parameter}]] >> $path"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# A dict of device path and a dict of its parameters, read from what ngspice
# printed. Every parameter of every device must be printed once as a number.
proc op::read {output devices} {
    variable parameters
    set table {}
    foreach device $devices {
        set names [lmap parameter $parameters {
            string map {. \\. [ \\[ ] \\]} [vector $device $parameter]
        }]
        set values {}
        foreach parameter $parameters value [spice::figures $output $names] {
            dict set values $parameter $value
        }
        dict set table [lindex $device 0] $values
    }
    return $table
}

# Vds, Vdsat and the room between them for each device, in V, with the
# magnitudes taken so that both polarities read alike.
proc op::rooms {table} {
    set rows {}
    dict for {path values} $table {
        set vds   [expr {abs([dict get $values vds])}]
        set vdsat [expr {abs([dict get $values vdsat])}]
        lappend rows [dict create device $path vds $vds vdsat $vdsat room [expr {$vds - $vdsat}]]
    }
    return $rows
}

# the rows whose room is below the limit
proc op::short {rows limit} {
    return [lmap row $rows {
        if {[dict get $row room] >= $limit} continue
        set row
    }]
}
