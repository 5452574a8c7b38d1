# ==============================================================================
# test_follower.tcl : native follower drop, extracted against schematic
# ==============================================================================

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Each follower carries 5 uA from a gate at 0.9 V, the OTA output common mode,
# with its body on ground. The current is the bench's, within the 60 uA that
# followers, ICM, IF and bias share, until the sizing script sets it.
proc follower_deck {netlist} {
    global env
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return "* follower gate-source voltage at tt
.lib $models tt
.include $netlist
.temp 27
VDD     d   0  1.2
VG1     g1  0  0.9
VG2     g2  0  0.9
VG3     g3  0  0.9
IB1     s1  0  5u
IB2     s2  0  5u
IB3     s3  0  5u
XDUT    s1 s2 s3 g1 g2 g3 d 0  alf_follower_nvt
.control
set num_threads=1
op
let vgs1 = v(g1) - v(s1)
let vgs2 = v(g2) - v(s2)
let vgs3 = v(g3) - v(s3)
echo \"vgs1 = \$&vgs1\"
echo \"vgs2 = \$&vgs2\"
echo \"vgs3 = \$&vgs3\"
.endc
.end
"
}

proc follower_vgs {netlist name} {
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    set dir [scratch_dir follower_vgs_$name]
    set output [spice::run [follower_deck $netlist] $dir]
    return [spice::figures $output {vgs1 vgs2 vgs3}]
}

# ------------------------------------------------------------------------------
# Extracted tile against the schematic netlist
# ------------------------------------------------------------------------------

# The extraction adds only wiring capacitance and junction areas, so at DC
# the two decks must agree within 2 mV. The drop of a native device at tt
# is some tens of millivolts either side of zero, so a factor of 2 moves it
# by more than the tolerance, and a swapped source and drain moves it by
# volts.
test follower_vgs_extracted_matches_schematic {
    global root
    set extracted [follower_vgs [signoff_extract alf_follower_nvt] extracted]
    set schematic [follower_vgs [file join $root build netlists alf_follower_nvt.spice] schematic]
    foreach got $extracted want $schematic index {1 2 3} {
        if {abs($got - $want) > 0.002} {
            error "follower $index: Vgs is $got V extracted and $want V on schematic"
        }
        if {abs($got) > 0.3} {
            error "follower $index: Vgs of $got V is not the drop of a native follower"
        }
    }
    puts "      Vgs extracted {$extracted} V, schematic {$schematic} V"
}

# ------------------------------------------------------------------------------
# Figure reading
# ------------------------------------------------------------------------------

proc case_text {name} {
    set channel [open [file join $::tests_dir cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test figures_read_in_order {
    expect_equal "figures" [spice::figures "b = 2\na = 1.5e-3\n" {a b}] {1.5e-3 2}
}
test figures_missing_name_fails {
    expect_error {spice::figures [case_text ngspice_missing.txt] {vgs1 vgs2 vgs3}} \
        "ngspice printed no figure vgs3"
}
test figures_garbled_number_fails {
    expect_error {spice::figures [case_text ngspice_garbled.txt] {vgs1 vgs2 vgs3}} \
        "figure vgs2 = '0.0871x' is not a number"
}
test figures_empty_output_fails {
    expect_error {spice::figures "" {vgs1}} "ngspice printed no figure vgs1"
}
test follower_missing_netlist_fails {
    expect_error {follower_vgs [file join $::root build nothing.spice] missing} \
        "netlist */build/nothing.spice is missing"
}
