# ==============================================================================
# extract.tcl : Magic batch extraction of one layout to SPICE
# ==============================================================================

proc extract_layout {} {
    global env
    set layout $env(ALF_LAYOUT)
    set out    $env(ALF_OUT)
    set cell   [file rootname [file tail $layout]]
    load $layout -silent
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -p $out -o [file join $out $cell.spice]
}

if {[catch extract_layout message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
