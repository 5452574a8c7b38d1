# ==============================================================================
# rules.tcl : sky130 layout rules used by the tiles
# ==============================================================================
# Lengths in um and areas (li.6, m1.6, nsd.10b, psd.10b) in um2, named as in
# the SkyWater SKY130 periphery rules. The tiles draw in integer nanometres,
# so rule::nm converts a length and refuses one off the 5 nm grid.

namespace eval rule {
    variable um
    array set um {
        grid           0.005
        difftap.1      0.150
        difftap.2      0.420
        difftap.3      0.270
        difftap.4      0.290
        difftap.8      0.180
        difftap.9      0.340
        difftap.10     0.180
        difftap.11     0.130
        poly.1a        0.150
        poly.1b        0.350
        poly.2         0.210
        poly.4         0.075
        poly.5         0.055
        poly.7         0.250
        poly.8         0.130
        licon.1        0.170
        licon.2        0.170
        licon.5a       0.040
        licon.5c       0.060
        licon.7        0.120
        licon.8        0.050
        licon.8a       0.080
        licon.9        0.235
        licon.11       0.055
        licon.14       0.190
        li.1           0.170
        li.3           0.170
        li.5           0.080
        li.6           0.0561
        ct.1           0.170
        ct.2           0.190
        ct.4           0.000
        m1.1           0.140
        m1.2           0.140
        m1.4           0.030
        m1.5           0.060
        m1.6           0.083
        nwell.1        0.840
        nwell.2a       1.270
        nsd.10b        0.07011
        psd.10b        0.07011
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
