# ============================================================================
# template.tcl         Magic Tcl cell template for unithd rows
# ============================================================================

# Sourced inside Magic. Coordinates are given in um and painted in Magic's
# internal unit of 0.005 um (magscale 1 2).

namespace eval template {
    variable site       0.46
    variable height     2.72

    # Rails and wells
    variable rail_half  0.24
    variable li_half    0.085
    variable nwell_bot  1.305
    variable well_ext   0.19
    variable nsdm_top   1.015
    variable psdm_bot   1.355

    # Device rows; NMOS from 0.37 um keeps lvtn 0.38 um from its mirror across VGND
    variable n_bot      0.37
    variable n_width    0.42
    variable n_length   0.35
    variable p_bot      1.485
    variable p_width    0.65
    variable p_length   0.15
    variable endcap     0.13
    variable wide_top   1.40

    # Contacts and their li
    variable cut        0.17
    variable cut_gate   0.055
    variable cut_diff   0.06
    variable li_over    0.08

    # Gaps between nfet gate edges; an end gap is a cut and its margins
    variable gap_contact 0.28
    variable gap_series  0.25
    variable gap_break   0.84

    # Side keep-out: an lvt gate whose top is at most the first value keeps
    # the second from the side, so its lvtn stays 0.38 um from a kit
    # neighbour's flush hvtp. Every other gate keeps side_any.
    variable side_rules {0.79 0.44 0.89 0.56}
    variable side_any   0.40

    # hvtp band across the whole width under the VPWR rail. Every kit cell
    # carries hvtp from 1.25 um to its top edge, so two kit cells meeting
    # corner to corner across a shared rail would touch at a point beside a
    # cell without hvtp (hvtp.1, hvtp.2); the band joins them. The pfet
    # gates end 0.205 um below it, so no device becomes hvt.
    variable hvtp_bottom 2.34

    # Poly contact of a gate pad, between the rows; psdm at 1.355 um caps it
    variable pad_cut    {1.075 1.245}

    # li lanes sit on the platform's met1 tracks (y = 0.17 + 0.34 k)
    variable lanes {N 0.51 L 0.85 M 1.19 P1 1.53 P2 1.87 P3 2.21}

    # Diffusion contact rows; P1 is lifted to clear the pdiff edge, and H
    # is the highest, for supply contacts whose strip rises to the rail
    variable cuts {
        N  {0.425 0.595}
        P1 {1.525 1.695}
        P2 {1.785 1.955}
        H  {1.925 2.095}
    }

    # Inner met1: 0.14 um straps, 0.29 x 0.23 um pads at each mcon
    variable strap_half  0.07
    variable pad_half_x  0.145
    variable pad_half_y  0.115
    variable pad_pitch   0.38
    variable met1_space  0.14
    variable edge_keep   0.30
    variable track_limit 2

    # Pin access: positions a router's mcon pad may take on each pin
    variable access_least 2
    variable access_step  0.005

    variable cell ""
    variable sites 0
    variable gates {}
    variable gaps {}
    variable gap_width {}
    variable shapes {}
    variable vias {}
    variable ports {}
}

proc template::iu {value} {
    return [expr {round($value * 200.0)}]
}

proc template::rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# Paints and records a shape of a net, so the access check can find it
proc template::shape {layer net x1 y1 x2 y2} {
    variable shapes
    rect $layer $x1 $y1 $x2 $y2
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
}

proc template::lane_y {name} {
    variable lanes
    if {![dict exists $lanes $name]} {
        error "unknown lane $name"
    }
    return [dict get $lanes $name]
}

# ----------------------------------------------------------------------------
# Cell frame
# ----------------------------------------------------------------------------

proc template::begin {name site_count {limit 2}} {
    variable cell $name
    variable sites $site_count
    variable track_limit $limit
    variable gates {}
    variable gaps {}
    variable gap_width {}
    variable shapes {}
    variable vias {}
    variable ports {}
    drc off
    snap internal
    load $name -silent
    cellname rename $name $name
    select top cell
    erase *
}

proc template::width {} {
    variable site
    variable sites
    return [expr {$sites * $site}]
}

