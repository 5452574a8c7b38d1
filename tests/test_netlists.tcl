# ==============================================================================
# test_netlists.tcl : placeholder filling of tile netlists
# ==============================================================================

source [file join $root scripts netlists.tcl]

test netlist_fills_numbers {
    set text "XM D G S B model w={W} l={L} m={NF}"
    expect_equal "filled line" \
        [expr {[fill alf_finger_n $text {W 1.0 L 0.35 NF 4}] eq "XM D G S B model w=1.0 l=0.35 m=4"}] 1
}
test netlist_unknown_placeholder {
    expect_error {fill alf_finger_n "w={WIDTH}" {W 1.0}} \
        "alf_finger_n: placeholder {WIDTH} has no value*"
}
test netlist_stray_brace {
    expect_error {fill alf_finger_n "w=\{W\} l=\{L" {W 1.0 L 0.35}} \
        "alf_finger_n: a brace is left*"
}
test netlist_built_finger_is_numeric {
    set channel [open [file join $root build netlists alf_finger_n.spice]]
    set text [read $channel]
    close $channel
    if {[regexp {[{}]} $text]} {
        error "the built netlist still holds a placeholder"
    }
    if {![regexp {XM\s+D\s+G\s+S\s+B\s+sky130_fd_pr__nfet_01v8_lvt\s+w=1.0\s+l=0.35\s+m=4} $text]} {
        error "the built netlist does not hold the default finger row"
    }
}
test netlist_missing_source {
    set dir [scratch_dir netlist_missing]
    expect_error {write_netlist [file join $dir alf_nothing.spice] [file join $dir out.spice]} \
        "couldn't open*alf_nothing.spice*"
    expect_equal "output written" [file exists [file join $dir out.spice]] 0
}
test netlist_ports_against_pins {
    set text ".subckt alf_mirror_n G D1 D2 S B\nXREF G G S B model\n.ends\n"
    check_ports alf_mirror_n $text {G D1 D2 S B}
    expect_error {check_ports alf_mirror_n $text {G D1 D2 D3 S B}} \
        "alf_mirror_n: the netlist ports {G D1 D2 S B} differ from the tile pins {G D1 D2 D3 S B}"
    expect_error {check_ports alf_mirror_p $text {G S B}} \
        "alf_mirror_p: the netlist holds no .subckt alf_mirror_p line"
}
