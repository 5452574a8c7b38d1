# ==============================================================================
# make_ota_cases.tcl : recorded AC and operating-point cases
# ==============================================================================
# Run from the project root:
#   tclsh tests/cases/make_ota_cases.tcl

set cases [file dirname [file normalize [info script]]]

proc write_case {name text} {
    global cases
    set channel [open [file join $cases $name] w]
    puts -nonewline $channel $text
    close $channel
}

# wrdata rows of frequency, dB and phase, two real vectors
proc wrdata {points} {
    set text ""
    foreach {frequency db phase} $points {
        append text [format " %.8e %.8e  %.8e %.8e \n" $frequency $db $frequency $phase]
    }
    return $text
}

# ------------------------------------------------------------------------------
# AC curves
# ------------------------------------------------------------------------------

# Each curve falls through 0 dB halfway between its last two points in dB,
# so the unity-gain phase is the mean of their phases. The gain cases differ
# only in their first point, and the margin cases in their last phase.
#   name                     points: Hz dB degrees
set curves {
    ac_gain_below        {1e3 31.9 -180  1e6 20 -200  1e7 1 -230  1e8 -1 -250}
    ac_gain_above        {1e3 32.1 -180  1e6 20 -200  1e7 1 -230  1e8 -1 -250}
    ac_margin_past       {1e3 40 -5  1e6 10 -60  1e7 1 -130  1e8 -1 -140.2}
    ac_margin_inside     {1e3 40 -5  1e6 10 -60  1e7 1 -130  1e8 -1 -139.8}
    ac_margin_turned     {1e3 40 355  1e6 10 300  1e7 1 230  1e8 -1 219.8}
    ac_never_unity       {1e3 40 -5  1e6 10 -60  1e7 1 -130  1e8 0.5 -170}
    ac_below_unity       {1e3 -3 -5  1e6 -10 -60  1e7 -20 -130}
    ac_positive_feedback {1e3 40 178  1e6 10 120  1e7 1 60  1e8 -1 40}
}
foreach {name points} $curves {
    write_case $name.txt [wrdata $points]
}
set garbled [wrdata {1e3 40 -5  1e6 10 -60}]
write_case ac_garbled.txt [string map {1.00000000e+01 1.0000x000e+01} $garbled]
write_case ac_cut.txt [string range [wrdata {1e3 40 -5  1e6 10 -60  1e7 1 -130  1e8 -1 -140}] 0 end-20]

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

# Two devices as ngspice prints them, with Vds - Vdsat of 49 and 51 mV.
proc op_lines {path model values} {
    set text ""
    foreach {parameter value} $values {
        append text "@m.$path.m$model\[$parameter\] = $value\n"
    }
    return $text
}
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set short [op_lines xota.xsinka $nfet {id 2.0e-05 vds 1.79e-01 vdsat 1.30e-01 gm 2.0e-04 gds 1.0e-06 gmbs 3.0e-05}]
set wide  [op_lines xota.xloada $pfet {id 5.0e-06 vds 3.01e-01 vdsat 2.50e-01 gm 1.0e-04 gds 2.0e-07 gmbs 2.0e-05}]
write_case op_short_wide.txt "$short$wide"
write_case op_wide_short.txt "$wide$short"
write_case op_missing.txt [string map [list "\[gds\] = 1.0e-06\n" ""] $short]$wide
write_case op_garbled.txt [string map {1.79e-01 1.79e-01Note:} $short]$wide
write_case op_twice.txt "$short$wide$wide"

# ------------------------------------------------------------------------------
# Common-mode sweeps
# ------------------------------------------------------------------------------

# wrdata rows of the swept envelope difference and the error in V
proc sweep {points} {
    set text ""
    foreach {input error} $points {
        append text [format " %.8e %.8e \n" $input $error]
    }
    return $text
}
write_case cm_low_worst.txt  [sweep {-0.2 -0.0201 0 0.003 0.2 0.0199}]
write_case cm_high_worst.txt [sweep {-0.2 0.0199 0 0.003 0.2 -0.0201}]
write_case cm_two_points.txt [sweep {-0.2 0.001 0 0.002}]
write_case cm_shifted.txt    [sweep {-0.2 0.001 0.1 0.002 0.2 0.003}]
write_case cm_garbled.txt    [string map {3.00000000e-03 3.0000o000e-03} [sweep {-0.2 0.001 0 0.003 0.2 0.002}]]

# ------------------------------------------------------------------------------
# Study rows
# ------------------------------------------------------------------------------

set header "corner,vdd,vocm_v,idd_ua\n"
write_case ota_rows.csv         "${header}tt,1.2,0.7788,168.55\nss_hot,1.08,0.8008,165.46\n"
write_case ota_rows_short.csv   "${header}tt,1.2,0.7788,168.55\nss_hot,1.08,0.8008\n"
write_case ota_rows_garbled.csv "${header}tt,1.2,0.77o8,168.55\nss_hot,1.08,0.8008,165.46\n"
