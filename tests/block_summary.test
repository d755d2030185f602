# ============================================================================
# block_summary.test   routed block figures and added cells
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block summary.tcl]

proc case_text {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc fixture_text {name} {
    global root
    set handle [open [file join $root tests fixtures $name]]
    set text [read $handle]
    close $handle
    return $text
}

set given [summary::given [case_text block_given.v]]
set clean [case_text block_dump_clean.txt]

proc errors_of {dump} {
    global given
    dict get [summary::compare $given [summary::dump $dump]] errors
}

# ----------------------------------------------------------------------------
# Given netlist
# ----------------------------------------------------------------------------

test given-instances {the netlist gives every instance with its master and pins} -body {
    list [dict size $given] [dict get $given g1 master] [dict get $given g1 pins]
} -result {6 slidx_ntv__xnor2_1 {Y d A n0 B qc}}

test given-empty {a netlist with no instance fails} -body {
    summary::given "module m (a);\ninput a;\nendmodule\n"
} -returnCodes error -result {the netlist holds no instance}

test given-twice {an instance named twice fails} -body {
    summary::given "    slidx_ntv__xor2_1 g0 (.X(n), .A(a), .B(b));\n    slidx_ntv__xor2_1 g0 (.X(m), .A(a), .B(b));\n"
} -returnCodes error -result {instance g0 given twice}

test library-nets {the library's nets are those of its pins} -body {
    lsort [dict keys [summary::library_nets $given]]
} -result {d n0 qa qb qc}

# ----------------------------------------------------------------------------
# Added cells
# ----------------------------------------------------------------------------

test compare-clean {a clock buffer, a tap and fill are listed and pass} -body {
    set result [summary::compare $given [summary::dump $clean]]
    list [dict get $result errors] [lsort -stride 2 [dict get $result added]]
} -result {{} {sky130_fd_sc_hd__clkbuf_16 1 sky130_fd_sc_hd__fill_1 1 sky130_fd_sc_hd__fill_8 1 sky130_fd_sc_hd__tapvpwrvgnd_1 1}}

test compare-buffer {a buffer on a library net fails} -body {
    set dump [string map {"D=d Q=y" "D=d_buf Q=y"} $clean]
    append dump "INST rebuffer_1 sky130_fd_sc_hd__buf_2 1840 2720 CORE A=d X=d_buf\n"
    errors_of $dump
} -result {{reg_y/D moved from library net d to d_buf} {added sky130_fd_sc_hd__buf_2 rebuffer_1 sits on library net d}}

test compare-resized {a library cell of another master fails} -body {
    errors_of [string map {"g0 slidx_ntv__xor2_1" "g0 sky130_fd_sc_hd__xor2_2"} $clean]
} -result {{g0 became sky130_fd_sc_hd__xor2_2, was slidx_ntv__xor2_1}}

test compare-register-resized {a register of another master fails} -body {
    errors_of [string map {"reg_a sky130_fd_sc_hd__dfxtp_1" "reg_a sky130_fd_sc_hd__dfxtp_2"} $clean]
} -result {{reg_a became sky130_fd_sc_hd__dfxtp_2, was sky130_fd_sc_hd__dfxtp_1}}

test compare-missing {a cell of the netlist missing from the block fails} -body {
    errors_of [regsub -line {^INST g1 .*$} $clean ""]
} -result {{g1 of the netlist is not in the routed block}}

test compare-unconnected {a library pin left without a net fails} -body {
    errors_of [string map {" B=qc Y=d" " Y=d"} $clean]
} -result {{g1/B moved from library net qc to no net}}

test compare-clock {a register's clock pin may move to a clock-tree net} -body {
    errors_of $clean
} -result {}

# ----------------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------------

test dump-garbled {an unknown line fails} -body {
    summary::dump "$clean\nPLACE g0 10 10\n"
} -returnCodes error -result {unreadable dump line: PLACE g0 10 10}

test dump-bad-size {an instance with no size fails} -body {
    summary::dump [string map {"g0 slidx_ntv__xor2_1 5060 2720" "g0 slidx_ntv__xor2_1 wide 2720"} $clean]
} -returnCodes error -result {unreadable dump line: INST g0 slidx_ntv__xor2_1 wide 2720 CORE A=qa B=qb X=n0}

test dump-bad-pin {a pin with no net fails} -body {
    summary::dump [string map {"A=qa B=qb X=n0" "A=qa B X=n0"} $clean]
} -returnCodes error -result {unreadable pin B of g0}

test dump-no-core {a dump with no core fails} -body {
    summary::dump [regsub -line {^CORE .*$} $clean ""]
} -returnCodes error -result {the dump has no CORE line}

test dump-no-instance {a dump with no instance fails} -body {
    summary::dump "UNITS 1000\nDIE 0 0 10 10\nCORE 0 0 10 10\n"
} -returnCodes error -result {the dump holds no instance}

test report-missing {a missing dump fails} -body {
    summary::report [file join $root tests cases block_given.v] [file join $root tests cases nokit_dump.txt] \
        [file join $root tests fixtures block_route_log.txt]
} -returnCodes error -match glob -result {missing routed dump: *nokit_dump.txt}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Cells other than fill: four registers of 9.20 x 2.72 um, two XOR cells of
# 5.06 x 2.72 um, a clkbuf_16 of 4.60 x 2.72 um and a tap of 0.46 x 2.72 um,
# 141.3856 um2 on a core of 40.48 x 27.20 um = 1101.056 um2: 12.841 %
test figures-hand {die, core and utilisation against a hand calculation} -body {
    set figures [summary::figures $given [summary::dump $clean]]
    list [dict get $figures die_um] [format %.4f [dict get $figures core_um2]] \
        [format %.5f [dict get $figures utilisation]] [dict get $figures library]
} -result {{41.0 28.0} 1101.0560 0.12841 2}

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

test route-block {the block's route log gives every iteration and its count} -body {
    set iterations [summary::route_iterations [fixture_text block_route_log.txt]]
    list [llength $iterations] [lrange $iterations 0 3] [lrange $iterations end-1 end]
} -result {30 {{pass 1, 0 (optimization)} 55 {pass 1, 1 (optimization)} 3} {{pass 1, 21 (stubborn tiles)} 0}}

test route-second-pass {iteration 0 again starts a second pass} -body {
    summary::route_iterations "\[INFO DRT-0195\] Start 0th optimization iteration.\n\[INFO DRT-0199\]   Number of violations = 5.\n\[INFO DRT-0195\] Start 0th optimization iteration.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
} -result {{pass 1, 0 (optimization)} 5 {pass 2, 0 (optimization)} 0}

test route-no-start {an iteration before iteration 0 fails} -body {
    summary::route_iterations "\[INFO DRT-0195\] Start 1st optimization iteration.\n\[INFO DRT-0199\]   Number of violations = 5.\n"
} -returnCodes error -result {iteration 1 comes before iteration 0}

test route-no-count {an iteration with no violation count fails} -body {
    summary::route_iterations "\[INFO DRT-0195\] Start 0th optimization iteration.\n\[INFO DRT-0195\] Start 1st optimization iteration.\n"
} -returnCodes error -result {iteration pass 1, 0 (optimization) has no violation count}

test route-last-open {a last iteration with no count fails} -body {
    summary::route_iterations "\[INFO DRT-0195\] Start 0th optimization iteration.\n"
} -returnCodes error -result {iteration pass 1, 0 (optimization) has no violation count}

test route-empty {a log with no iteration fails} -body {
    summary::route_iterations "\[INFO DRT-0267\] cpu time = 00:00:46\n"
} -returnCodes error -result {the route log has no detailed-route iteration}

test route-stray-count {a count with no iteration fails} -body {
    summary::route_iterations "\[INFO DRT-0199\]   Number of violations = 3.\n"
} -returnCodes error -result {a violation count with no iteration}

cleanupTests