proc template::side {} {
    variable side_rules
    variable n_bot
    variable n_width
    set top [expr {$n_bot + $n_width}]
    foreach {limit keep} $side_rules {
        if {$top <= $limit + 1e-9} {
            return $keep
        }
    }
    error "lvt gate top $top is above every side rule"
}

# ----------------------------------------------------------------------------
# Device columns
# ----------------------------------------------------------------------------

# Each item is {gate NET ?SHIFT? ?ROWS? ?PWIDTH?} or {gap N P ?EXTRA?}. N and
# P name the net contacted in that row's diffusion, "-" for an uncontacted
# node, "." for no diffusion and "L|R" for a diffusion break with a contact
# on each side. SHIFT moves the narrow pfet gate inside its column (at most
# 0.10 um); ROWS "n" makes a gate with no pfet, whose poly stops below the
# pfet row so a diffusion may run past it, and "p" one with no nfet, whose
# poly starts at its pad; PWIDTH narrows the pfet, which then needs a
# diffusion of its own. EXTRA widens a gap.
proc template::row_need {net} {
    variable gap_contact
    variable gap_series
    variable gap_break
    if {[string match *|* $net]} {
        return $gap_break
    }
    if {$net eq "-"} {
        return $gap_series
    }
    if {$net eq "."} {
        return 0.0
    }
    return $gap_contact
}

proc template::columns {items} {
    variable n_length
    variable p_length
    variable p_width
    variable side_any
    variable gates
    variable gaps

    set slot [expr {($n_length - $p_length) / 2.0}]
    set count [llength $items]
    set gate_items {}
    for {set index 1} {$index < $count} {incr index 2} {
        lassign [lindex $items $index] kind net shift rows width
        if {$kind ne "gate"} {
            error "item $index is $kind, not a gate"
        }
        if {$shift eq ""} {
            set shift 0.0
        }
        if {$rows eq ""} {
            set rows np
        }
        if {$rows ni {n p np}} {
            error "gate $net has rows $rows, not n, p or np"
        }
        if {$width eq ""} {
            set width $p_width
        }
        if {$width > $p_width + 1e-9 || $width < 0.42 - 1e-9} {
            error "gate $net has a pfet $width um wide, outside 0.42 to $p_width"
        }
        if {abs($shift) > $slot + 1e-9} {
            error "gate $net is shifted past its column"
        }
        lappend gate_items [list $net $shift $rows $width]
    }

    # Gate positions
    set side [side]
    set x $side
    set gates {}
    set gaps {}
    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lindex $items $index] kind n p extra
        if {$kind ne "gap"} {
            error "item $index is $kind, not a gap"
        }
        if {$extra eq ""} {
            set extra 0.0
        }
        set number [expr {$index / 2}]
        set last [expr {$index == $count - 1}]
        if {$index == 0} {
            set x [expr {$x + $extra}]
        } elseif {!$last} {
            set left [lindex $gate_items [expr {$number - 1}] 1]
            set right [lindex $gate_items $number 1]
            set need [row_need $n]
            set need_p [expr {[row_need $p] - 2 * $slot + $left - $right}]
            set x [expr {$x + max($need, $need_p) + $extra}]
        }
        lappend gaps [dict create n $n p $p]
        if {!$last} {
            lassign [lindex $gate_items $number] net shift rows width
            lappend gates [dict create net $net x $x shift $shift rows $rows width $width]
            set x [expr {$x + $n_length}]
        }
    }

    # Every device has a terminal on each side
    for {set index 1} {$index <= [llength $gates]} {incr index} {
        set gate [lindex $gates [expr {$index - 1}]]
        foreach row {n p} {
            if {[dict get $gate rows] ni [list $row np]} {
                continue
            }
            set left [dict get [lindex $gaps [expr {$index - 1}]] $row]
            set right [dict get [lindex $gaps $index] $row]
            if {$left eq "." || $right eq "."} {
                error "$row device of gate $index ([dict get $gate net]) lacks diffusion on a side"
            }
        }
    }

    # Keep-outs
    set right [expr {[width] - $side}]
    if {$x > $right + 1e-9} {
        error "columns need [format %.3f [expr {$x + $side}]] um, the cell has [width] um"
    }
    foreach gate $gates {
        set centre [expr {[dict get $gate x] + $n_length / 2.0 + [dict get $gate shift]}]
        if {$centre - $p_length / 2.0 < $side_any - 1e-9
                || $centre + $p_length / 2.0 > [width] - $side_any + 1e-9} {
            error "pfet gate [dict get $gate net] is within $side_any um of a side"
        }
    }
}

