# ============================================================================
# block.test           SECDED generator, netlist and testbench
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block secded.tcl]
source [file join $root block run_tb.tcl]

set block_netlist [file join $root block secded.v]
set block_fault   [file join $root tests faults block_exchanged_gate.patch]
set block_build   [file join [tcltest::configure -tmpdir] block_[pid]]
file delete -force $block_build

# Value of OUTPUT after a gate list of secded::tree, with LEAVES set to
# VALUES. Gates are taken in any order in which their inputs are known.
proc tree_value {gates leaves values output} {
    set nets [dict create]
    foreach leaf $leaves value $values {
        dict set nets $leaf $value
    }
    set pending $gates
    while {[llength $pending]} {
        set waiting [list]
        foreach gate $pending {
            set inputs [lassign $gate cell name net]
            set known 1
            foreach input $inputs {
                if {![dict exists $nets $input]} {
                    set known 0
                }
            }
            if {!$known} {
                lappend waiting $gate
                continue
            }
            if {[dict exists $nets $net]} {
                error "$name drives $net a second time"
            }
            set value 0
            foreach input $inputs {
                set value [expr {$value ^ [dict get $nets $input]}]
            }
            switch -- $cell {
                slidx_ntv__xor2_1  {set width 2}
                slidx_ntv__xor3_1  {set width 3}
                slidx_ntv__xnor2_1 {set width 2; set value [expr {!$value}]}
                default            {error "$name is an unknown cell $cell"}
            }
            if {[llength $inputs] != $width} {
                error "$name has [llength $inputs] inputs on $cell"
            }
            dict set nets $net $value
        }
        if {[llength $waiting] == [llength $pending]} {
            error "gates left with undriven inputs: [lmap gate $waiting {lindex $gate 1}]"
        }
        set pending $waiting
    }
    if {![dict exists $nets $output]} {
        error "nothing drives $output"
    }
    return [dict get $nets $output]
}

# Trees of 2 to 40 leaves whose output is not the parity. A tree of XOR and
# XNOR gates is affine, so all zeros and each single one settle it, and the
# random values are a second look.
proc tree_failures {} {
    expr {srand(1305)}
    set failures [list]
    for {set count 2} {$count <= 40} {incr count} {
        set leaves [list]
        for {set index 0} {$index < $count} {incr index} {
            lappend leaves leaf$index
        }
        set gates [secded::tree p $leaves out]

        set assignments [list [lrepeat $count 0]]
        for {set index 0} {$index < $count} {incr index} {
            lappend assignments [lreplace [lrepeat $count 0] $index $index 1]
        }
        for {set trial 0} {$trial < 4} {incr trial} {
            lappend assignments [lmap leaf $leaves {expr {int(rand() * 2)}}]
        }

        foreach values $assignments {
            set parity 0
            foreach value $values {
                set parity [expr {$parity ^ $value}]
            }
            if {[tree_value $gates $leaves $values out] != $parity} {
                lappend failures [list $count $values]
            }
        }
    }
    return $failures
}

# Copy of the netlist in its own folder, as block/secded.v below it
proc netlist_copy {name} {
    global block_build block_netlist
    set folder [file join $block_build $name]
    file mkdir [file join $folder block]
    file copy -force $block_netlist [file join $folder block secded.v]
    return $folder
}

# Cycles and mismatches of a failing run, or the message of any other outcome
proc failed_run {netlist folder} {
    if {![catch {block_tb::run $netlist $folder} message]} {
        return "passed: [dict get $message summary]"
    }
    if {![regexp {^testbench failed on .*?: secded_tb: (\d+) cycles, (\d+) mismatches} \
            $message -> cycles mismatches]} {
        return $message
    }
    return [list [expr {$cycles >= 1000}] [expr {$mismatches > 0}]]
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

test tree-parity {trees of 2 to 40 leaves give the parity of their leaves} -body {
    tree_failures
} -result {}

test tree-one-leaf {a tree of one leaf fails} -body {
    secded::tree p {leaf0} out
} -returnCodes error -result {p: a parity tree needs two leaves, got 1}

test tree-no-leaf {a tree of no leaves fails} -body {
    secded::tree p {} out
} -returnCodes error -result {p: a parity tree needs two leaves, got 0}

test check-set-0 {check 0 covers the data bits at odd positions} -body {
    secded::check_set 0
} -result {0 1 3 4 6 8 10 11 13 15 17 19 21 23 25 26 28 30}

test check-set-5 {check 5 covers positions 33 to 38} -body {
    secded::check_set 5
} -result {26 27 28 29 30 31}

test netlist-current {the committed netlist is what the generator writes now} -body {
    file mkdir $block_build
    set written [file join $block_build secded_now.v]
    exec [info nameofexecutable] [file join $root block secded.tcl] $written
    set handle [open $written]
    set now [read $handle]
    close $handle
    set handle [open $block_netlist]
    set committed [read $handle]
    close $handle
    expr {$now eq $committed}
} -result 1

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

test tb-netlist {the netlist passes the testbench over 1000 cycles or more} -body {
    set result [block_tb::run $block_netlist [file join $block_build pass]]
    list [expr {[dict get $result cycles] >= 1000}] [dict get $result mismatches] \
        [string match {secded_tb: * cycles, 0 mismatches} [dict get $result summary]]
} -result {1 0 1}

test tb-exchanged-gate {an XNOR2 in place of an XOR2 compiles and fails} -body {
    set folder [netlist_copy exchanged]
    exec patch -p1 -s -d $folder < $block_fault
    failed_run [file join $folder block secded.v] [file join $folder run]
} -result {1 1}

test tb-undriven-output {an output left undriven fails as a mismatch} -body {
    set folder [netlist_copy undriven]
    set path [file join $folder block secded.v]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^.* rx_syndrome_reg_6 .*\n} $text {}]
    close $handle
    failed_run $path [file join $folder run]
} -result {1 1}

test tb-missing {a missing netlist fails} -body {
    block_tb::run [file join $block_build no_such_netlist.v] [file join $block_build missing]
} -returnCodes error -match glob -result {iverilog failed on */no_such_netlist.v:*}

test tb-empty {a netlist without the module fails} -body {
    file mkdir $block_build
    set path [file join $block_build empty.v]
    close [open $path w]
    block_tb::run $path [file join $block_build empty]
} -returnCodes error -match glob -result {iverilog failed on */empty.v:*slidx_ntv_secded*}

test tb-script {the script prints the summary and exits 1 on a missing netlist} -body {
    set script [file join $root block run_tb.tcl]
    set passed [exec [info nameofexecutable] $script $block_netlist [file join $block_build script]]
    set code [catch {exec [info nameofexecutable] $script [file join $block_build no_such_netlist.v] \
        [file join $block_build script]} message options]
    list $passed [lindex [dict get $options -errorcode] 2]
} -result {{secded_tb: 1000 cycles, 0 mismatches} 1}

file delete -force $block_build
cleanupTests
