# ==============================================================================
# rules.tcl : sky130 layout rules used by the tiles
# ==============================================================================
# Lengths in um, named as in the SkyWater SKY130 periphery rules. The tiles
# draw in integer nanometres, so rule::nm converts a length and refuses one
# off the 5 nm grid.

namespace eval rule {
    variable um
    array set um {
        diff/tap.2     0.420
        diff/tap.3     0.270
        diff/tap.4     0.290
        diff/tap.10    0.180
        diff/tap.15b   0.370
        poly.1b        0.350
        poly.2         0.210
        poly.8         0.130
        poly.9         0.480
        licon.1        0.170
        licon.1c       2.000
        licon.2        0.170
        licon.5c       0.060
        licon.7        0.120
        licon.8        0.050
        licon.8a       0.080
        licon.9        0.235
        licon.11       0.055
        li.1           0.170
        li.3           0.170
        li.5           0.080
        ct.1           0.170
        ct.2           0.190
        m1.2           0.140
        m1.4           0.030
        m1.5           0.060
        via.1a         0.150
        via.4a         0.055
        via.5a         0.085
        m2.1           0.140
        m2.2           0.140
        m2.4           0.055
        m2.5           0.085
    }

    proc um {name} {
        variable um
        if {![info exists um($name)]} {
            error "rule $name is not in layout/rules.tcl"
        }
        return $um($name)
    }

    proc nm {name} {
        set value [expr {round([um $name] * 1000.0)}]
        if {$value % 5 != 0} {
            error "rule $name = [um $name] um is off the 5 nm grid"
        }
        return $value
    }
}