proc template::gate {index} {
    variable gates
    set gate [lindex $gates [expr {$index - 1}]]
    if {$gate eq ""} {
        error "no gate $index"
    }
    return $gate
}

# Centre of column INDEX (from 1); row p follows the shifted pfet gate
proc template::gate_x {index {row n}} {
    variable n_length
    set gate [gate $index]
    set centre [expr {[dict get $gate x] + $n_length / 2.0}]
    if {$row eq "p"} {
        set centre [expr {$centre + [dict get $gate shift]}]
    }
    return $centre
}

# Inner gate edges around gap INDEX in a row, "" beyond the last gate
proc template::gap_edges {index row} {
    variable gates
    variable n_length
    variable p_length
    set left ""
    set right ""
    if {$index > 0} {
        set left [expr {[gate_x $index $row] + ($row eq "n" ? $n_length : $p_length) / 2.0}]
    }
    if {$index < [llength $gates]} {
        set right [expr {[gate_x [expr {$index + 1}] $row] - ($row eq "n" ? $n_length : $p_length) / 2.0}]
    }
    return [list $left $right]
}

# Centre of a contact in gap INDEX: l, c or r inside a wide gap, and the
# left or right side of a diffusion break
proc template::gap_x {index row {where c}} {
    variable gaps
    variable cut
    variable cut_gate
    set gap [lindex $gaps $index]
    if {$gap eq ""} {
        error "no gap $index"
    }
    lassign [gap_edges $index $row] left right
    set offset [expr {$cut_gate + $cut / 2.0}]
    if {$left eq ""} {
        return [expr {$right - $offset}]
    }
    if {$right eq ""} {
        return [expr {$left + $offset}]
    }
    set low [expr {$left + $offset}]
    set high [expr {$right - $offset}]
    switch -- $where {
        l {return $low}
        r {return $high}
        c {return [expr {($low + $high) / 2.0}]}
    }
    error "unknown contact place $where"
}

proc template::gap_net {index row {where c}} {
    variable gaps
    set net [dict get [lindex $gaps $index] $row]
    if {[string match *|* $net]} {
        lassign [split $net |] left right
        return [expr {$where eq "r" ? $right : $left}]
    }
    return $net
}

proc template::row_span {row {index ""} {where c}} {
    variable n_bot
    variable n_width
    variable p_bot
    variable p_width
    variable gaps
    variable gap_width
    if {$row eq "n"} {
        return [list $n_bot [expr {$n_bot + $n_width}]]
    }
    set width $p_width
    if {$index ne ""} {
        set side [expr {[string match *|* [dict get [lindex $gaps $index] p]] ? $where : "c"}]
        if {[dict exists $gap_width $index,$side]} {
            set width [dict get $gap_width $index,$side]
        }
    }
    return [list $p_bot [expr {$p_bot + $width}]]
}

# Diffusion runs across gate INDEX in ROW: a device of that row, or a gate
# of the other row only that a diffusion passes, with one net on both sides
proc template::carries {index row} {
    variable gaps
    set gate [gate $index]
    set left [dict get [lindex $gaps [expr {$index - 1}]] $row]
    set right [dict get [lindex $gaps $index] $row]
    if {[dict get $gate rows] in [list $row np]} {
        return 1
    }
    if {$left eq "." || $right eq "." || [string match *|* $left] || [string match *|* $right]} {
        return 0
    }
    if {$left ne "-" && $right ne "-" && $left ne $right} {
        return 0
    }
    return 1
}

