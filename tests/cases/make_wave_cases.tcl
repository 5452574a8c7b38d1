# ==============================================================================
# make_wave_cases.tcl : recorded ring waveforms for the edge counter
# ==============================================================================
# Run from the project root after make sizing and make netlists:
#   tclsh tests/cases/make_wave_cases.tcl

set cases [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $cases]] study ring_study.tcl]

set corners [study::corners [file join $study::root signoff pfm.limits.toml]]
set tt      [lindex $corners 0]
sizing::evaluate

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The study deck, with ngspice's own measure of ten periods added for a
# running ring, so that the running case carries a second figure for its
# frequency.
proc record {current name measured} {
    global tt
    set dir  [file join $study::root build wave_cases $name]
    set wave [file join $dir wave.txt]
    set deck [study::deck $tt 1.2 $current $wave]
    set measure "meas tran first when v(r1a)=v(r1b) rise=1\
        \nmeas tran last when v(r1a)=v(r1b) rise=11\
        \nlet frequency = 10 / (last - first) / 1e6\
        \necho \"frequency = \$&frequency\"\n"
    if {$measured} {
        set deck [string map [list "wrdata " "${measure}wrdata "] $deck]
    }
    file mkdir $dir
    set output [spice::run $deck $dir]
    set channel [open $wave]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {!$measured} {
        return [list $rows]
    }
    return [list $rows [lindex [spice::figures $output frequency] 0]]
}

proc write_case {name lines} {
    global cases
    set channel [open [file join $cases $name] w]
    puts $channel [join $lines \n]
    close $channel
}

proc rising_rows {rows count} {
    set armed 0
    set seen 0
    set index 0
    foreach row $rows {
        set value [lindex $row 1]
        if {$value < -0.3} {
            set armed 1
        } elseif {$armed && $value > 0.3} {
            set armed 0
            incr seen
            if {$seen == $count} {
                return $index
            }
        }
        incr index
    }
    error "the record holds fewer than $count rising edges"
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# The stopped record keeps every fifth sample, which is enough for a ring
# that does not move.
lassign [record 1 stopped 0] rows
write_case study_wave_stopped.txt [lmap {row a b c d} $rows {set row}]

# The running record is cut after its sixth rising edge, and the three-edge
# record from the same run just after its third.
lassign [record 40 running 1] rows frequency
write_case study_wave_running.txt [lrange $rows 0 [rising_rows $rows 6]]
write_case study_wave_running.ref [list "frequency = $frequency"]
write_case study_wave_three_edges.txt [lrange $rows 0 [rising_rows $rows 3]]

set garbled [lrange $rows 0 [rising_rows $rows 6]]
lset garbled 10 [string map {e- x-} [lindex $garbled 10]]
write_case study_wave_garbled.txt $garbled

# The under and over records keep the same run up to the fourth rising edge
# of the differential output. The under record stops one sample before the
# sample that completes that edge, so the edge rule sees three, and the over
# record stops at that sample.
set fourth [rising_rows $rows 4]
write_case study_wave_under.txt [lrange $rows 0 [expr {$fourth - 1}]]
write_case study_wave_over.txt  [lrange $rows 0 $fourth]

# The cut record is the over record with its last line cut inside its last
# number and no final newline. The cut keeps five characters of that number,
# so the line still parses and only the missing newline shows the cut.
set cut    [lrange $rows 0 $fourth]
set fields [regexp -all -inline {\S+} [lindex $cut end]]
lset fields end [string range [lindex $fields end] 0 4]
lset cut end " [join $fields {  }]"
set channel [open [file join $cases study_wave_cut.txt] w]
puts -nonewline $channel [join $cut \n]
close $channel
