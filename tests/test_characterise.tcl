# ==============================================================================
# test_characterise.tcl : device table against hand figures and a rerun
# ==============================================================================

source [file join $root sizing characterise.tcl]

set characterise_table [file join $root sizing devices.tcl]

# ------------------------------------------------------------------------------
# Rerun of the driver
# ------------------------------------------------------------------------------

# The gm step deck runs along with the driver's decks, so that the step
# takes a free core of the rerun and adds no load time of its own.
proc characterise_step_deck {} {
    set device "sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35"
    return "* nfet_01v8_lvt drain current 0.5 mV either side of the diode bias
.lib [spice::models] tt
.temp 27
VDD     vdd    0    1.2
ID      vdd    d    10u
XD      d      d    0  0  $device
EG      g      0    d  0  1
VUP     gup    g    0.5m
VDOWN   gdown  g    -0.5m
ED      dd     0    d  0  1
VIUP    dup    dd   0
VIDOWN  ddown  dd   0
XUP     dup    gup    0  0  $device
XDOWN   ddown  gdown  0  0  $device
.control
set num_threads=1
op
let step_gm = (abs(i(viup)) - abs(i(vidown))) / 1m
let step_id = (abs(i(viup)) + abs(i(vidown))) / 2
echo \"step_gm = \$&step_gm\"
echo \"step_id = \$&step_id\"
.endc
.end
"
}

proc characterise_once {} {
    global characterise_done
    if {![info exists characterise_done]} {
        set dir [scratch_dir characterise]
        set code [catch {
            characterise::main [file join $dir devices.tcl] $dir \
                [list gm_step [characterise_step_deck]]
        } result]
        set characterise_done [list $code $result $dir]
    }
    lassign $characterise_done code result dir
    if {$code != 0} {
        error $result
    }
    return [list $result $dir]
}

proc characterise_compare {committed fresh tolerance} {
    foreach key [dict keys $committed] {
        if {![dict exists $fresh $key]} {
            error "the rerun has no figure $key"
        }
    }
    foreach key [dict keys $fresh] {
        if {![dict exists $committed $key]} {
            error "the committed table has no figure $key"
        }
        set old [dict get $committed $key]
        set new [dict get $fresh $key]
        if {abs($new - $old) > $tolerance * max(abs($new), abs($old))} {
            error "$key is $old in the committed table and $new on the rerun"
        }
    }
}

test characterise_table_is_current {
    global characterise_table
    lassign [characterise_once] outputs dir
    set fresh [characterise::read_table [file join $dir devices.tcl]]
    characterise_compare [characterise::read_table $characterise_table] $fresh 1e-3
    puts "      [dict size $fresh] figures agree within 0.1%"
}

test characterise_compare_missing_key_fails {
    expect_error {characterise_compare {a 1 b 2} {a 1} 1e-3} "the rerun has no figure b"
    expect_error {characterise_compare {a 1} {a 1 b 2} 1e-3} "the committed table has no figure b"
    expect_error {characterise_compare {a 1} {a 1.002} 1e-3} "a is 1 in the committed table and 1.002 on the rerun"
}

# ------------------------------------------------------------------------------
# Transconductance against a finite difference
# ------------------------------------------------------------------------------

# Two copies of the diode hold their drains at its bias and their gates
# 0.5 mV above and below it. The difference of their currents over 1 mV is
# gm, and their mean is the diode current.
test characterise_gm_id_matches_step {
    global characterise_table
    lassign [characterise_once] outputs dir
    lassign [spice::figures [dict get $outputs gm_step] {step_gm step_id}] gm id
    if {abs($id - 10e-6) > 0.01 * 10e-6} {
        error "the step copies carry $id A, not the diode current of 10 uA"
    }
    set step [expr {$gm / $id}]
    set table [characterise::figure $characterise_table nfet_01v8_lvt,gm_id,tt]
    if {abs($table - $step) > 0.05 * $step} {
        error "gm_id is $table 1/V in the table and $step 1/V by the step"
    }
    puts [format "      gm_id %.3f 1/V in the table, %.3f 1/V by the step" $table $step]
}

# ------------------------------------------------------------------------------
# Gate capacitance against a hand figure
# ------------------------------------------------------------------------------

# Parameters of the one bin of a binned model that holds L and W in m.
proc characterise_bin {model length width} {
    set path [file join [file dirname [spice::models]] continuous models_fet.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [string map [list "\n.model " \x01] $text] \x01] 1 end] {
        if {![string match "$model.* *" $block]} {
            continue
        }
        set block [string map [list "\n+" " "] [lindex [split [string map [list "\n\n" \x01] $block] \x01] 0]]
        set params {}
        foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*\{?([-+0-9.eE]+)} $block] {
            dict set params [string tolower $name] $value
        }
        if {[dict get $params lmin] <= $length && $length < [dict get $params lmax] &&
            [dict get $params wmin] <= $width && $width < [dict get $params wmax]} {
            lappend found $params
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] bins of $model for L $length m and W $width m"
    }
    return [lindex $found 0]
}