# Runs of diffusion in a row as {first_gap first_side last_gap last_side}
proc template::segments {row} {
    variable gaps
    set count [llength $gaps]
    set runs {}
    set start ""
    for {set index 0} {$index < $count} {incr index} {
        set net [dict get [lindex $gaps $index] $row]
        if {$start eq "" && $net ne "."} {
            set start [list $index [expr {[string match *|* $net] ? "r" : "c"}]]
        }
        if {$start eq ""} {
            continue
        }
        set ends [expr {$index == $count - 1 || [string match *|* $net] && $index != [lindex $start 0]}]
        if {!$ends && ![carries [expr {$index + 1}] $row]} {
            set ends 1
        }
        if {$ends} {
            lappend runs [list {*}$start $index [expr {[string match *|* $net] ? "l" : "c"}]]
            set start ""
            if {[string match *|* $net] && $index < $count - 1 && [carries [expr {$index + 1}] $row]} {
                set start [list $index r]
            }
        }
    }
    foreach run $runs {
        lassign $run first - last -
        foreach index [list $first $last] {
            if {[dict get [lindex $gaps $index] $row] in {- .}} {
                error "$row diffusion ends at gap $index with no contact"
            }
        }
    }
    return $runs
}

# Width of the pfets over a run of gaps; they must agree
proc template::run_width {first last} {
    variable p_width
    set width ""
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set gate [gate $index]
        if {[dict get $gate rows] eq "n"} {
            continue
        }
        if {$width ne "" && abs($width - [dict get $gate width]) > 1e-9} {
            error "pfets of widths $width and [dict get $gate width] share a diffusion"
        }
        set width [dict get $gate width]
    }
    return [expr {$width eq "" ? $p_width : $width}]
}

# Paints each run of diffusion and the gates
proc template::devices {} {
    variable gates
    variable gaps
    variable gap_width
    variable pad_cut
    variable li_over
    variable n_length
    variable p_length
    variable p_bot
    variable endcap
    variable cut
    variable cut_diff
    variable wide_top

    set reach [expr {$cut / 2.0 + $cut_diff}]
    set gap_width [dict create]
    foreach row {n p} {
        set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        foreach run [segments $row] {
            lassign $run first first_side last last_side
            lassign [row_span $row] y1 y2
            if {$row eq "p"} {
                set width [run_width $first $last]
                set y2 [expr {$p_bot + $width}]
                for {set index $first} {$index <= $last} {incr index} {
                    set side c
                    if {$index == $first && $first_side eq "r"} {
                        set side r
                    } elseif {$index == $last && $last_side eq "l"} {
                        set side l
                    }
                    dict set gap_width $index,$side $width
                }
            }
            rect $diff [expr {[gap_x $first $row $first_side] - $reach}] $y1 \
                [expr {[gap_x $last $row $last_side] + $reach}] $y2
        }
    }

    # Wide poly over the lvt NMOS, narrow over the PMOS
    lassign [row_span n] ny1 ny2
    for {set index 1} {$index <= [llength $gates]} {incr index} {
        set gate [gate $index]
        set x [dict get $gate x]
        set narrow_bottom [expr {$wide_top - 0.1}]
        if {[dict get $gate rows] ne "p"} {
            rect poly $x [expr {$ny1 - $endcap}] [expr {$x + $n_length}] $wide_top
            rect nfetlvt $x $ny1 [expr {$x + $n_length}] $ny2
        } else {
            set narrow_bottom [expr {[lindex $pad_cut 0] - $li_over}]
        }
        if {[dict get $gate rows] eq "n"} {
            continue
        }
        set centre [gate_x $index p]
        set py2 [expr {$p_bot + [dict get $gate width]}]
        rect poly [expr {$centre - $p_length / 2.0}] $narrow_bottom \
            [expr {$centre + $p_length / 2.0}] [expr {$py2 + $endcap}]
    }
}

# ----------------------------------------------------------------------------
# Contacts and pads
# ----------------------------------------------------------------------------

