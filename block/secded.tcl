#!/usr/bin/env tclsh
# ============================================================================
# secded.tcl           structural netlist of the SECDED block
# ============================================================================
# usage: tclsh block/secded.tcl OUTPUT.v

namespace eval secded {
    variable module    slidx_ntv_secded
    variable data_bits 32
    variable checks    7

    # Hamming positions 1 to 38 carry the six checks at powers of two and the
    # data bits in the other places; check 6 is the overall parity
    variable positions 38

    variable register  sky130_fd_sc_hd__dfxtp_1
    variable xor2      slidx_ntv__xor2_1
    variable xnor2     slidx_ntv__xnor2_1
    variable xor3      slidx_ntv__xor3_1
}

# ----------------------------------------------------------------------------
# Code
# ----------------------------------------------------------------------------

# Hamming position of each data bit, lowest first
proc secded::data_positions {} {
    variable positions
    set found [list]
    for {set position 1} {$position <= $positions} {incr position} {
        if {($position & ($position - 1)) != 0} {
            lappend found $position
        }
    }
    return $found
}

proc secded::popcount {value} {
    set count 0
    while {$value} {
        incr count [expr {$value & 1}]
        set value [expr {$value >> 1}]
    }
    return $count
}

# Data bits whose parity is check bit k of the encoder. The overall parity
# covers all 38 positions, so a data bit counts once for itself and once for
# every Hamming check that holds it.
proc secded::check_set {k} {
    variable checks
    set bits [list]
    set bit 0
    foreach position [data_positions] {
        if {$k < $checks - 1} {
            if {($position >> $k) & 1} {
                lappend bits $bit
            }
        } elseif {(1 + [popcount $position]) % 2} {
            lappend bits $bit
        }
        incr bit
    }
    return $bits
}

# ----------------------------------------------------------------------------
# Parity trees
# ----------------------------------------------------------------------------

