#!/usr/bin/env tclsh
# ============================================================================
# proof.tcl            schematic proof of the IMD flop at five corners
# ============================================================================
# usage: tclsh studies/flop/proof.tcl ?-corners LIST? ?-build DIR? ?-jobs N?

namespace eval proof {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $here]]
    variable script [file join $here proof.tcl]
    variable patch  [file join $root tests faults cut_retention.patch]
    variable cell   slidx_ntv__dfxbp_1

    # The cut copy must still capture and must fail the hold test at the
    # corners of the specification; elsewhere its result is only shown.
    variable cut_corners {tt_025C_0v40 ss_000C_0v36 ff_100C_0v44}
}

source [file join $proof::root benches imd imd.tcl]
source [file join $proof::root tcl jobs.tcl]

# ----------------------------------------------------------------------------
# Cut copy
# ----------------------------------------------------------------------------

# Applies the fault patch to a copy of the cell's folder and returns the
# patched schematic.
proc proof::cut_copy {build} {
    variable root
    variable patch
    variable cell
    set copy [file join $build cut_copy]
    file delete -force $copy
    file mkdir [file join $copy cells]
    file copy [file join $root cells $cell] [file join $copy cells $cell]
    exec patch -p1 -s -d $copy -i $patch
    return [file join $copy cells $cell $cell.spice]
}

# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

proc proof::corner {corner netlist cut build} {
    set folder [file join $build $corner]
    file mkdir [file join $folder intact] [file join $folder cut]
    set setup [imd::own_setup $corner $netlist]
    set vdd [dict get $setup vdd]
    set phase [imd::phase [dict get $setup process]]

    set result [dict create]
    dict set result capture [imd::capture $setup [file join $folder intact] $phase]
    dict set result long [imd::judge_long \
        [imd::run_deck $folder long [imd::long_deck $setup $phase]] $vdd]
    dict set result powerup [imd::judge_powerup \
        [imd::run_deck $folder powerup [imd::powerup_deck $setup $phase]] $vdd]
    dict set result hold [imd::hold_bench $setup [file join $folder intact]]
    dict set result cut [imd::hold_bench [imd::own_setup $corner $cut] [file join $folder cut]]
    return $result
}

# ----------------------------------------------------------------------------
# Items and listed misses
# ----------------------------------------------------------------------------

