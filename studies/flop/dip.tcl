#!/usr/bin/env tclsh
# ============================================================================
# dip.tcl              deepest CLK dip that the IMD flop holds
# ============================================================================
# usage: tclsh studies/flop/dip.tcl ?-cores LIST? ?-corners LIST? ?-build DIR?
#            ?-jobs N? ?-step SCALE? ?-at DEPTH?

namespace eval dip {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $here]]
    variable script [file join $here dip.tcl]
    variable cores  [dict create \
        old [file join $here eight_finger.spice] \
        new [file join $root cells slidx_ntv__dfxbp_1 slidx_ntv__dfxbp_1.spice]]

    # Dip depths below VDD, in volts. The deep end is past VDD/2 at every
    # corner because the row's own 0.20 V dip already is at ss.
    variable shallow 0.10
    variable deep    0.30
    variable step    0.005
}

source [file join $dip::root benches imd imd.tcl]
source [file join $dip::root tcl jobs.tcl]

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Number of steps from shallow to deep; the range must hold a whole number
proc dip::steps {shallow deep step} {
    foreach value [list $shallow $deep $step] {
        if {![ngspice::finite $value] || $value <= 0} {
            error "dip range: $value is not a positive depth"
        }
    }
    set count [expr {($deep - $shallow) / $step}]
    if {$count < 1 || abs($count - round($count)) > 1e-6} {
        error "dip range: $shallow to $deep V is not a whole number of $step V steps"
    }
    return [expr {int(round($count))}]
}

proc dip::depth {shallow step index} {
    return [expr {round(1e6 * ($shallow + $index * $step)) / 1e6}]
}

# One hold run judged, as its depth, upsets and drift in % of VDD
proc dip::trial {run vdd depth} {
    set result [imd::judge_hold [{*}$run $depth] $vdd]
    return [list $depth [dict get $result upsets] [dict get $result drift_pct]]
}

# Bisection on the dip depth. run is a command prefix that takes a depth and
# returns the printed figures of one hold run; a run holds when neither case
# is upset. The result is the deepest depth held and the shallowest depth
# that upsets, or, with no answer in range, the end that decided it.
proc dip::search {run vdd shallow deep step} {
    set count [steps $shallow $deep $step]
    set runs [list [trial $run $vdd [depth $shallow $step 0]]]
    if {[lindex $runs end 1]} {
        return [dict create answer fails_shallowest runs $runs]
    }
    lappend runs [trial $run $vdd [depth $shallow $step $count]]
    if {![lindex $runs end 1]} {
        return [dict create answer holds_deepest runs $runs]
    }
    set low 0
    set high $count
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        lappend runs [trial $run $vdd [depth $shallow $step $middle]]
        if {[lindex $runs end 1]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict create answer found held [depth $shallow $step $low] \
        upset [depth $shallow $step $high] runs $runs]
}

# ----------------------------------------------------------------------------
# One core at one corner
# ----------------------------------------------------------------------------

# One hold run at a dip depth, after a capture that gave the delay
proc dip::point {setup folder phase delay scale depth} {
    set timeline [imd::hold_timeline $phase $delay 1 $depth]
    set step [expr {$scale * [dict get $timeline step]}]
    set name [format hold_%03d [expr {int(round(1000 * $depth))}]]
    return [imd::run_deck $folder $name [imd::hold_deck $setup $phase $delay 1 $step $depth]]
}

