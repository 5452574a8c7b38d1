# ==============================================================================
# make_cases.tcl : Magic script that writes the ring check cases
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_cases.tcl

source [file join [pwd] layout tiles.tcl]
set cases [file join [pwd] tests cases]
set step 1

proc ring_case {name kind} {
    load $name -silent
    units internal
    snap internal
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

set channel [open [file join $cases garbled.mag] w]
puts $channel "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 ten 20\n<< end >>"
close $channel
close [open [file join $cases empty.mag] w]

quit -noprompt
