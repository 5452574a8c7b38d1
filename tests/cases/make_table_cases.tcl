# ==============================================================================
# make_table_cases.tcl : spoiled copies of the control and converter studies
# ==============================================================================
# Run from the project root:
#   tclsh tests/cases/make_table_cases.tcl

set cases [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $cases]]

proc read_lines {name} {
    global root
    set channel [open [file join $root doc $name]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc write_case {name lines} {
    global cases
    set channel [open [file join $cases $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# one field of one line with a letter o after its first character
proc spoil {lines index field} {
    set fields [split [lindex $lines $index] ,]
    set value [lindex $fields $field]
    lset fields $field "[string index $value 0]o[string range $value 1 end]"
    return [lreplace $lines $index $index [join $fields ,]]
}

# ------------------------------------------------------------------------------
# Control stage study
# ------------------------------------------------------------------------------

set lines [read_lines control_study.csv]
write_case control_garbled.csv [spoil $lines 6 5]
write_case control_missing.csv [lsearch -all -inline -not -glob $lines ff_hot,1.08,*]
write_case control_twice.csv   [concat $lines [list [lindex $lines 2]]]

# ------------------------------------------------------------------------------
# Converter study settle rows
# ------------------------------------------------------------------------------

set lines [read_lines converter.csv]
write_case converter_garbled.csv [spoil $lines 2 end]
write_case converter_missing.csv [lsearch -all -inline -not -glob $lines ff_cold,*]
