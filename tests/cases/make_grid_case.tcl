# ==============================================================================
# make_grid_case.tcl : a tile that Magic writes on the 10 nm grid
# ==============================================================================
# Run from the project root:
#   tclsh tests/cases/make_grid_case.tcl

set cases [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $cases]]
set kit   sky130A
set rc    [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]

# alf_res_hpo at L 15.71 um has every edge on the 10 nm grid, so a Magic
# session of its own writes it at magscale 1 1. The build runs alone for that
# reason, as the project's own build does.
set scratch [file join $root build tests grid_case]
file delete -force $scratch
file mkdir $scratch
set env(ALF_CELL)   alf_res_hpo
set env(ALF_KIT)    $kit
set env(ALF_OUT)    $scratch
set env(ALF_PARAMS) "W 0.69 L 15.71 N 4"
exec magic -dnull -noconsole -rcfile $rc [file join $root layout build.tcl] < /dev/null

set channel [open [file join $scratch mag alf_res_hpo.mag]]
set text [read $channel]
close $channel
if {[regexp -line {^magscale} $text]} {
    error "Magic wrote the case with a magscale line, so it no longer shows the 10 nm grid"
}
set channel [open [file join $cases res_ten_nm_grid.mag] w]
puts -nonewline $channel [string map {alf_res_hpo res_ten_nm_grid} $text]
close $channel
