# ==============================================================================
# spice.tcl : batch ngspice runs and their printed figures
# ==============================================================================

namespace eval spice {}

proc spice::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "the kit model library $path is missing"
    }
    return $path
}

# Write the deck into dir, run it in one batch ngspice, and return what it
# printed. ngspice exits 0 after some errors, so its output is searched too.
proc spice::run {deck dir} {
    file mkdir $dir
    set path [file join $dir deck.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $path: [string range $output end-800 end]"
    }
    check $output $path
    return $output
}

# ------------------------------------------------------------------------------
# Batches
# ------------------------------------------------------------------------------

namespace eval spice {
    variable pending {}
    variable running 0
    variable outputs {}
    variable failures {}
}

# Runs each {name deck dir} of jobs in its own batch ngspice, at most limit
# at once, and returns a dict of name and output. Every run is waited for,
# and any failure then fails the batch.
proc spice::batch {jobs limit} {
    variable pending  $jobs
    variable running  0
    variable outputs  {}
    variable failures {}
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $limit && [llength $pending] > 0} {
            set pending [lassign $pending job]
            launch {*}$job
        }
        vwait spice::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $outputs
}

proc spice::launch {name deck dir} {
    variable running
    file mkdir $dir
    set path [file join $dir deck.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set pipe [open [list |ngspice -b $path 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list spice::collect $pipe $name $path {}]
    incr running
}

proc spice::collect {pipe name path output} {
    variable running
    variable outputs
    variable failures
    append output [::read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list spice::collect $pipe $name $path $output]
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "ngspice failed on $path: $message"
    } elseif {[catch {check $output $path} message]} {
        lappend failures $message
    } else {
        dict set outputs $name $output
    }
    incr running -1
}

proc spice::check {output path} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\b} $line]} {
            error "ngspice reported '$line' on $path"
        }
    }
}

# Each name must be printed once as "name = number". A missing, repeated or
# non-numeric figure is an error.
proc spice::figures {output names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $output]
        if {[llength $found] == 0} {
            error "ngspice printed no figure $name"
        }
        if {[llength $found] > 2} {
            error "ngspice printed figure $name more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "figure $name = '$value' is not a number"
        }
        lappend values $value
    }
    return $values
}