# Diffusion contact in gap INDEX on lane LANE (N for the nfet row). Style x
# lets the li reach past the cut sideways, y up and down.
proc template::contact {row index {lane ""} {where c} {style x}} {
    variable cuts
    variable cut
    variable li_over
    if {$lane eq ""} {
        set lane [expr {$row eq "n" ? "N" : "P2"}]
    }
    if {($row eq "n") != ($lane eq "N")} {
        error "no $row contact on lane $lane"
    }
    set net [gap_net $index $row $where]
    if {$net eq "-"} {
        error "gap $index has no $row contact"
    }
    set x [gap_x $index $row $where]
    lassign [dict get $cuts $lane] y1 y2
    lassign [row_span $row $index $where] bottom top
    if {$y1 < $bottom + 0.04 - 1e-9 || $y2 > $top - 0.04 + 1e-9} {
        error "contact on lane $lane lies outside the $row diffusion"
    }
    set half [expr {$cut / 2.0}]
    rect [expr {$row eq "n" ? "ndiffc" : "pdiffc"}] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    if {$style eq "x"} {
        shape locali $net [expr {$x - $half - $li_over}] $y1 [expr {$x + $half + $li_over}] $y2
    } else {
        shape locali $net [expr {$x - $half}] [expr {$y1 - $li_over}] [expr {$x + $half}] [expr {$y2 + $li_over}]
    }

    # P1 cuts sit above the lane, so the li reaches down to it
    if {$lane eq "P1"} {
        set y [lane_y P1]
        shape locali $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $y2
    }
    return $x
}

# Supply contact with its strip to the rail
proc template::to_rail {row index {lane ""} {where c} {style x}} {
    variable cuts
    variable cut
    variable height
    if {$lane eq ""} {
        set lane [expr {$row eq "n" ? "N" : "H"}]
    }
    set x [contact $row $index $lane $where $style]
    set net [gap_net $index $row $where]
    lassign [dict get $cuts $lane] y1 y2
    set half [expr {$cut / 2.0}]
    if {$row eq "n"} {
        shape locali $net [expr {$x - $half}] 0 [expr {$x + $half}] $y2
    } else {
        shape locali $net [expr {$x - $half}] $y1 [expr {$x + $half}] $height
    }
    return $x
}

