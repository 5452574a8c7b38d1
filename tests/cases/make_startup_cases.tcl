# ==============================================================================
# make_startup_cases.tcl : tclsh script that writes the power-up cases
# ==============================================================================
# Run from the project root:
#   tclsh tests/cases/make_startup_cases.tcl

set cases [file dirname [file normalize [info script]]]

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# VRP every 10 ns from 0 to 1000 ns, as the two columns of wrdata: 0 V up to
# 190 ns, 0.19 V up to 290 ns and 0.2 V after, with changes at given times.
proc waveform {changes} {
    set lines {}
    for {set step 0} {$step <= 100} {incr step} {
        set time [expr {$step * 10}]
        set value [expr {$time < 200 ? 0.0 : ($time < 300 ? 0.19 : 0.2)}]
        if {[dict exists $changes $time]} {
            set value [dict get $changes $time]
        }
        lappend lines [format "%.6e %.6e" [expr {$time * 1e-9}] $value]
    }
    return $lines
}

proc write_case {name lines} {
    global cases
    set channel [open [file join $cases $name] w]
    puts $channel [join $lines \n]
    close $channel
}

write_case startup_step.txt       [waveform {}]
write_case startup_inside.txt     [waveform [dict create 500 [expr {0.2 * 1.0099}]]]
write_case startup_past.txt       [waveform [dict create 500 [expr {0.2 * 1.0101}]]]
write_case startup_over_under.txt [waveform {400 0.204 600 0.196}]
write_case startup_under_over.txt [waveform {400 0.196 600 0.204}]
write_case startup_unsettled.txt  [waveform {1000 0.21}]

set lines [waveform {}]
lset lines 11 "1.1e-07 0.1q9"
write_case startup_garbled.txt $lines

set lines [waveform {}]
lset lines 12 [lindex $lines 10]
write_case startup_backwards.txt $lines
