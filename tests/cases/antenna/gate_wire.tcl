# ------------------------------------------------------------------------------
# gate_wire.tcl  nfet gates on metal1 wires for the antenna tests
# ------------------------------------------------------------------------------

# Run in Magic with the sky130A rc file. Every cell is written to its own GDS
# (gate_long.gds and so on) in the current folder.
#
# The gate is 0.42 x 0.15 um, so the metal1 sidewall limit of 400 in the tech
# file's antenna rules is reached by a wire about 34.3 um long. gate_over and
# gate_under straddle it by about 1 %, and gate_tied is gate_long with an ndiff
# tie on the gate's li.

drc off
snap internal
crashbackups stop

proc gate_with_wire {name length tied} {
    load $name -silent

    # nfet with contacted source and drain
    box 0um 0um 1.01um 0.42um
    paint ndiff
    box 0.43um 0um 0.58um 0.42um
    paint nfet
    foreach x {0.06 0.78} {
        box ${x}um 0.125um [expr {$x + 0.17}]um 0.295um
        paint ndc
        box ${x}um 0.045um [expr {$x + 0.17}]um 0.375um
        paint li
    }

    # gate up to metal1
    box 0.43um -0.13um 0.58um 0.6um
    paint poly
    box 0.35um 0.6um 0.66um 1.07um
    paint poly
    box 0.42um 0.75um 0.59um 0.92um
    paint pc
    box 0.42um 0.67um 0.59um 1.0um
    paint li
    box 0.42um 0.79um 0.59um 0.96um
    paint mcon

    # wire
    box 0.35um 0.72um 0.66um [expr {1.03 + $length}]um
    paint m1

    # diffusion tie
    if {$tied} {
        box -1.0um 0.8um -0.4um 1.4um
        paint ndiff
        box -0.785um 1.015um -0.615um 1.185um
        paint ndc
        box -0.865um 0.67um 0.59um 1.185um
        paint li
    }

    select top cell
    gds write $name.gds
}

gate_with_wire gate_long  100  0
gate_with_wire gate_short 5    0
gate_with_wire gate_tied  100  1
gate_with_wire gate_over  34.7 0
gate_with_wire gate_under 34.0 0
quit -noprompt
