# ==============================================================================
# make_converter_cases.tcl : spoiled copies of the converter study's settle rows
# ==============================================================================
# Run from the project root:
#   tclsh tests/cases/make_converter_cases.tcl

set cases [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $cases]]

set channel [open [file join $root doc converter.csv]]
set lines [split [string trim [read $channel]] \n]
close $channel

proc write_case {name lines} {
    global cases
    set channel [open [file join $cases $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# error of line 3 with a letter for a digit
set fields [split [lindex $lines 2] ,]
lset fields end [string map {0 o} [lindex $fields end]]
write_case converter_garbled.csv [lreplace $lines 2 2 [join $fields ,]]

# the row of ff_cold left out
write_case converter_missing.csv [lsearch -all -inline -not -glob $lines ff_cold,*]