# Poly contact on gate INDEX, moved OFFSET from the column centre. Style x
# spreads the li sideways on lane M, y stretches it up and down.
proc template::pad {index {offset 0} {style x}} {
    variable cut
    variable li_over
    variable pad_cut
    set net [dict get [gate $index] net]
    set x [expr {[gate_x $index] + $offset}]
    set half [expr {$cut / 2.0}]
    lassign $pad_cut y1 y2
    rect poly [expr {$x - $half - 0.05}] [expr {$y1 - $li_over}] [expr {$x + $half + 0.05}] [expr {$y2 + $li_over}]
    rect polycont [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set top [expr {[lane_y M] + $half}]
    if {$style eq "x"} {
        shape locali $net [expr {$x - $half - $li_over}] $y1 [expr {$x + $half + $li_over}] $top
    } else {
        shape locali $net [expr {$x - $half}] [expr {$y1 - $li_over}] [expr {$x + $half}] [expr {$y2 + $li_over}]
    }
    return $x
}

# Horizontal poly joining gates FIRST and SECOND at the pad height
proc template::bridge {first second} {
    variable n_length
    variable pad_cut
    variable li_over
    lassign $pad_cut y1 y2
    set x1 [dict get [gate $first] x]
    set x2 [expr {[dict get [gate $second] x] + $n_length}]
    rect poly $x1 [expr {$y1 - $li_over}] $x2 [expr {$y2 + $li_over}]
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# li along a lane from x1 to x2, centre to centre
proc template::lane {net name x1 x2} {
    variable li_half
    set y [lane_y $name]
    shape locali $net [expr {min($x1, $x2) - $li_half}] [expr {$y - $li_half}] \
        [expr {max($x1, $x2) + $li_half}] [expr {$y + $li_half}]
}

# li at x from one lane to another
proc template::riser {net x first second} {
    variable li_half
    set y1 [lane_y $first]
    set y2 [lane_y $second]
    shape locali $net [expr {$x - $li_half}] [expr {min($y1, $y2) - $li_half}] \
        [expr {$x + $li_half}] [expr {max($y1, $y2) + $li_half}]
}

# met1 strap on the track of a lane, with an mcon at each listed x. Pads on
# neighbouring tracks keep pad_pitch apart, so the 0.11 um between their
# edges in y never stands alone.
proc template::strap {net name xs} {
    variable cut
    variable strap_half
    variable pad_half_x
    variable pad_half_y
    variable pad_pitch
    variable edge_keep
    variable track_limit
    variable vias
    set y [lane_y $name]
    set xs [lsort -real $xs]
    set half [expr {$cut / 2.0}]

    # Tracks and pads
    set tracks [list $y]
    foreach via $vias {
        lassign $via - vx vy
        if {$vy ni $tracks} {
            lappend tracks $vy
        }
    }
    if {[llength $tracks] > $track_limit} {
        error "$net needs met1 track $y, past the $track_limit tracks allowed"
    }
    foreach x $xs {
        if {$x - $pad_half_x < $edge_keep - 1e-9 || $x + $pad_half_x > [width] - $edge_keep + 1e-9} {
            error "$net pad at $x is within $edge_keep um of a side"
        }
        foreach via $vias {
            lassign $via - vx vy
            if {abs(abs($vy - $y) - 0.34) < 1e-6 && abs($vx - $x) < $pad_pitch - 1e-9} {
                error "$net pad at $x $y is [format %.3f [expr {abs($vx - $x)}]] um from the pad at $vx $vy"
            }
        }
        lappend vias [list $net $x $y]
    }

    foreach x $xs {
        rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        shape metal1 $net [expr {$x - $pad_half_x}] [expr {$y - $pad_half_y}] \
            [expr {$x + $pad_half_x}] [expr {$y + $pad_half_y}]
    }
    if {[llength $xs] > 1} {
        shape metal1 $net [lindex $xs 0] [expr {$y - $strap_half}] [lindex $xs end] [expr {$y + $strap_half}]
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

proc template::pin {name layer x1 y1 x2 y2 index class use} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make [expr {$index + 1}]
    port class $class
    port use $use
}

# Signal pin labelled on its li where lane NAME crosses x
proc template::pin_at {name x lane index class} {
    variable cut
    variable ports
    set y [lane_y $lane]
    set half [expr {$cut / 2.0}]
    pin $name locali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] \
        $index $class signal
    lappend ports $name
}

# Inner net label, so benches can probe it under a layout fault
proc template::net_label {name layer x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# ----------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------

proc template::covered {rects x1 y1 x2 y2} {
    set step [expr {($x2 - $x1) / 4.0}]
    for {set i 0} {$i <= 4} {incr i} {
        for {set j 0} {$j <= 4} {incr j} {
            set px [expr {$x1 + $i * $step}]
            set py [expr {$y1 + $j * $step}]
            set inside 0
            foreach r $rects {
                lassign $r rx1 ry1 rx2 ry2
                if {$px >= $rx1 - 1e-9 && $px <= $rx2 + 1e-9 && $py >= $ry1 - 1e-9 && $py <= $ry2 + 1e-9} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

proc template::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# met1 that a pad on NET can meet: the rails, the cell's met1 of other nets,
# and all inner met1 of a copy of the cell abutted on either side in either
# flip. met1 of NET itself merges with the pad.
proc template::metal_around {net} {
    variable shapes
    variable rail_half
    variable height
    set w [width]
    set metal [list \
        [list 0 [expr {-$rail_half}] $w $rail_half] \
        [list 0 [expr {$height - $rail_half}] $w [expr {$height + $rail_half}]]]
    foreach item $shapes {
        lassign $item layer owner x1 y1 x2 y2
        if {$layer ne "metal1"} {
            continue
        }
        if {$owner ne $net} {
            lappend metal [list $x1 $y1 $x2 $y2]
        }
        lappend metal [list [expr {$x1 - $w}] $y1 [expr {$x2 - $w}] $y2]
        lappend metal [list [expr {$x1 + $w}] $y1 [expr {$x2 + $w}] $y2]
        lappend metal [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
        lappend metal [list [expr {2 * $w - $x2}] $y1 [expr {2 * $w - $x1}] $y2]
    }
    return $metal
}

# Runs of x along each track where a 0.29 x 0.23 um pad on the pin's li
# keeps met1_space from every met1 shape; returns {track x1 x2 ...}
proc template::access {net} {
    variable shapes
    variable lanes
    variable cut
    variable pad_half_x
    variable pad_half_y
    variable met1_space
    variable access_step
    set rects {}
    foreach item $shapes {
        lassign $item layer owner x1 y1 x2 y2
        if {$layer eq "locali" && $owner eq $net} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    set metal [metal_around $net]
    set half [expr {$cut / 2.0}]
    set runs {}
    foreach {- y} $lanes {
        set start ""
        set steps [expr {int(round(([width] - 2 * $pad_half_x) / $access_step))}]
        for {set i 0} {$i <= $steps + 1} {incr i} {
            set x [expr {$pad_half_x + $i * $access_step}]
            set fits 0
            if {$i <= $steps
                    && [covered $rects [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]} {
                set fits 1
                set pad [list [expr {$x - $pad_half_x}] [expr {$y - $pad_half_y}] \
                    [expr {$x + $pad_half_x}] [expr {$y + $pad_half_y}]]
                foreach other $metal {
                    if {[distance $pad $other] < $met1_space - 1e-9} {
                        set fits 0
                        break
                    }
                }
            }
            if {$fits && $start eq ""} {
                set start $x
            } elseif {!$fits && $start ne ""} {
                lappend runs [list $y $start [expr {$x - $access_step}]]
                set start ""
            }
        }
    }
    return $runs
}

proc template::check_access {} {
    variable ports
    variable access_least
    foreach name $ports {
        set runs [access $name]
        set text {}
        foreach run $runs {
            lassign $run y x1 x2
            lappend text [format "%.2f:%.3f-%.3f" $y $x1 $x2]
        }
        puts "access $name [llength $runs] [join $text { }]"
        if {[llength $runs] < $access_least} {
            error "pin $name has [llength $runs] access positions, needs $access_least"
        }
    }
}

# ----------------------------------------------------------------------------
# Rails, wells, implants, output
# ----------------------------------------------------------------------------

proc template::frame {ports} {
    variable height
    variable rail_half
    variable li_half
    variable nwell_bot
    variable well_ext
    variable nsdm_top
    variable psdm_bot
    variable site
    variable sites
    variable hvtp_bottom
    set w [width]

    # Rails
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $rail_half}] $w [expr {$y + $rail_half}]
        rect locali 0 [expr {$y - $li_half}] $w [expr {$y + $li_half}]
        for {set index 0} {$index < $sites} {incr index} {
            set x [expr {$index * $site + 0.23}]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # Wells
    rect nwell [expr {-$well_ext}] $nwell_bot [expr {$w + $well_ext}] [expr {$height + $well_ext}]
    rect pwell 0.145 -0.085 0.315 0.085

    # Implants follow the kit's bands, so they meet a neighbour's edge to edge
    property MASKHINTS_NSDM "0 [iu -$well_ext] [iu $w] [iu $nsdm_top]"
    property MASKHINTS_PSDM "0 [iu $psdm_bot] [iu $w] [iu [expr {$height + $well_ext}]]"
    property MASKHINTS_STDCELL "0 0 [iu $w] [iu $height]"
    property MASKHINTS_HVTP "0 [iu $hvtp_bottom] [iu $w] [iu $height]"

    # Supply pins
    pin VGND metal1 0 -$rail_half $w $rail_half [lsearch $ports VGND] bidirectional ground
    pin VPWR metal1 0 [expr {$height - $rail_half}] $w [expr {$height + $rail_half}] \
        [lsearch $ports VPWR] bidirectional power
    pin VNB pwell 0.145 -0.085 0.315 0.085 [lsearch $ports VNB] bidirectional ground
    pin VPB nwell 0.145 [expr {$height - 0.085}] 0.315 [expr {$height + 0.085}] \
        [lsearch $ports VPB] bidirectional power

    box values 0 0 [iu $w] [iu $height]
    property FIXED_BBOX "0 0 [iu $w] [iu $height]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

proc template::finish {ports out} {
    variable cell
    check_access
    frame $ports
    foreach folder {gds mag lef} {
        file mkdir [file join $out $folder]
    }
    select top cell
    set here [pwd]
    cd [file join $out mag]
    save $cell
    cd $here
    gds write [file join $out gds $cell.gds]
    set lef [file join $out lef $cell.lef]
    lef write $lef
    stamp $lef "cells/$cell/$cell.tcl"
}

# Generated views say so in their first lines
proc template::stamp {path source} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle "# [file tail $path]: generated by $source through Magic's LEF writer."
    puts $handle "# Do not edit; rebuild with make layout and copy with make views."
    puts -nonewline $handle $text
    close $handle
}
