# ==============================================================================
# make_control_cases.tcl : spoiled copies of the control stage study
# ==============================================================================
# Run from the project root:
#   tclsh tests/cases/make_control_cases.tcl

set cases [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $cases]]

set channel [open [file join $root doc control_study.csv]]
set lines [split [string trim [read $channel]] \n]
close $channel

proc write_case {name lines} {
    global cases
    set channel [open [file join $cases $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# gain of line 7 with a letter for a digit
set fields [split [lindex $lines 6] ,]
lset fields 5 [string map {0 o} [lindex $fields 5]]
write_case control_garbled.csv [lreplace $lines 6 6 [join $fields ,]]

# rows of ff_hot at 1.08 V left out
write_case control_missing.csv [lsearch -all -inline -not -glob $lines ff_hot,1.08,*]

# line 3 given again at the end
write_case control_twice.csv [concat $lines [list [lindex $lines 2]]]
