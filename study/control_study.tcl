# ==============================================================================
# control_study.tcl : control stage gain at the band edges
# ==============================================================================

namespace eval control {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    variable sweep  0.6
    variable step   0.002
    variable delta  0.01
    variable edges  {400 550}
    variable columns {corner vdd edge_mhz is_ua vod_v gain_ua_per_v tail_v s_v}
}

source [file join $control::root study ring_study.tcl]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The load is a copy of the ring's PMOS bias diode. VOP and VON move
# by half the differential sweep each about the OTA's output common mode
# at the same condition.
proc control::deck {corner vdd wave} {
    variable root
    variable sweep
    variable step
    set netlists [file join $root build netlists]
    set tail @m.xdut.xtail.msky130_fd_pr__nfet_01v8_lvt
    return "* control stage at [dict get $corner name], $vdd V
.lib [spice::models] [dict get $corner process]
.include [file join $netlists alf_control.spice]
.temp [dict get $corner temp]

VDD      vdd    0      $vdd
IB       vdd    ib     dc [sizing::value control_bias]u
XDUT     vop    von    s    ib   vdd  0  alf_control

* ring bias diode
[study::bias_diode d vdd]
VSENSE   d      s      0

* differential drive
VCM      cm     0      [study::common_mode [dict get $corner name] $vdd]
VD       vd     0      0
EOP      vop    cm     vd   0    0.5
EON      von    cm     vd   0    -0.5

.control
set num_threads=1
save i(vsense) v(xdut.tail) v(s) ${tail}\[vds\] ${tail}\[vdsat\]
dc VD -$sweep $sweep $step
wrdata $wave i(vsense) v(xdut.tail) v(s) ${tail}\[vds\] ${tail}\[vdsat\]
.endc
.end
"
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# Rows of Vod, IS in uA, tail, S and the tail device's room over its
# saturation voltage from the wrdata file, whose first column is the swept
# source.
proc control::load {path} {
    set rows {}
    foreach row [edges::load $path 5] {
        lassign $row vod is tail s vds vdsat
        lappend rows [list $vod [expr {$is * 1e6}] $tail $s [expr {$vds - $vdsat}]]
    }
    return $rows
}

proc control::interpolate {rows column vod} {
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        set v0 [lindex $previous 0]
        set v1 [lindex $row 0]
        if {$vod >= $v0 && $vod <= $v1} {
            set y0 [lindex $previous $column]
            set y1 [lindex $row $column]
            return [expr {$y0 + ($y1 - $y0) * ($vod - $v0) / ($v1 - $v0)}]
        }
    }
    error "Vod [format %g $vod] V lies outside the sweep"
}

# The first crossing of the current as the sweep rises, and the gain there
# by a central difference of delta either side. The gain is taken against
# the swing of one output about the common mode, which is half of Vod.
proc control::gain_at {rows current} {
    variable delta
    if {[llength $rows] < 3} {
        error "the sweep holds [llength $rows] points, fewer than three"
    }
    set crossing {}
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        lassign $previous v0 i0
        lassign $row      v1 i1
        if {$i0 < $current && $i1 >= $current} {
            set crossing [expr {$v0 + ($v1 - $v0) * ($current - $i0) / ($i1 - $i0)}]
            break
        }
    }
    if {$crossing eq ""} {
        lassign [lindex $rows 0] -> low
        lassign [lindex $rows end] -> high
        return -code error -errorcode [list CONTROL RANGE $low $high] \
            "IS of [format %g $current] uA lies outside the swept [format %.4g $low]\
            to [format %.4g $high] uA"
    }
    set low  [interpolate $rows 1 [expr {$crossing - $delta}]]
    set high [interpolate $rows 1 [expr {$crossing + $delta}]]
    return [dict create vod $crossing \
        gain [expr {2.0 * ($high - $low) / (2.0 * $delta)}] \
        tail [interpolate $rows 2 $crossing] \
        s    [interpolate $rows 3 $crossing]]
}

# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

proc control::main {jobs} {
    variable root
    variable edges
    variable columns
    set corners [study::corners [file join $root signoff pfm.limits.toml]]
    sizing::evaluate
    set curves [curve::read [file join $root doc ring_study.csv]]

    set batch {}
    foreach vdd $study::supplies {
        foreach corner $corners {
            set key [list [dict get $corner name] $vdd]
            set dir [file join $root build control_study [join $key _]]
            file delete -force $dir
            lappend batch [list $key [deck $corner $vdd [file join $dir wave.txt]] $dir]
        }
    }
    spice::batch $batch $jobs

    set lines [list [join $columns ,]]
    set ranges {}
    foreach job $batch {
        lassign $job key deck dir
        set rows [load [file join $dir wave.txt]]
        set rooms [lmap row $rows {lindex $row 4}]
        lappend ranges [list {*}$key [lindex $rows 0 1] [lindex $rows end 1] \
            [tcl::mathfunc::min {*}$rooms] [lindex $rows end 4]]
        foreach edge $edges {
            set current [curve::current_at [dict get $curves $key] $edge]
            set point [gain_at $rows $current]
            lappend lines [format "%s,%s,%d,%.2f,%.4f,%.1f,%.3f,%.3f" {*}$key $edge $current \
                [dict get $point vod] [dict get $point gain] [dict get $point tail] \
                [dict get $point s]]
            puts [lindex $lines end]
        }
    }
    set channel [open [file join $root doc control_study.csv] w]
    puts $channel [join $lines \n]
    close $channel
    write_rst [file join $root doc control_study.rst] $lines $ranges
}

# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

# The loop gain lines of the sizing report, from the study just written
proc control::loop_report {} {
    variable root
    set devices [characterise::read_table [file join $root sizing devices.tcl]]
    set lines [lindex [sizing::loop_report $devices [file join $root doc control_study.csv] \
        [file join $root doc ring_study.csv]] 0]
    return [join $lines \n]
}

proc control::write_rst {path lines ranges} {
    variable sweep
    variable step
    variable delta
    set out {}
    lappend out ".. Generated by make control-study (tclsh study/control_study.tcl), with control_study.csv. Not edited by hand." ""
    lappend out "Control stage study" "===================" ""
    lappend out "This section gives the DC gain of the control stage alf_control at the ring currents that give 400 and 550 MHz, on schematic, at the seven corners of the specification at 1.2 V and at 1.08 V."
    lappend out "The stage sinks its current from a copy of the ring's PMOS bias diode, and a bench source gives it its bias current of [sizing::value control_bias] uA."
    lappend out "VOP and VON move by half of Vod each about the OTA's output common mode at the same condition, which the OTA study gives, and Vod is swept from -$sweep to $sweep V in steps of [expr {round($step * 1000)}] mV."
    lappend out "The currents at the band edges are read from the ring study at the same condition."
    lappend out "The gain dIS/dV is a central difference over [expr {round($delta * 1000)}] mV of Vod either side of the point where the sweep first reaches that current, and it is taken against the swing of one output, half of Vod." ""

    lappend out "1 Stage under test" "------------------" ""
    lappend out "The sizes of the stage are listed in the following table, as the sizing script wrote them for this study." ""
    set rows {}
    foreach name {control_w control_l control_nf control_bias control_tail_w
                  control_tail_l control_tail_nf control_floor_w imin it} {
        lappend rows [list $name [sizing::value $name] [dict get $sizing::table $name unit]]
    }
    lappend out [study::table {Name Value Unit} $rows] ""

    lappend out "2 Control range" "---------------" ""
    lappend out "The ring current at both ends of the sweep is listed in the following table. Its design values are IMIN = [sizing::value imin] uA and IMIN + IT = [expr {[sizing::value imin] + [sizing::value it]}] uA. The study reports both ends and does not judge them. The sizing report takes the ring at IMIN + IT itself, so a top end short of it is judged nowhere yet and stays open for the loop study of the block."
    lappend out "The room of the tail device is its drain-source voltage less its saturation voltage, as the model gives it. The table gives the least room over the whole sweep and the room at its top end, where the pair steers all of IT into S. A positive room keeps the tail in saturation." ""
    set rows [lmap range $ranges {
        lassign $range corner vdd low high least top
        list $corner $vdd [format %.2f $low] [format %.1f $high] [format %.0f [expr {1e3 * $least}]] \
            [format %.0f [expr {1e3 * $top}]]
    }]
    lappend out [study::table [list Corner "VDD (V)" "IS at -$sweep V (uA)" "IS at +$sweep V (uA)" \
        "Least tail room (mV)" "Tail room at +$sweep V (mV)"] $rows] ""

    lappend out "3 Gain at the band edges" "------------------------" ""
    lappend out "The gain, the Vod at which the sweep reaches the band-edge current, and the tail and S nodes there are listed in the following table." ""
    set rows {}
    foreach line [lrange $lines 1 end] {
        lappend rows [split $line ,]
    }
    lappend out [study::table {Corner "VDD (V)" "Edge (MHz)" "IS (uA)" "Vod (V)" "dIS/dV (uA/V)" "Tail (V)" "S (V)"} $rows] ""

    lappend out "4 Loop gain" "-----------" ""
    lappend out "The sizing script took these gains with the slopes of the ring study and the converter's term at the best code of each corner, and printed the loop gain report below. Each crossover is dIS/dV x df/dIS x 2 (Cf + Cp/2)(VRP - VRN)/CI over 2 pi." ""
    lappend out "::" ""
    foreach line [split [loop_report] \n] {
        lappend out [string trimright "    $line"]
    }

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq $control::script} {
    set jobs [exec nproc]
    if {[info exists env(ALF_JOBS)]} {
        set jobs $env(ALF_JOBS)
    }
    if {[catch {control::main $jobs} message]} {
        puts stderr "control_study.tcl: $message"
        exit 1
    }
}
