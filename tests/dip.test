# ============================================================================
# dip.test             deepest CLK dip search of the IMD flop
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies flop dip.tcl]

set dip_build [file join [tcltest::configure -tmpdir] dip_[pid]]

# Hold figures at VDD 0.40 V; flop a holds 1, flop b holds 0
proc hold_text {args} {
    set figures [dict create q_a 0.4 q_b 0.0 qmin_a 0.399 qmax_b 0.001 \
        sb_a 0.001 rb_a 0.399 sb_b 0.399 rb_b 0.001]
    foreach {name value} $args {
        dict set figures $name $value
    }
    set text ""
    dict for {name value} $figures {
        append text "$name                = $value\n"
    }
    return $text
}

# Fake hold run: the flop holds every dip up to answer and flips past it
proc stub_run {answer depth} {
    if {$depth <= $answer} {
        return [hold_text]
    }
    return [hold_text qmin_a 0.001 sb_a 0.4 rb_a 0.0 qmax_b 0.399 sb_b 0.0 rb_b 0.4]
}

proc stub_search {answer} {
    set result [dip::search [list stub_run $answer] 0.40 0.10 0.30 0.005]
    set found [list [dict get $result answer]]
    foreach key {held upset} {
        if {[dict exists $result $key]} {
            lappend found [dict get $result $key]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Search on a stub
# ----------------------------------------------------------------------------

test search-past-step {an answer just past a step gives that step} -body {
    stub_search 0.2051
} -result {found 0.205 0.21}

test search-under-step {an answer just under a step gives the step below} -body {
    stub_search 0.2049
} -result {found 0.2 0.205}

test search-shallow-end {an answer in the first step gives the shallow end} -body {
    stub_search 0.1001
} -result {found 0.1 0.105}

test search-deep-end {an answer in the last step gives the step before the deep end} -body {
    stub_search 0.2951
} -result {found 0.295 0.3}

test search-fails-shallowest {a flop that fails the shallowest dip has no answer} -body {
    set result [dip::search [list stub_run 0.0999] 0.40 0.10 0.30 0.005]
    list [dict get $result answer] [dict exists $result held] [llength [dict get $result runs]]
} -result {fails_shallowest 0 1}

test search-holds-deepest {a flop that holds the deepest dip has no answer} -body {
    set result [dip::search [list stub_run 0.3001] 0.40 0.10 0.30 0.005]
    list [dict get $result answer] [dict exists $result held] [llength [dict get $result runs]]
} -result {holds_deepest 0 2}

test search-count {every answer in range takes at most 8 runs, two ends and six halvings} -body {
    set counts [list]
    for {set index 0} {$index < 40} {incr index} {
        set answer [expr {0.1001 + 0.005 * $index}]
        set result [dip::search [list stub_run $answer] 0.40 0.10 0.30 0.005]
        lappend counts [llength [dict get $result runs]]
    }
    list [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]
} -result {7 8}

test search-garbled {a garbled hold output fails the search} -body {
    dip::search {apply {{depth} {hold_text rb_a 0.39.9}}} 0.40 0.10 0.30 0.005
} -returnCodes error -result {hold run: rb_a is not a number: 0.39.9}

test search-empty {an empty hold output fails the search} -body {
    dip::search {apply {{depth} {return ""}}} 0.40 0.10 0.30 0.005
} -returnCodes error -result {hold run: no value for q_a}

test search-not-captured {a flop that did not capture fails the search, never holds} -body {
    dip::search {apply {{depth} {hold_text q_b 0.3}}} 0.40 0.10 0.30 0.005
} -returnCodes error -result {hold run: flop b did not capture 0 (Q = 0.3000 V)}

test range-partial {a range that is not a whole number of steps fails} -body {
    dip::steps 0.10 0.3025 0.005
} -returnCodes error -result {dip range: 0.10 to 0.3025 V is not a whole number of 0.005 V steps}

test range-empty {a range with its ends equal fails} -body {
    dip::steps 0.10 0.10 0.005
} -returnCodes error -result {dip range: 0.10 to 0.10 V is not a whole number of 0.005 V steps}

test range-garbled {a step that is not a number fails} -body {
    dip::steps 0.10 0.30 5mV
} -returnCodes error -result {dip range: 5mV is not a positive depth}

test range-steps {the study's range has 40 steps and lands on 5 mV} -body {
    list [dip::steps $dip::shallow $dip::deep $dip::step] [dip::depth 0.10 0.005 21]
} -result {40 0.205}

# ----------------------------------------------------------------------------
# Report and deck
# ----------------------------------------------------------------------------

test report-no-answer {no answer in range is printed as such, never as a depth} -body {
    set row [dip::row new tt_025C_0v40 [dict create answer fails_shallowest vdd 0.40 \
        tcq_ns 800.0 runs {{0.1 2 100.0}}]]
    list [regexp {fails at shallowest\s+-\s+-\s+1$} $row] [regexp {0\.1\d\d\s} $row]
} -result {1 0}

test report-found {a found answer is printed as depth, CLK level and first upset} -body {
    dip::row new tt_025C_0v40 [dict create answer found held 0.215 upset 0.22 vdd 0.40 \
        tcq_ns 800.0 runs {a b c d e f g}]
} -match regexp -result {^new  tt_025C_0v40    0\.40      800\.0 0\.215 +0\.185 +0\.220 +7$}

test report-no-capture {a flop that does not capture is printed as such, with no delay} -body {
    dip::row old ss_000C_0v36 [dict create answer no_capture failures {{Q never crossed}} vdd 0.36]
} -match regexp -result {^old  ss_000C_0v36    0\.36          - does not capture\s+-\s+-\s+0$}

test deck-depth {a dip of 0.215 V takes CLK to 0.185 V at VDD 0.40 V} -body {
    set timeline [imd::hold_timeline 10e-6 1e-6 1 0.215]
    set levels [list]
    foreach {time level} [imd::hold_clock 0.40 10e-6 $timeline] {
        if {$level > 0.0 && $level < 0.40} {
            lappend levels [format %.3f $level]
        }
    }
    set levels
} -result {0.185 0.185}

test deck-row {with no depth given the dip is the row's 0.20 V} -body {
    dict get [imd::hold_timeline 10e-6 1e-6] depth
} -result 0.20

test usage-core {an unknown core fails before any run} -body {
    catch {exec [info nameofexecutable] $dip::script -cores {middle} -build $dip_build} message
    set message
} -match glob -result {dip: unknown core middle*}

# ----------------------------------------------------------------------------
# One dip point at a quarter of the step
# ----------------------------------------------------------------------------

# The shallowest dip that upsets the new core at tt, one step past the row,
# run at the search's step and at a quarter of it in parallel, one ngspice
# thread each. The hold bench's own quarter-step test covers the row.
set dip_point 0.205
proc point_command {scale} {
    global dip_build dip_point
    return [list [info nameofexecutable] $dip::script -build [file join $dip_build $scale] \
        -step $scale -at $dip_point -job new tt_025C_0v40]
}
set dip_runs [jobs::run [list full [point_command 1.0] quarter [point_command 0.25]]]

proc point_result {name} {
    global dip_runs
    lassign [dict get $dip_runs $name] status output
    foreach line [split $output \n] {
        if {[string match "result *" $line]} {
            return [lindex $line 1]
        }
    }
    error "dip point $name failed: $output"
}

test point-quarter-step {a quarter step keeps the point upset and moves CLK to Q and the drift by under 1 %} -body {
    set full [point_result full]
    set quarter [point_result quarter]
    set delay [expr {abs([dict get $quarter tcq_ns] / [dict get $full tcq_ns] - 1.0)}]
    set drift [expr {abs([dict get $quarter drift_pct] - [dict get $full drift_pct])}]
    list [dict get $full upsets] [dict get $quarter upsets] [expr {$delay < 0.01}] [expr {$drift < 1.0}]
} -result {2 2 1 1}

file delete -force $dip_build
cleanupTests