# The search, or with at given one point only. Capture comes first, as in the
# hold bench, so a flop that does not capture is never reported as holding.
proc dip::job {core corner build scale at} {
    variable cores
    variable shallow
    variable deep
    variable step
    set folder [file join $build $core $corner]
    file mkdir $folder
    set setup [imd::own_setup $corner [dict get $cores $core]]
    set vdd [dict get $setup vdd]
    set phase [imd::phase [dict get $setup process]]
    set capture [imd::capture $setup $folder $phase $scale]
    if {![dict get $capture works]} {
        return [dict create answer no_capture failures [dict get $capture failures] vdd $vdd]
    }
    set delay [expr {max([dict get $capture tcq_rise], [dict get $capture tcq_fall])}]
    set run [list dip::point $setup $folder $phase $delay $scale]
    if {$at ne ""} {
        set result [imd::judge_hold [{*}$run $at] $vdd]
    } else {
        set result [search $run $vdd $shallow $deep $step]
    }
    dict set result vdd $vdd
    dict set result tcq_ns [expr {1e9 * $delay}]
    return $result
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc dip::row {core corner result} {
    set vdd [dict get $result vdd]
    switch -- [dict get $result answer] {
        found {
            set held [dict get $result held]
            set columns [list [format %.3f $held] [format %.3f [expr {$vdd - $held}]] \
                [format %.3f [dict get $result upset]]]
        }
        fails_shallowest { set columns [list "fails at shallowest" - -] }
        holds_deepest    { set columns [list "holds at deepest" - -] }
        default          { set columns [list "does not capture" - -] }
    }
    set runs [expr {[dict exists $result runs] ? [llength [dict get $result runs]] : 0}]
    set delay [expr {[dict exists $result tcq_ns] ? [format %.1f [dict get $result tcq_ns]] : "-"}]
    return [format "%-4s %-14s %5.2f %10s %-20s %9s %9s %4d" $core $corner $vdd \
        $delay {*}$columns $runs]
}

proc dip::report {jobs results} {
    variable shallow
    variable deep
    variable step
    set lines [list [format "dip range %.3f to %.3f V below VDD in %.3f V steps" $shallow $deep $step]]
    lappend lines [format "%-4s %-14s %5s %10s %-20s %9s %9s %4s" core corner VDD "tcq (ns)" \
        "held (V below VDD)" "CLK (V)" "upset (V)" runs]
    foreach {core corner} $jobs {
        lappend lines [row $core $corner [dict get $results $core/$corner]]
    }
    lappend lines "" "runs: depth (V below VDD), upsets, drift (% of VDD)"
    foreach {core corner} $jobs {
        set result [dict get $results $core/$corner]
        if {![dict exists $result runs]} {
            continue
        }
        foreach run [lsort -real -index 0 [dict get $result runs]] {
            lassign $run depth upsets drift
            lappend lines [format "%-4s %-14s %.3f %d %.3f" $core $corner $depth $upsets $drift]
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc dip::usage {} {
    puts stderr "usage: tclsh studies/flop/dip.tcl ?-cores LIST? ?-corners LIST? ?-build DIR?\
        ?-jobs N? ?-step SCALE? ?-at DEPTH?"
    return 2
}

proc dip::main {arguments} {
    variable root
    variable script
    variable cores
    set names   [dict keys $cores]
    set corners {tt_025C_0v40 ss_000C_0v36 ff_100C_0v44}
    set build   [file join $root build dip]
    set limit   [jobs::processors]
    set scale   1.0
    set at      ""
    set worker  ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -cores   { set arguments [lassign $arguments names] }
            -corners { set arguments [lassign $arguments corners] }
            -build   { set arguments [lassign $arguments build] }
            -jobs    { set arguments [lassign $arguments limit] }
            -step    { set arguments [lassign $arguments scale] }
            -at      { set arguments [lassign $arguments at] }
            -job     { set arguments [lassign $arguments worker corner] }
            default  { return [usage] }
        }
    }
    if {![llength $names] || ![llength $corners]
            || ![string is integer -strict $limit] || $limit < 1
            || ![ngspice::finite $scale] || $scale <= 0
            || ($at ne "" && (![ngspice::finite $at] || $at <= 0))} {
        return [usage]
    }
    foreach name [concat $names [expr {$worker ne "" ? [list $worker] : {}}]] {
        if {![dict exists $cores $name]} {
            puts stderr "dip: unknown core $name (known: [dict keys $cores])"
            return 2
        }
    }
    set build [file normalize $build]

    # Worker
    if {$worker ne ""} {
        return [jobs::reply {job $worker $corner $build $scale $at}]
    }

    foreach corner $corners {
        if {[catch {ngspice::corner $corner} message]} {
            puts stderr "dip: $message"
            return 2
        }
    }
    set jobs [list]
    set commands [list]
    foreach name $names {
        foreach corner $corners {
            lappend jobs $name $corner
            set command [list [info nameofexecutable] $script -build $build -step $scale]
            if {$at ne ""} {
                lappend command -at $at
            }
            lappend commands $name/$corner [concat $command [list -job $name $corner]]
        }
    }
    set runs [jobs::run $commands $limit]

    set failed 0
    set results [dict create]
    foreach {name corner} $jobs {
        lassign [dict get $runs $name/$corner] status output
        set result [jobs::result $output]
        if {$status || $result eq ""} {
            puts "FAIL $name $corner: [string trim $output]"
            incr failed
            continue
        }
        dict set results $name/$corner $result
    }
    if {$at ne ""} {
        foreach {name corner} $jobs {
            if {![dict exists $results $name/$corner]} {
                continue
            }
            set result [dict get $results $name/$corner]
            if {![dict exists $result upsets]} {
                puts [format "%-4s %-14s does not capture" $name $corner]
            } else {
                puts [format "%-4s %-14s dip %.3f V: upsets %d, drift %.3f %%, tcq %.1f ns" \
                    $name $corner $at [dict get $result upsets] [dict get $result drift_pct] \
                    [dict get $result tcq_ns]]
            }
        }
    } elseif {!$failed} {
        set text [report $jobs $results]
        puts $text
        ngspice::write_file [file join $build dip.txt] "$text\n"
    }
    return [expr {$failed > 0}]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [dip::main $::argv]
}
