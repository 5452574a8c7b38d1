# ==============================================================================
# make_study_cases.tcl : tclsh script that writes the ring study cases
# ==============================================================================
# Run from the project root:
#   tclsh tests/cases/make_study_cases.tcl

set cases [file dirname [file normalize [info script]]]

set corners  {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
set supplies {1.2 1.08}
set grid     {10 20 30 40 60 80}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

# Each condition runs at f = 12 x (I - I0) MHz from its first started
# current on. Below that current the ring has not started and f is 0.
# Offset I0 and first started current, both in uA.
set offsets {
    {tt 1.2}        {5    10}
    {tt_cold 1.2}   {4    10}
    {tt_hot 1.2}    {6    10}
    {ss_cold 1.2}   {7    10}
    {ss_hot 1.2}    {8    10}
    {ff_cold 1.2}   {2    10}
    {ff_hot 1.2}    {3    10}
    {tt 1.08}       {6    10}
    {tt_cold 1.08}  {5    10}
    {tt_hot 1.08}   {7    10}
    {ss_cold 1.08}  {8    20}
    {ss_hot 1.08}   {7.5  10}
    {ff_cold 1.08}  {3    10}
    {ff_hot 1.08}   {4    10}
}

proc linear {offset first} {
    global grid
    set points {}
    foreach current $grid {
        if {$current >= $first} {
            lappend points [list $current [expr {12 * ($current - $offset)}] 1]
        } else {
            lappend points [list $current 0 0]
        }
    }
    return $points
}

proc stopped {} {
    global grid
    return [lmap current $grid {list $current 0 0}]
}

# f = 6 I + I^2 / 10, 400 MHz at 40 uA and 550 MHz at 50 uA, where the
# slope is 14 and 16 MHz/uA
proc steep {} {
    return [lmap current {10 20 30 40 50 60} {
        list $current [expr {(60.0 * $current + $current ** 2) / 10}] 1
    }]
}

# f = 160 + 5 I + I^2 / 40, 400 MHz at 40 uA and 550 MHz at 60 uA, where
# the slope is 7 and 8 MHz/uA
proc shallow {} {
    return [lmap current {20 30 40 50 60 70} {
        list $current [expr {(6400.0 + 200 * $current + $current ** 2) / 40}] 1
    }]
}

proc study {} {
    global offsets
    set curves {}
    dict for {condition values} $offsets {
        dict set curves $condition [linear {*}$values]
    }
    return $curves
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

proc rows {curves} {
    global corners supplies
    set rows {}
    foreach vdd $supplies {
        foreach corner $corners {
            if {![dict exists $curves "$corner $vdd"]} {
                continue
            }
            foreach point [dict get $curves "$corner $vdd"] {
                lassign $point current freq started
                lappend rows [join [list $corner $vdd $current \
                    [format %.6g $freq] $started] ,]
            }
        }
    }
    return $rows
}

proc write_case {name text} {
    global cases
    set channel [open [file join $cases $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc write_study {name rows {header corner,vdd,current_ua,freq_mhz,started}} {
    write_case $name [join [linsert $rows 0 $header] \n]\n
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

write_study study_limits.csv [rows [study]]

set curves [study]
dict set curves {ss_cold 1.08} [stopped]
write_study study_no_start.csv [rows $curves]

set curves [study]
dict set curves {tt 1.2}      [steep]
dict set curves {ss_hot 1.08} [shallow]
write_study study_slopes_ab.csv [rows $curves]
write_study study_slopes_ba.csv [lreverse [rows $curves]]

set curves [study]
dict set curves {tt 1.2}      [shallow]
dict set curves {ss_hot 1.08} [steep]
write_study study_slopes_swap.csv [rows $curves]

# started column dropped from the header and every row
set rows [lmap row [rows [study]] {join [lrange [split $row ,] 0 3] ,}]
write_study study_missing_column.csv $rows corner,vdd,current_ua,freq_mhz

# 408 MHz of tt_hot 1.2 at 40 uA typed with a letter o, on line 17
set rows [rows [study]]
set index [lsearch -exact $rows tt_hot,1.2,40,408,1]
lset rows $index tt_hot,1.2,40,4o8,1
write_study study_bad_frequency.csv $rows

set curves [study]
dict unset curves {ff_hot 1.08}
write_study study_missing_condition.csv [rows $curves]

write_case study_empty.csv ""