# Rows "miss:proof:ITEM reason" of signoff/pending name items that fail and
# are listed; any other failure fails the proof.
proc proof::listed_misses {} {
    variable root
    set path [file join $root signoff pending]
    if {![file readable $path]} {
        error "pending list not found: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set misses [list]
    foreach line [split $text \n] {
        if {[regexp {^miss:proof:(\S+)} $line -> item]} {
            lappend misses $item
        }
    }
    return $misses
}

# Returns {item passed detail} triples for one corner's result.
proc proof::items {corner result} {
    variable cut_corners
    set items [list]

    set capture [dict get $result capture]
    lappend items [list capture/$corner [dict get $capture works] [join [dict get $capture failures] "; "]]

    set long [dict get $result long]
    set hold_failures [lsearch -all -inline -not [dict get $long failures] i*]
    set current_failures [lsearch -all -inline [dict get $long failures] i*]
    lappend items [list long_hold/$corner [expr {![llength $hold_failures]}] [join $hold_failures "; "]]
    lappend items [list static/$corner [expr {![llength $current_failures]}] [join $current_failures "; "]]

    set powerup [dict get $result powerup]
    lappend items [list powerup/$corner [expr {![llength [dict get $powerup failures]]}] \
        [join [dict get $powerup failures] "; "]]

    set hold [dict get $result hold]
    lappend items [list hold/$corner \
        [expr {[dict get $hold works] && [dict get $hold upsets] == 0}] \
        [join [dict get $hold failures] "; "]]

    if {$corner in $cut_corners} {
        set cut [dict get $result cut]
        lappend items [list cut_caught/$corner \
            [expr {[dict get $cut works] && [dict get $cut upsets] > 0}] \
            [expr {[dict get $cut works] ? "cut copy held" : "cut copy does not capture"}]]
    }
    return $items
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc proof::millivolts {value} {
    return [format %.1f [expr {1000.0 * $value}]]
}

proc proof::report {corners results} {
    set lines [list]
    lappend lines [format "%-14s %9s %9s %10s %10s %8s %8s %9s" \
        corner "tcq_r(ns)" "tcq_f(ns)" "static(pA)" "hold drift" "upsets" "cut ups" "cut drift"]
    foreach corner $corners {
        set result [dict get $results $corner]
        set capture [dict get $result capture]
        set hold [dict get $result hold]
        set cut [dict get $result cut]
        set rise [expr {[dict exists $capture tcq_rise] ? [format %.1f [expr {1e9 * [dict get $capture tcq_rise]}]] : "-"}]
        set fall [expr {[dict exists $capture tcq_fall] ? [format %.1f [expr {1e9 * [dict get $capture tcq_fall]}]] : "-"}]
        set drift [expr {[dict exists $hold drift_pct] ? [format "%.3f %%" [dict get $hold drift_pct]] : "-"}]
        set cut_drift [expr {[dict exists $cut drift_pct] ? [format "%.1f %%" [dict get $cut drift_pct]] : "-"}]
        lappend lines [format "%-14s %9s %9s %10.1f %10s %8d %8d %9s" $corner $rise $fall \
            [expr {1e12 * [dict get $result long static_a]}] $drift \
            [dict get $hold upsets] [dict get $cut upsets] $cut_drift]
    }

    lappend lines "" "power-up: state two base phases after the supply ramp starts"
    lappend lines [format "%-14s %-4s %8s %8s %8s %8s %8s %10s" corner case "SB(mV)" "RB(mV)" \
        "S(mV)" "R(mV)" "Q(mV)" "IDD(pA)"]
    foreach corner $corners {
        dict for {name state} [dict get $results $corner powerup states] {
            lappend lines [format "%-14s %-4s %8s %8s %8s %8s %8s %10.1f" $corner $name \
                [millivolts [dict get $state sb]] [millivolts [dict get $state rb]] \
                [millivolts [dict get $state s]] [millivolts [dict get $state r]] \
                [millivolts [dict get $state q]] [expr {-1e12 * [dict get $state idd]}]]
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc proof::usage {} {
    puts stderr "usage: tclsh studies/flop/proof.tcl ?-corners LIST? ?-build DIR? ?-jobs N?"
    return 2
}

proc proof::main {arguments} {
    variable root
    variable script
    variable cell
    set corners [dict keys $ngspice::corners]
    set build   [file join $root build flop]
    set limit   [jobs::processors]
    set worker  ""
    set netlist [file join $root cells $cell $cell.spice]
    set cut     ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -corners { set arguments [lassign $arguments corners] }
            -build   { set arguments [lassign $arguments build] }
            -jobs    { set arguments [lassign $arguments limit] }
            -job     { set arguments [lassign $arguments worker cut] }
            default  { return [usage] }
        }
    }
    if {![llength $corners] || ![string is integer -strict $limit] || $limit < 1} {
        return [usage]
    }
    set build [file normalize $build]

    # Worker
    if {$worker ne ""} {
        return [jobs::reply {corner $worker $netlist $cut $build}]
    }

    # Known corners and the cut copy before any run starts
    foreach corner $corners {
        if {[catch {ngspice::corner $corner} message]} {
            puts stderr "proof: $message"
            return 2
        }
    }
    file mkdir $build
    if {[catch {cut_copy $build} cut]} {
        puts stderr "proof: the fault patch does not apply: $cut"
        return 1
    }
    if {[catch {listed_misses} misses]} {
        puts stderr "proof: $misses"
        return 1
    }

    set commands [list]
    foreach corner $corners {
        lappend commands $corner [list [info nameofexecutable] $script -build $build -job $corner $cut]
    }
    set runs [jobs::run $commands $limit]

    # Items
    set failed 0
    set results [dict create]
    foreach corner $corners {
        lassign [dict get $runs $corner] status output
        set result [jobs::result $output]
        if {$status || $result eq ""} {
            puts "FAIL $corner: [string trim $output]"
            incr failed
            continue
        }
        dict set results $corner $result
        foreach item [items $corner $result] {
            lassign $item name passed detail
            set listed [expr {$name in $misses}]
            if {$passed && $listed} {
                puts "FAIL $name passes but stands as miss:proof:$name; remove the row"
                incr failed
            } elseif {!$passed && $listed} {
                puts "MISS $name (listed): $detail"
            } elseif {!$passed} {
                puts "FAIL $name: $detail"
                incr failed
            }
        }
    }
    if {[dict size $results] == [llength $corners]} {
        set text [report $corners $results]
        puts $text
        ngspice::write_file [file join $build proof.txt] "$text\n"
    }
    puts "proof: [expr {$failed ? "$failed failures" : "every item passes or is a listed miss"}]"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [proof::main $::argv]
}