# The bin nlowvt_model.22 of nfet_01v8_lvt at 4/0.35 has toxe 4.148 nm,
# epsrox 3.9 and cgso = cgdo = 2.393e-10 F/m, divided by a tox ratio that
# is 1 at tt. Per um of width:
#   Cox x L     3.9 x 8.854e-12 F/m / 4.148 nm x 0.35 um  = 2.914 fF/um
#   overlaps    2 x 0.2393 fF/um                          = 0.479 fF/um
#   total                                                 = 3.392 fF/um
# The model gives some 13% less. The inversion charge sits below the oxide
# and the effective length is 0.326 um. A tolerance of 30% still catches a
# factor of 2 or a width left out.
test characterise_cgg_on_matches_hand {
    global characterise_table
    set bin [characterise_bin nlowvt_model 0.35e-6 4e-6]
    set cox [expr {[dict get $bin epsrox] * 8.854e-12 / [dict get $bin toxe]}]
    set overlap [expr {[dict get $bin cgso] + [dict get $bin cgdo]}]
    set hand [expr {($cox * 0.35e-6 + $overlap) * 1e9}]
    set table [characterise::figure $characterise_table nfet_01v8_lvt,cgg_on,tt]
    if {abs($table - $hand) > 0.3 * $hand} {
        error "cgg_on is $table fF/um in the table and $hand fF/um by hand"
    }
    puts [format "      cgg_on %.3f fF/um in the table, %.3f fF/um by hand" $table $hand]
}

# ------------------------------------------------------------------------------
# Drain junction against a hand figure
# ------------------------------------------------------------------------------

# Charge of a junction of zero-bias capacitance c0, grading m and built-in
# voltage pb over a reverse swing from 0 to v, over v.
proc characterise_junction_average {c0 m pb v} {
    return [expr {$c0 * $pb / ((1.0 - $m) * $v) * (pow(1.0 + $v / $pb, 1.0 - $m) - 1.0)}]
}

# The drain of an inner finger of 4 um has ad = 0.28 x 4 / 2 = 0.56 um2 and
# pd = 0.28 + 4 = 4.28 um, of which 0.28 um lies along the field and the
# rest along the gate. At tt the bin of nfet_01v8_lvt at 4/0.35 has
# cjs = 1.21e-3 F/m2, mjs 0.422 and pbs 0.748 V, which average to 0.797 of
# the zero-bias value over 0 to 1.2 V, and cjsws = 3.23e-11 F/m with almost
# no grading:
#   area        1.21 fF/um2 x 0.797 x 0.56 um2   = 0.540 fF
#   field edge  0.0323 fF/um x 0.28 um           = 0.009 fF
#   per um of width                              = 0.137 fF/um
# The gate edge is in cdo, not in cjd. A tolerance of 10% catches a factor
# of 2 or a region of the wrong width.
test characterise_cjd_matches_hand {
    global characterise_table
    set bin [characterise_bin nlowvt_model 0.35e-6 4e-6]
    set junction [row::junctions 4.0 finger]
    set field [expr {[dict get $junction pd] - 4.0}]
    set area [characterise_junction_average [dict get $bin cjs] [dict get $bin mjs] [dict get $bin pbs] 1.2]
    set edge [characterise_junction_average [dict get $bin cjsws] [dict get $bin mjsws] [dict get $bin pbsws] 1.2]
    set hand [expr {($area * [dict get $junction ad] * 1e-12 + $edge * $field * 1e-6) * 1e15 / 4.0}]
    set table [characterise::figure $characterise_table nfet_01v8_lvt,cjd,tt]
    if {abs($table - $hand) > 0.1 * $hand} {
        error "cjd is $table fF/um in the table and $hand fF/um by hand"
    }
    puts [format "      cjd %.4f fF/um in the table, %.4f fF/um by hand" $table $hand]
}

# ------------------------------------------------------------------------------
# Table reader
# ------------------------------------------------------------------------------

proc characterise_write_case {name text} {
    set path [file join [scratch_dir characterise_$name] devices.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test characterise_reader_returns_figure {
    set path [characterise_write_case read "# nfet_01v8_lvt\nset device(nfet_01v8_lvt,vgs,tt)  0.5875\n"]
    expect_equal "vgs" [characterise::figure $path nfet_01v8_lvt,vgs,tt] 0.5875
}
test characterise_reader_missing_key_fails {
    set path [characterise_write_case missing "set device(nfet_01v8_lvt,vgs,tt)  0.5875\n"]
    expect_error {characterise::figure $path nfet_01v8_lvt,vgs,ff_hot@1.2} \
        "*/devices.tcl has no device figure nfet_01v8_lvt,vgs,ff_hot@1.2"
}
test characterise_reader_garbled_value_fails {
    set path [characterise_write_case garbled "set device(nfet_01v8_lvt,vgs,tt)  0.5875x\n"]
    expect_error {characterise::figure $path nfet_01v8_lvt,vgs,tt} \
        "*line 1: device(nfet_01v8_lvt,vgs,tt) = '0.5875x' is not a number"
}
test characterise_reader_unparsed_line_fails {
    set path [characterise_write_case unparsed "set device(nfet_01v8_lvt,vgs,tt)\n"]
    expect_error {characterise::figure $path nfet_01v8_lvt,vgs,tt} \
        "*line 1 is not a device figure: 'set device(nfet_01v8_lvt,vgs,tt)'"
    set path [characterise_write_case twice "set device(a,b,c) 1\nset device(a,b,c) 2\n"]
    expect_error {characterise::figure $path a,b,c} "*line 2: device(a,b,c) is set twice"
}
test characterise_reader_missing_table_fails {
    expect_error {characterise::figure [file join $::root build nothing.tcl] a,b,c} \
        "device table */build/nothing.tcl is missing"
}
