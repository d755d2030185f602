#!/usr/bin/env tclsh
# ============================================================================
# run_tb.tcl           compiles and runs the SECDED testbench
# ============================================================================
# usage: tclsh block/run_tb.tcl NETLIST.v ?FOLDER?

namespace eval block_tb {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The kit's timing models stop Icarus at lpflow_bleeder_1 when specify
    # blocks are on, so its functional models are read. UNIT_DELAY gives
    # their flops a 1 ns clock to Q and avoids a warning per cell.
    variable flags [list -g2012 -gspecify -DFUNCTIONAL -DUNIT_DELAY=#1]
}

proc block_tb::kit {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set folder [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd verilog]
    set paths [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
    foreach path $paths {
        if {![file readable $path]} {
            error "kit model not found: $path"
        }
    }
    return $paths
}

# Dict of cycles, mismatches and the summary line of a passing run. Any
# other outcome is an error that carries the end of the transcript.
proc block_tb::run {netlist folder} {
    variable root
    variable flags

    file mkdir $folder
    set image [file join $folder secded_tb.vvp]
    file delete $image
    set sources [list [file join $root block secded_tb.v] $netlist \
        [file join $root verilog slidx_ntv.v] {*}[kit]]

    # Compile
    if {[catch {exec iverilog {*}$flags -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed on $netlist:\n$output"
    }

    # Run
    set failed [catch {exec vvp -n $image 2>@1} output]
    set lines [split [string trim $output] \n]
    set summary ""
    foreach line $lines {
        if {[regexp {^secded_tb: \d+ cycles, \d+ mismatches$} $line]} {
            set summary $line
        }
    }
    set tail [join [lrange $lines end-11 end] \n]
    if {$failed} {
        error "testbench failed on $netlist: [expr {$summary eq "" ? "no summary" : $summary}]\n$tail"
    }
    if {$summary eq "" || [lindex $lines end] ne $summary} {
        error "testbench on $netlist did not end with its summary\n$tail"
    }
    regexp {(\d+) cycles, (\d+) mismatches} $summary -> cycles mismatches
    if {$mismatches != 0} {
        error "testbench failed on $netlist: $summary\n$tail"
    }
    return [dict create cycles $cycles mismatches $mismatches summary $summary]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh block/run_tb.tcl NETLIST.v ?FOLDER?"
        exit 2
    }
    set folder [expr {[llength $argv] == 2 ? [lindex $argv 1] \
        : [file join $block_tb::root build block_tb]}]
    if {[catch {block_tb::run [file normalize [lindex $argv 0]] $folder} result]} {
        puts stderr $result
        exit 1
    }
    puts [dict get $result summary]
}
