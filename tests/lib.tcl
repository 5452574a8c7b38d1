# ==============================================================================
# lib.tcl : helpers shared by the test files
# ==============================================================================

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching '$pattern', got none"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc expect_equal {what got want} {
    if {$got != $want} {
        error "$what is $got, expected $want"
    }
}

proc expect_near {what got want} {
    if {![string is double -strict $got] || abs($got - $want) > 1e-6} {
        error "$what is $got, expected $want"
    }
}

# the seven corners at 1.2 V, then at 1.08 V, as {corner vdd}
proc fourteen_conditions {} {
    set conditions {}
    foreach vdd {1.2 1.08} {
        foreach corner {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} {
            lappend conditions [list $corner $vdd]
        }
    }
    return $conditions
}

proc scratch_dir {name} {
    global root
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# runs Magic in batch with the kit's rc file, returns {exit_code output}
proc run_magic {script vars} {
    global env root
    set kit sky130A
    set rc [file join $env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    foreach {name value} $vars {
        set env($name) $value
    }
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output options]
    foreach {name value} $vars {
        unset env($name)
    }
    if {$code != 0 && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return [list $code $output]
}

# builds one tile with parameter overrides into a scratch folder
proc build_tile {cell params dir} {
    global root
    return [run_magic [file join $root layout build.tcl] \
        [list ALF_CELL $cell ALF_KIT sky130A ALF_OUT $dir ALF_PARAMS $params]]
}

# builds one tile into a scratch folder and extracts it with Magic, returning
# the path of its SPICE netlist
proc extract_tile {cell params dir} {
    lassign [build_tile $cell $params $dir] code output
    if {$code != 0} {
        error "build failed: $output"
    }
    lassign [run_magic [file join $::tests_dir extract.tcl] \
        [list ALF_LAYOUT [file join $dir mag $cell.mag] ALF_OUT $dir]] code output
    if {$code != 0} {
        error "extraction failed: $output"
    }
    return [file join $dir $cell.spice]
}

# signoff's extraction of a built tile, the netlist that signoff simulates
proc signoff_extract {cell} {
    global root
    foreach path [list build/mag/$cell.mag build/netlists/$cell.spice] {
        if {![file exists [file join $root $path]]} {
            error "$path is not built, run make netlists tiles"
        }
    }
    set here [pwd]
    cd $root
    set code [catch {exec signoff extract signoff/pfm.toml $cell 2>@1} output]
    cd $here
    if {$code != 0} {
        error "signoff extract failed: $output"
    }
    set path [file join $root build extracted $cell.spice]
    if {![file exists $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# devices of an ext2spice netlist as a list of {terminals model w l}
proc spice_devices {path} {
    set channel [open $path]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {![string match X* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set w ""
        set l ""
        foreach word $words {
            regexp {^w=(\S+)$} $word -> w
            regexp {^l=(\S+)$} $word -> l
        }
        set model [lindex $words 5]
        lappend devices [list [lrange $words 1 4] $model $w $l]
    }
    close $channel
    return $devices
}