# Gate list of one parity tree over the nets given. Leaves go into XOR3
# gates by threes, a last pair into an XNOR2; upper levels pair nodes in
# turn through XOR2 and XNOR2. Each node carries whether its net is the
# inverse of its parity, and the root gate takes the type that makes the
# output true.
proc secded::tree {prefix leaves output} {
    variable xor2
    variable xnor2
    variable xor3

    set gates [list]
    set count 0
    set nodes [list]

    if {[llength $leaves] < 2} {
        error "$prefix: a parity tree needs two leaves, got [llength $leaves]"
    }

    # First level
    set rest $leaves
    while {[llength $rest] > 0} {
        set take [expr {[llength $rest] in {2 4} ? 2 : 3}]
        set inputs [lrange $rest 0 [expr {$take - 1}]]
        set rest [lrange $rest $take end]
        set root [expr {[llength $nodes] == 0 && [llength $rest] == 0}]
        set net [expr {$root ? $output : "${prefix}_n$count"}]
        if {$take == 3} {
            lappend gates [list $xor3 ${prefix}_g$count $net {*}$inputs]
            lappend nodes [list $net 0]
        } elseif {$root} {
            lappend gates [list $xor2 ${prefix}_g$count $net {*}$inputs]
            lappend nodes [list $net 0]
        } else {
            lappend gates [list $xnor2 ${prefix}_g$count $net {*}$inputs]
            lappend nodes [list $net 1]
        }
        incr count
    }

    # Upper levels
    set turn 0
    while {[llength $nodes] > 1} {
        set next [list]
        foreach {left right} $nodes {
            if {$right eq ""} {
                lappend next $left
                continue
            }
            set inverted [expr {[lindex $left 1] ^ [lindex $right 1]}]
            set root [expr {[llength $nodes] == 2}]
            if {$root} {
                set type [expr {$inverted ? $xnor2 : $xor2}]
                set net $output
            } else {
                set type [expr {$turn % 2 ? $xnor2 : $xor2}]
                set net ${prefix}_n$count
                incr turn
            }
            lappend gates [list $type ${prefix}_g$count $net [lindex $left 0] [lindex $right 0]]
            lappend next [list $net [expr {$root ? 0 : $inverted ^ ($type eq $xnor2)}]]
            incr count
        }
        set nodes $next
    }
    if {[lindex $nodes 0 1] != 0} {
        error "$prefix: root left inverted"
    }
    return $gates
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc secded::pin_names {cell} {
    variable register
    variable xor2
    variable xnor2
    variable xor3
    return [dict get [dict create \
        $register {Q D} \
        $xor2     {X A B} \
        $xnor2    {Y A B} \
        $xor3     {X A B C}] $cell]
}

proc secded::instance {gate} {
    lassign $gate cell name output
    set pins [pin_names $cell]
    set connections [list]
    foreach pin $pins net [list $output {*}[lrange $gate 3 end]] {
        lappend connections ".$pin\($net\)"
    }
    if {[string match *dfxtp* $cell]} {
        set connections [linsert $connections 0 ".CLK(clk)"]
    }
    return "    $cell $name ([join $connections {, }]);"
}

proc secded::netlist {} {
    variable module
    variable data_bits
    variable checks
    variable register

    set gates [list]
    set wires [list]

    # Input and output registers
    for {set bit 0} {$bit < $data_bits} {incr bit} {
        lappend gates [list $register tx_data_reg_$bit tx_data_q\[$bit\] tx_data\[$bit\]]
    }
    for {set bit 0} {$bit < $data_bits + $checks} {incr bit} {
        lappend gates [list $register rx_word_reg_$bit rx_word_q\[$bit\] rx_word\[$bit\]]
    }
    for {set k 0} {$k < $checks} {incr k} {
        lappend gates [list $register tx_check_reg_$k tx_check\[$k\] tx_check_d\[$k\]]
        lappend gates [list $register rx_syndrome_reg_$k rx_syndrome\[$k\] rx_syndrome_d\[$k\]]
    }

    # Encoder over the transmit register
    for {set k 0} {$k < $checks} {incr k} {
        set leaves [list]
        foreach bit [check_set $k] {
            lappend leaves tx_data_q\[$bit\]
        }
        lappend gates {*}[tree tx_c$k $leaves tx_check_d\[$k\]]
    }

    # Syndrome of the received word: the encoder's parity and the received
    # check bit, and for the overall parity every bit of the word
    for {set k 0} {$k < $checks} {incr k} {
        set leaves [list]
        if {$k < $checks - 1} {
            foreach bit [check_set $k] {
                lappend leaves rx_word_q\[$bit\]
            }
            lappend leaves rx_word_q\[[expr {$data_bits + $k}]\]
        } else {
            for {set bit 0} {$bit < $data_bits + $checks} {incr bit} {
                lappend leaves rx_word_q\[$bit\]
            }
        }
        lappend gates {*}[tree rx_s$k $leaves rx_syndrome_d\[$k\]]
    }

    foreach gate $gates {
        foreach net [lrange $gate 2 end] {
            if {[regexp {^(\w+_n\d+)$} $net]} {
                lappend wires $net
            }
        }
    }
    return [dict create gates $gates wires [lsort -unique $wires]]
}

proc secded::write {path} {
    variable module
    variable data_bits
    variable checks

    set design [netlist]
    set tally [dict create]
    foreach gate [dict get $design gates] {
        dict incr tally [lindex $gate 0]
    }

    set lines [list]
    lappend lines "// ============================================================================"
    lappend lines "// secded.v             generated by block/secded.tcl"
    lappend lines "// ============================================================================"
    lappend lines "// Registered (39,32) Hamming SECDED encoder and syndrome check. Do not"
    lappend lines "// edit; rebuild with tclsh block/secded.tcl block/secded.v."
    foreach cell [lsort [dict keys $tally]] {
        lappend lines [format "//   %-28s %4d" $cell [dict get $tally $cell]]
    }
    lappend lines ""
    lappend lines "module $module (clk, tx_data, rx_word, tx_check, rx_syndrome);"
    lappend lines "    input         clk;"
    lappend lines "    input  \[[expr {$data_bits - 1}]:0\] tx_data;"
    lappend lines "    input  \[[expr {$data_bits + $checks - 1}]:0\] rx_word;"
    lappend lines "    output \[[expr {$checks - 1}]:0\]  tx_check;"
    lappend lines "    output \[[expr {$checks - 1}]:0\]  rx_syndrome;"
    lappend lines ""
    lappend lines "    wire \[[expr {$data_bits - 1}]:0\] tx_data_q;"
    lappend lines "    wire \[[expr {$data_bits + $checks - 1}]:0\] rx_word_q;"
    lappend lines "    wire \[[expr {$checks - 1}]:0\]  tx_check_d;"
    lappend lines "    wire \[[expr {$checks - 1}]:0\]  rx_syndrome_d;"
    foreach wire [dict get $design wires] {
        lappend lines "    wire $wire;"
    }
    lappend lines ""
    foreach gate [dict get $design gates] {
        lappend lines [instance $gate]
    }
    lappend lines "endmodule"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $tally
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/secded.tcl OUTPUT.v"
        exit 2
    }
    set tally [secded::write [lindex $argv 0]]
    dict for {cell count} $tally {
        puts [format "%-28s %4d" $cell $count]
    }
}
