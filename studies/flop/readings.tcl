#!/usr/bin/env tclsh
# ============================================================================
# readings.tcl         two readings of the IMD retention path compared
# ============================================================================
# usage: tclsh studies/flop/readings.tcl ?-build DIR? ?-jobs N?

namespace eval readings {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $here]]
    variable script [file join $here readings.tcl]
    variable netlists [dict create \
        clocked   [file join $here eight_finger.spice] \
        unclocked [file join $here unclocked.spice]]
}

source [file join $readings::root benches imd imd.tcl]
source [file join $readings::root tcl jobs.tcl]

# Capture and hold of one reading at one corner
proc readings::job {reading corner build} {
    variable netlists
    set folder [file join $build $reading $corner]
    file mkdir $folder
    set setup [imd::own_setup $corner [dict get $netlists $reading]]
    return [imd::hold_bench $setup $folder]
}

proc readings::main {arguments} {
    variable root
    variable script
    variable netlists
    set build [file join $root build readings]
    set limit [jobs::processors]
    set worker ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -build  { set arguments [lassign $arguments build] }
            -jobs   { set arguments [lassign $arguments limit] }
            -job    { set arguments [lassign $arguments worker corner] }
            default {
                puts stderr "usage: tclsh studies/flop/readings.tcl ?-build DIR? ?-jobs N?"
                return 2
            }
        }
    }
    set build [file normalize $build]

    if {$worker ne ""} {
        return [jobs::reply {job $worker $corner $build}]
    }

    set corners [dict keys $ngspice::corners]
    set commands [list]
    foreach reading [dict keys $netlists] {
        foreach corner $corners {
            lappend commands $reading/$corner \
                [list [info nameofexecutable] $script -build $build -job $reading $corner]
        }
    }
    set runs [jobs::run $commands $limit]

    set failed 0
    puts [format "%-10s %-14s %6s %7s %12s %10s" reading corner works upsets "tcq (ns)" drift]
    foreach reading [dict keys $netlists] {
        foreach corner $corners {
            lassign [dict get $runs $reading/$corner] status output
            set result [jobs::result $output]
            if {$status || $result eq ""} {
                puts "FAIL $reading $corner: [string trim $output]"
                incr failed
                continue
            }
            set delay [expr {[dict exists $result tcq_ns] ? [format %.1f [dict get $result tcq_ns]] : "-"}]
            set drift [expr {[dict exists $result drift_pct] ? [format "%.3f %%" [dict get $result drift_pct]] : "-"}]
            puts [format "%-10s %-14s %6d %7d %12s %10s" $reading $corner \
                [dict get $result works] [dict get $result upsets] $delay $drift]
        }
    }
    return [expr {$failed > 0}]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [readings::main $::argv]
}
