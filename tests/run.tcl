# ==============================================================================
# run.tcl : test runner for the tile library
# ==============================================================================

set tests_dir [file dirname [file normalize [info script]]]
set root      [file dirname $tests_dir]
source [file join $root layout tiles.tcl]
source [file join $root scripts spice.tcl]
source [file join $tests_dir lib.tcl]

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# A test named in misses.txt is a known failing case. Its failure is printed
# and does not fail the run. A listed test that passes fails the run, so the
# list stays true.
set listed {}
set misses_file [file join $tests_dir misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend listed [lindex $line 0]
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set passed 0
set failed 0
set missed {}
proc test {name body} {
    global passed failed missed listed
    set code [catch {uplevel #0 $body} message]
    set is_listed [expr {$name in $listed}]
    if {$code == 0 && !$is_listed} {
        incr passed
        puts "pass  $name"
    } elseif {$code == 0} {
        incr failed
        puts "FAIL  $name: passes but is listed in tests/misses.txt"
    } elseif {$is_listed} {
        lappend missed $name
        puts "miss  $name: $message"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}

set files [lsort [glob -nocomplain -directory $tests_dir test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test file in $tests_dir"
    exit 1
}
foreach file $files {
    source $file
}

if {[llength $missed] > 0} {
    puts "listed misses that failed: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
