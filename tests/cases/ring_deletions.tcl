# ==============================================================================
# ring_deletions.tcl : ring drawing with one command taken out
# ==============================================================================

# Runs script while ring::draw lacks the one command that pattern matches, as
# a deletion from layout/tiles/ring.tcl would leave it, and then restores it.
proc without_ring_command {pattern script} {
    set arguments [info args ring::draw]
    set body      [info body ring::draw]
    if {[regsub -all -- $pattern $body "" edited] != 1} {
        error "ring::draw does not hold exactly one match of $pattern"
    }
    proc ::ring::draw $arguments $edited
    catch {uplevel 1 $script} message options
    proc ::ring::draw $arguments $body
    return -options $options $message
}

# the tap contact columns of the left and right sides
set ring_columns {\n\s*draw::cut_column \$contact [^\n]*}

# the mcon rows of the top and bottom sides. Tcl joins a continued line into
# one when it reads the body, so one line holds the whole command.
set ring_mcon_rows {\n\s*draw::cut_row viali [^\n]*}
