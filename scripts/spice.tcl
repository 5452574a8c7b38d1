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

# ------------------------------------------------------------------------------
# Corner libraries
# ------------------------------------------------------------------------------

# cards of one kit section with whole include paths
proc spice::section {text name folder} {
    if {![regexp -line -- "^\\.lib\\s+$name\\s*$" $text]} {
        error "the kit library has no section $name"
    }
    set inside 0
    set lines  {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $name && [llength $words] == 2}]
            continue
        }
        switch -- [lindex $words 0] {
            .endl    { return $lines }
            .include { lappend lines ".include [file join $folder [string trim [lindex $words 1] {"'}]]" }
            .lib     { error "section $name calls section [lrange $words 1 end], which this reader does not follow" }
            default  {
                if {[string match .* [lindex $words 0]]} {
                    lappend lines $line
                }
            }
        }
    }
    error "section $name of the kit library has no .endl"
}

# The kit pairs its passive corners with typical transistors only, so the
# section of the corner's process is written out with the res and cap files
# of the corner swapped in, as the sign-off tool does.
proc spice::library {corner} {
    set path    [spice::models]
    set process [dict get $corner process]
    set res     [dict get $corner res]
    set cap     [dict get $corner cap]
    if {$res eq "typ" && $cap eq "typ"} {
        return ".lib $path $process"
    }
    if {$res eq "typ" || $cap eq "typ"} {
        error "corner [dict get $corner name] has res $res and cap $cap, which the kit cannot pair"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [join [swap [section $text $process [file dirname $path]] $res $cap] \n]
}

proc spice::swap {lines res cap} {
    if {[lsearch -glob $lines *res_nom*] < 0} {
        error "the section names no nominal resistor corner to replace"
    }
    return [lmap line $lines {
        string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $line
    }]
}
