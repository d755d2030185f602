# ============================================================================
# lvt_cell.tcl         minimal lvt test cell drawn in Magic
# ============================================================================

# The cell is an inverter-like pair on the hd template: nfet_01v8_lvt
# W 0.42 L 0.35 and pfet_01v8 W 0.84 L 0.15 on one poly line, rails on met1,
# nwell as in the kit's cells. Only the lvt gate position changes per case.

namespace eval lvt_cell {
    variable here   [file dirname [file normalize [info script]]]
    variable width  1.84
    variable height 2.72
}

proc lvt_cell::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Output folder: LVTN_CASE_DIR, else build/tests/cases in the repository.
proc lvt_cell::folder {} {
    variable here
    if {[info exists ::env(LVTN_CASE_DIR)]} {
        return $::env(LVTN_CASE_DIR)
    }
    return [file join [file dirname [file dirname $here]] build tests cases]
}

# Draws cell name with the lower-left corner of its lvt gate at (gate_x,
# gate_y) and writes name.gds. Magic writes lvtn as the gate grown by 0.18 um.
proc lvt_cell::draw {name gate_x gate_y} {
    variable width
    variable height
    set folder [lvt_cell::folder]
    file mkdir $folder

    drc off
    units microns
    cellname create $name
    load $name
    property FIXED_BBOX "0um 0um ${width}um ${height}um"

    # Rails and well
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
    rect nwell -0.19 1.305 [expr {$width + 0.19}] 2.91

    # nfet_01v8_lvt
    set gate_right [expr {$gate_x + 0.35}]
    set gate_top   [expr {$gate_y + 0.42}]
    rect ndiff [expr {$gate_x - 0.27}] $gate_y $gate_x $gate_top
    rect ndiff $gate_right $gate_y [expr {$gate_right + 0.27}] $gate_top
    rect nfetlvt $gate_x $gate_y $gate_right $gate_top
    rect poly $gate_x [expr {$gate_y - 0.13}] $gate_right $gate_y
    rect poly $gate_x $gate_top $gate_right [expr {$gate_top + 0.13}]

    # pfet_01v8 on the same poly line
    set centre [expr {$gate_x + 0.175}]
    set p_left [expr {$centre - 0.075}]
    set p_right [expr {$centre + 0.075}]
    rect poly $p_left [expr {$gate_top + 0.13}] $p_right 1.52
    rect pdiff [expr {$p_left - 0.27}] 1.65 $p_left 2.49
    rect pdiff $p_right 1.65 [expr {$p_right + 0.27}] 2.49
    rect pfet $p_left 1.65 $p_right 2.49
    rect poly $p_left 1.52 $p_right 1.65
    rect poly $p_left 2.49 $p_right 2.62

    # Rail labels
    box 0.1um -0.1um 0.3um 0.1um
    label VGND c metal1
    box 0.1um [expr {$height - 0.1}]um 0.3um [expr {$height + 0.1}]um
    label VPWR c metal1

    gds write [file join $folder $name.gds]
}
