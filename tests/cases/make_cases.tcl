# ==============================================================================
# make_cases.tcl : Magic script that writes the ring check cases
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_cases.tcl

source [file join [pwd] layout tiles.tcl]
source [file join [pwd] checks loop.tcl]
source [file join [pwd] tests cases ring_deletions.tcl]
set cases   [file join [pwd] tests cases]
set scratch [file join [pwd] build tests ring_cases]
set step 1
file mkdir $scratch

proc ring_cell {name} {
    load $name -silent
    units internal
    snap internal
}

proc ring_case {name kind} {
    ring_cell $name
    ring::draw $kind 0 0 2000 2000
}

# gap of one grid step across the bottom strip, wells kept
proc cut {x layers} {
    global step
    box values $x -70 [expr {$x + $step}] 10
    erase $layers
}

proc write_case {name} {
    global cases
    select top cell
    save [file join $cases $name.mag]
}

ring_case ring_gap_ptap ptap
cut 200 psd,psc,li,viali,m1
write_case ring_gap_ptap

ring_case ring_split_ntap ntap
cut 200 nsd,nsc,li,viali,m1
box values 200 400 [expr {200 + $step}] 480
erase nsd,nsc,li,viali,m1
write_case ring_split_ntap

ring_case ring_gap_met1_ptap ptap
cut 300 m1,viali
write_case ring_gap_met1_ptap

# ------------------------------------------------------------------------------
# Contacts along the sides
# ------------------------------------------------------------------------------

# Magic gives no list of its tiles to Tcl, so the ring is drawn once more in a
# probe cell, saved to the scratch folder and read back from the file. The
# case cell itself is saved only once, as a second save after an edit makes
# Magic complain about the timestamp.
proc cuts_of {kind layer} {
    global scratch
    set current [cellname list self]
    ring_case ring_probe_$kind $kind
    set path [file join $scratch ring_probe_$kind.mag]
    select top cell
    save $path
    load $current
    return [dict get [mag_rects $path] $layer]
}

# Takes out the cut of a row or column nearest the middle of the side whose
# band is given, and paints the layers that it joined over its place.
proc drop_middle_cut {kind contact layer band axis layers} {
    lassign $band bx0 by0 bx1 by1
    set middle [expr {$axis eq "x" ? ($bx0 + $bx1) / 2 : ($by0 + $by1) / 2}]
    set best ""
    foreach rect [cuts_of $kind $layer] {
        lassign $rect x0 y0 x1 y1
        if {$x0 < $bx0 || $x1 > $bx1 || $y0 < $by0 || $y1 > $by1} {
            continue
        }
        set centre   [expr {$axis eq "x" ? ($x0 + $x1) / 2 : ($y0 + $y1) / 2}]
        set distance [expr {abs($centre - $middle)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $rect]
        }
    }
    if {$best eq ""} {
        error "no $layer cut lies in the band $band"
    }
    box values {*}[lindex $best 1]
    erase $contact
    foreach paint $layers {
        paint $paint
    }
}

ring_cell ring_bare_columns_ptap
without_ring_command $ring_columns {ring::draw ptap 0 0 2000 2000}
write_case ring_bare_columns_ptap

ring_cell ring_bare_mcon_rows_ptap
without_ring_command $ring_mcon_rows {ring::draw ptap 0 0 2000 2000}
write_case ring_bare_mcon_rows_ptap

# the bottom band runs from -58 to 0 in internal units of 5 nm
ring_case ring_missing_licon_ntap ntap
drop_middle_cut ntap nsc nsubdiffcont {-58 -58 458 0} x {nsd li}
write_case ring_missing_licon_ntap

# the right band runs from 400 to 458
ring_case ring_missing_mcon_ptap ptap
drop_middle_cut ptap viali viali {400 -58 458 458} y {li m1}
write_case ring_missing_mcon_ptap

# inner box at the tap-to-diffusion space, too short for any column
ring_cell ring_least_ptap
ring::draw ptap 0 0 270 270
write_case ring_least_ptap

# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------

set channel [open [file join $cases garbled.mag] w]
puts $channel "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 ten 20\n<< end >>"
close $channel
close [open [file join $cases empty.mag] w]

quit -noprompt
