#!/usr/bin/env tclsh
# ============================================================================
# char_flop_cases.tcl  stored flop results for tests/char_flop.test
# ============================================================================
# usage: tclsh tests/char_flop_cases.tcl ?-build DIR? ?-jobs N?

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build char_flop_cases]
set options [list]
foreach {option value} $argv {
    switch -- $option {
        -build  { set build [file normalize $value] }
        -jobs   { lappend options -jobs $value }
        default {
            puts stderr "usage: tclsh tests/char_flop_cases.tcl ?-build DIR? ?-jobs N?"
            exit 2
        }
    }
}

set flop slidx_ntv__dfxbp_1
set cells [list slidx_ntv__xor2_1 slidx_ntv__xnor2_1 $flop]
set corners {tt_025C_0v40 ss_000C_0v36 ff_100C_0v44}

# Characterisation
# The combinational cells run beside the flop because the index of each
# corner comes from the probes of every cell in the run.
file delete -force $build
exec [info nameofexecutable] [file join $root char characterise.tcl] -netlist schematic \
    -corners $corners -build $build -lib [file join $build lib] {*}$options {*}$cells >@ stdout 2>@ stderr

# Copies with paths from the project root
source [file join $root char characterise.tcl]
foreach corner $corners {
    set result [char::read_dict [file join $build $flop $corner results.tcl]]
    foreach key {netlist deck} {
        set path [dict get $result $key]
        if {[string first $root/ $path] == 0} {
            dict set result $key [string range $path [string length $root/] end]
        }
    }
    set case [file join $root tests cases char_dfxbp_$corner.tcl]
    char::write_dict $case $result
    puts "case $case"
}
