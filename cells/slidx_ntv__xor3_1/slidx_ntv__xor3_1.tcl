# ============================================================================
# slidx_ntv__xor3_1.tcl       three-input XOR layout, drive 1
# ============================================================================

source [file join [pwd] tcl template.tcl]

set ports {A B C VGND VNB VPB VPWR X}
template::begin slidx_ntv__xor3_1 22

# Two halves, each a NAND2, an OAI21 and an inverter, as in xor2_1. The
# first makes yab = A ^ B, the second X = yab ^ C. The second half's
# bridged input is yab and its strapped input C, so that each series stack
# has the schematic's order (C next to VGND in the NAND2, yab next to VPWR
# in the OAI21).
template::columns {
    {gap  VGND      VPWR}
    {gate B}
    {gap  -         nab}
    {gate A}
    {gap  nab|nx    VPWR}
    {gate A}
    {gap  xab       -}
    {gate B}
    {gap  nx        xab}
    {gate nab}
    {gap  VGND      VPWR}
    {gate xab}
    {gap  yab|VGND  yab|VPWR}
    {gate C}
    {gap  -         nyc}
    {gate yab}
    {gap  nyc|nz    VPWR}
    {gate yab}
    {gap  xn        -}
    {gate C}
    {gap  nz        xn}
    {gate nyc}
    {gap  VGND      VPWR}
    {gate xn}
    {gap  X         X}
}
template::devices

# One half: FIRST is the index of its first gap, INPUT its bridged input,
# STRAP its strapped input, then its NAND2, OAI21 foot, OAI21 and output
# nets. Returns the x of the output's nfet contact and of the bridged pad.
proc half {first input strap nand foot mid output} {
    set g [expr {$first}]
    set last [expr {$first == 0 ? "l" : "c"}]

    # Supplies
    if {$first == 0} {
        template::to_rail n $g
        template::to_rail p $g H c
    } else {
        template::to_rail n $g N r
        template::to_rail p $g H r
    }
    template::to_rail p [expr {$g + 2}] H l
    template::to_rail n [expr {$g + 5}] N c y
    template::to_rail p [expr {$g + 5}] H r y

    # Output joins both rows at the right of the half
    set where [expr {$first == 0 ? "l" : "c"}]
    set out_n [template::contact n [expr {$g + 6}] N $where]
    set out_p [template::contact p [expr {$g + 6}] P2 $where]
    template::riser $output $out_n N P3
    template::lane $output P2 $out_p $out_n

    # Bridged input on one pad, strapped input on two pads on the 1.53 um track
    set a_x [template::pad [expr {$g + 2}] -0.025 y]
    template::bridge [expr {$g + 2}] [expr {$g + 3}]
    template::riser $input $a_x N M
    set b_left [template::pad [expr {$g + 1}] 0.025 y]
    set b_right [template::pad [expr {$g + 4}] -0.105 y]
    template::riser $strap $b_left M P1
    template::riser $strap $b_right M P1
    template::strap $strap P1 [list $b_left $b_right]

    # OAI21 foot: the two parallel nfets to the NAND2 gate's device
    set foot_left [template::contact n [expr {$g + 2}] N r y]
    set foot_right [template::contact n [expr {$g + 4}]]
    template::strap $foot N [list $foot_left $foot_right]

    # OAI21 output to the inverter gate
    set mid_n [template::contact n [expr {$g + 3}]]
    set mid_p [template::contact p [expr {$g + 4}] P1 c y]
    set mid_gate [template::pad [expr {$g + 6}] -0.025 y]
    set mid_rise [expr {[template::gate_x [expr {$g + 3}]] + 0.025}]
    set mid_via [expr {$mid_p + 0.015}]
    template::lane $mid N $mid_rise $mid_n
    template::riser $mid $mid_rise N P2
    template::lane $mid P2 $mid_rise $mid_p
    template::riser $mid $mid_p P1 P2
    template::lane $mid P1 $mid_p $mid_via
    template::riser $mid $mid_gate M P1
    template::strap $mid P1 [list $mid_via $mid_gate]

    # NAND2 output under the VPWR contact of its gap, then over the top lane
    set nand_n [template::contact n [expr {$g + 2}] N l y]
    set nand_p [template::contact p [expr {$g + 1}] P2 r y]
    set nand_gate [template::pad [expr {$g + 5}] 0.04]
    set nand_up [expr {$nand_n + 0.42}]
    set low {1.585 1.755}
    template::shape locali $nand [expr {$nand_n - 0.085}] 0.425 [expr {$nand_n + 0.085}] [lindex $low 1]
    template::shape locali $nand [expr {$nand_p - 0.085}] [lindex $low 0] [expr {$nand_up + 0.085}] [lindex $low 1]
    template::shape locali $nand [expr {$nand_up - 0.085}] [lindex $low 0] [expr {$nand_up + 0.085}] 2.295
    template::lane $nand P3 $nand_up $nand_gate
    template::riser $nand $nand_gate M P3

    return [list $out_n $a_x $b_left]
}

lassign [half 0 A B nab nx xab yab] yab_x a_x b_x
lassign [half 6 yab C nyc nz xn X] x_x yab_pad c_x

# yab from the first half's output to the second half's bridged pad
template::strap yab N [list $yab_x $yab_pad]

# Pins
template::pin_at A $a_x M [lsearch $ports A] input
template::pin_at B $b_x M [lsearch $ports B] input
template::pin_at C $c_x M [lsearch $ports C] input
template::pin_at X $x_x M [lsearch $ports X] output

template::finish $ports [file join [pwd] build]
quit -noprompt
