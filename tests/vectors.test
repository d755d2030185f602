# ============================================================================
# vectors.test         logic vector check of checks/vectors
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks vectors vectors.tcl]

set vectors_script  [file join $root checks vectors vectors.tcl]
set vectors_planted [file join $root tests cases vectors_xor2_as_xnor.spice]
set flop_cell       slidx_ntv__dfxbp_1
set flop_schematic  [vectors::netlist schematic $flop_cell]

# Own folder per process, because two test runs can share build/tests
set vectors_build   [file join [tcltest::configure -tmpdir] vectors_[pid]]

# One output X at vdd 0.40, limits 0.04 V and 0.36 V
proc judge_one {expected text} {
    vectors::judge $text slidx_ntv__xor2_1 tt_025C_0v40 0.40 \
        [list [list v003_x "3 (A=1 B=0)" X $expected]]
}

proc truth {cell} {
    set function [vectors::function $cell]
    set inputs [dict get $function inputs]
    set table [list]
    for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
        dict for {output expression} [dict get $function outputs] {
            lappend table [vectors::evaluate $expression [vectors::values $inputs $vector]]
        }
    }
    return $table
}

# ----------------------------------------------------------------------------
# Judge limits
# ----------------------------------------------------------------------------

test judge-low-past {a low level just above 10 % of VDD fails} -body {
    dict get [judge_one 0 "v003_x = 4.01e-02\n"] failures
} -match glob -result {{slidx_ntv__xor2_1 tt_025C_0v40 vector 3 (A=1 B=0) output X = 0.0401 V, expected 0*}}

test judge-low-inside {a low level just below 10 % of VDD passes} -body {
    set result [judge_one 0 "v003_x = 3.99e-02\n"]
    list [dict get $result failures] [format %.4f [dict get $result margin]]
} -result {{} 0.0001}

test judge-high-past {a high level just below 90 % of VDD fails} -body {
    dict get [judge_one 1 "v003_x = 3.599e-01\n"] failures
} -match glob -result {{slidx_ntv__xor2_1 tt_025C_0v40 vector 3 (A=1 B=0) output X = 0.3599 V, expected 1*}}

test judge-high-inside {a high level just above 90 % of VDD passes} -body {
    set result [judge_one 1 "v003_x = 3.601e-01\n"]
    list [dict get $result failures] [format %.4f [dict get $result margin]]
} -result {{} 0.0001}

test judge-missing {a vector with no printed value fails} -body {
    dict get [judge_one 1 "v002_x = 3.9e-01\n"] failures
} -match glob -result {{slidx_ntv__xor2_1 tt_025C_0v40 vector 3 (A=1 B=0) output X: no value for v003_x}}

test judge-garbled {a value that is not a number fails} -body {
    dict get [judge_one 1 "v003_x = 3.9e-01.2\n"] failures
} -match glob -result {{*vector 3 (A=1 B=0) output X: v003_x is not a number*}}

test judge-nan {a printed nan fails} -body {
    dict get [judge_one 0 "v003_x = nan\n"] failures
} -match glob -result {{*vector 3 (A=1 B=0) output X: *[Nn]umber*}}

test judge-infinite {an infinite value fails even on the high side} -body {
    dict get [judge_one 1 "v003_x = 1e999\n"] failures
} -match glob -result {{*vector 3 (A=1 B=0) output X: v003_x is not a *number*}}

test judge-empty {a plan with no vectors fails} -body {
    dict get [vectors::judge "" cell tt_025C_0v40 0.40 {}] failures
} -result {{cell tt_025C_0v40: no vectors to check}}

# ----------------------------------------------------------------------------
# Worst margin and levels
# ----------------------------------------------------------------------------

set judge_checks {
    {v000_x "0 (A=0 B=0)" X 0}
    {v001_x "1 (A=1 B=0)" X 1}
    {v002_x "2 (A=1 B=1)" X 0}
}

test judge-worst-first {the smaller margin wins when it comes first} -body {
    set result [vectors::judge "v000_x = 0.035\nv001_x = 0.39\nv002_x = 0.02\n" \
        cell tt_025C_0v40 0.40 $judge_checks]
    list [format %.3f [dict get $result margin]] [dict get $result worst]
} -result {0.005 {vector 0 (A=0 B=0) output X}}

test judge-worst-last {the smaller margin wins when it comes last} -body {
    set result [vectors::judge "v000_x = 0.02\nv001_x = 0.39\nv002_x = 0.035\n" \
        cell tt_025C_0v40 0.40 $judge_checks]
    list [format %.3f [dict get $result margin]] [dict get $result worst]
} -result {0.005 {vector 2 (A=1 B=1) output X}}

test judge-levels {the highest low and the lowest high are kept} -body {
    set result [vectors::judge "v000_x = 0.02\nv001_x = 0.39\nv002_x = 0.001\n" \
        cell tt_025C_0v40 0.40 $judge_checks]
    set levels [dict get $result levels X]
    list [dict get $levels low] [dict get $levels high] \
        [format %.3f [dict get $levels margin]]
} -result {0.02 0.39 0.020}

# ----------------------------------------------------------------------------
# Functions and vector order
# ----------------------------------------------------------------------------

test function-xor2 {xor2_1 truth table} -body {
    truth slidx_ntv__xor2_1
} -result {0 1 1 0}

test function-xnor2 {xnor2_1 truth table} -body {
    truth slidx_ntv__xnor2_1
} -result {1 0 0 1}

test function-xor3 {xor3_1 truth table} -body {
    truth slidx_ntv__xor3_1
} -result {0 1 1 0 1 0 0 1}

test function-unknown {a cell with no folder fails} -body {
    vectors::function slidx_ntv__nand9_1
} -returnCodes error -result {no function for slidx_ntv__nand9_1: no cell.tcl for slidx_ntv__nand9_1}

test walk-edges {the walk makes every single-input change once in each direction} -body {
    set report [list]
    foreach count {1 2 3 4} {
        set walk [vectors::walk $count]
        set steps [dict create]
        set bad 0
        foreach from [lrange $walk 0 end-1] to [lrange $walk 1 end] {
            set change [expr {$from ^ $to}]
            if {$change == 0 || ($change & ($change - 1))} {
                incr bad
            }
            dict incr steps $from,$to
        }
        set repeated [llength [lsearch -all -not [dict values $steps] 1]]
        lappend report [list [lindex $walk 0] [lindex $walk end] [dict size $steps] $bad $repeated]
    }
    set report
} -result {{0 0 2 0 0} {0 0 8 0 0} {0 0 24 0 0} {0 0 64 0 0}}

# ----------------------------------------------------------------------------
# Netlist ports and deck
# ----------------------------------------------------------------------------

test ports-continued {ports are read from a continued .subckt line} -body {
    vectors::ports $vectors_planted slidx_ntv__xor2_1
} -result {X A B VGND VNB VPB VPWR}

test ports-missing-cell {a netlist without the cell's .subckt fails} -body {
    vectors::ports $vectors_planted slidx_ntv__xnor2_1
} -returnCodes error -match glob -result {slidx_ntv__xnor2_1: no .subckt slidx_ntv__xnor2_1 in *}

test ports-missing-file {a netlist that does not exist fails} -body {
    vectors::plan slidx_ntv__xor2_1 [file join $vectors_build no_such.spice]
} -returnCodes error -match glob -result {slidx_ntv__xor2_1: netlist not found: *}

test plan-missing-pin {a .subckt without an output pin fails} -setup {
    set path [makeFile ".subckt slidx_ntv__xor2_1 A B VGND VNB VPB VPWR\n.ends\n" \
        vectors_short.spice]
} -body {
    vectors::plan slidx_ntv__xor2_1 $path
} -cleanup {
    removeFile vectors_short.spice
} -returnCodes error -match glob -result {slidx_ntv__xor2_1: pin X is missing *}

test plan-extra-port {a port outside the function and supplies fails} -setup {
    set path [makeFile ".subckt slidx_ntv__xor2_1 A B VGND VNB VPB VPWR X Z\n.ends\n" \
        vectors_extra.spice]
} -body {
    vectors::plan slidx_ntv__xor2_1 $path
} -cleanup {
    removeFile vectors_extra.spice
} -returnCodes error -match glob -result {slidx_ntv__xor2_1: port Z of *}

test deck-instance {the instance follows the netlist's port order} -body {
    set deck [vectors::deck [vectors::plan slidx_ntv__xor2_1 $vectors_planted] ss_000C_0v36]
    lsearch -inline [split $deck \n] xcell*
} -result {xcell X A B 0 0 vpwr vpwr slidx_ntv__xor2_1}

test deck-run {one load, one level per vector and a maximum step at ss} -body {
    set deck [vectors::deck [vectors::plan slidx_ntv__xor2_1 $vectors_planted] ss_000C_0v36]
    list [lsearch -inline [split $deck \n] cload*] \
        [lsearch -inline [split $deck \n] tran*] \
        [llength [lsearch -all [split $deck \n] "meas tran v*_x find v(X) at=*"]] \
        [lsearch -inline [split $deck \n] "meas tran v008_x *"]
} -result {{cload_X X 0 2e-15} {tran 5e-07 0.00045 0 5e-07} 9 {meas tran v008_x find v(X) at=0.0004495}}

test arguments-braces {a braced corner list split by the shell is joined again} -body {
    vectors::arguments {-corners "{tt_025C_0v40" "ss_000C_0v36}" slidx_ntv__xor2_1}
} -result {-corners {tt_025C_0v40 ss_000C_0v36} slidx_ntv__xor2_1}

test arguments-quoted {a corner list passed as one word is kept} -body {
    vectors::arguments {-corners {tt_025C_0v40 ss_000C_0v36} slidx_ntv__xor2_1}
} -result {-corners {tt_025C_0v40 ss_000C_0v36} slidx_ntv__xor2_1}

test main-unknown-corner {an unknown corner stops before any run} -body {
    list [vectors::main [list -corners nokit_tt -build $vectors_build slidx_ntv__xor2_1]]
} -errorOutput "vectors: unknown corner nokit_tt\n" -result 2

# ----------------------------------------------------------------------------
# Flop plan and deck
# ----------------------------------------------------------------------------

# Points of one PWL source of a deck, as a flat list of times and levels
proc deck_pwl {deck source} {
    foreach line [split [regsub -all {\n\+} $deck { }] \n] {
        if {[regexp "^$source \\S+ 0 pwl\\((.*)\\)\$" $line -> points]} {
            return [regexp -all -inline {\S+} $points]
        }
    }
    error "no source $source"
}

proc pwl_at {points time} {
    set level [lindex $points 1]
    foreach {start from} [lrange $points 0 end-2] {end to} [lrange $points 2 end] {
        if {$end eq ""} {
            break
        }
        if {$time >= $start && $time <= $end} {
            if {$end == $start} {
                return [format %g $to]
            }
            return [format %g [expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}]]
        }
        set level $to
    }
    return [format %g $level]
}

# Start times of the changes of one PWL source, in phases, by direction
proc pwl_changes {points phase} {
    set rises [list]
    set falls [list]
    foreach {start from} [lrange $points 0 end-2] {end to} [lrange $points 2 end] {
        if {$end eq "" || $from == $to} {
            continue
        }
        set at [expr {round(100 * $start / $phase) / 100.0}]
        if {$to > $from} {
            lappend rises $at
        } else {
            lappend falls $at
        }
    }
    return [list $rises $falls]
}

proc flop_deck {corner} {
    vectors::deck [vectors::plan $::flop_cell $::flop_schematic] $corner
}

test flop-spec {the flop's clock, data and output polarity} -body {
    vectors::flop $flop_cell
} -result {clock CLK data D outputs {Q 0 Q_N 1}}

test flop-combinational {a combinational cell is not a flop} -body {
    vectors::flop slidx_ntv__xor2_1
} -returnCodes error -result {no flop for slidx_ntv__xor2_1: it is combinational}

test plan-flop {three captures, levels at the end of each phase, CLK to Q on changes} -body {
    set plan [vectors::plan $flop_cell $flop_schematic]
    list [dict get $plan kind] [dict get $plan captures] [llength [dict get $plan checks]] \
        [lindex [dict get $plan checks] 0] [lindex [dict get $plan checks] end] \
        [dict get $plan delays]
} -result {flop {1 0 1} 12 {c1_high_q {1 (D=1) end of high} Q 1} {c3_low_q_n {3 (D=1) end of low} Q_N 0} {{tcq2_q 2 Q fall} {tcq2_q_n 2 Q_N rise} {tcq3_q 3 Q rise} {tcq3_q_n 3 Q_N fall}}}

test plan-flop-missing-pin {a flop .subckt without Q_N fails} -setup {
    set path [makeFile ".subckt $flop_cell CLK D VGND VNB VPB VPWR Q\n.ends\n" \
        vectors_flop_short.spice]
} -body {
    vectors::plan $flop_cell $path
} -cleanup {
    removeFile vectors_flop_short.spice
} -returnCodes error -match glob -result {slidx_ntv__dfxbp_1: pin Q_N is missing *}

test deck-flop-clock {CLK starts low, rises at 1, 3 and 5 phases and falls at 2, 4 and 6} -body {
    set deck [flop_deck ss_000C_0v36]
    set clock [deck_pwl $deck vCLK]
    list [lrange $clock 0 1] {*}[pwl_changes $clock 500e-6] \
        [lsearch -inline [split $deck \n] tran*]
} -result {{0 0} {1.0 3.0 5.0} {2.0 4.0 6.0} {tran 1e-07 0.0035 0 1e-07}}

test deck-flop-data {D changes only while CLK is low, half a phase before each edge} -body {
    set deck [flop_deck tt_025C_0v40]
    set clock [deck_pwl $deck vCLK]
    set data [deck_pwl $deck vD]
    set captured [list]
    foreach rise {20e-6 60e-6 100e-6} {
        lappend captured [expr {[pwl_at $data $rise] / 0.40}]
    }
    set changes [list]
    foreach {start from} [lrange $data 0 end-2] {end to} [lrange $data 2 end] {
        if {$end ne "" && $from != $to} {
            lappend changes [list [expr {round(100 * $start / 20e-6) / 100.0}] \
                [pwl_at $clock $start] [pwl_at $clock $end]]
        }
    }
    list [lrange $data 0 1] $captured $changes
} -result {{0 0} {1.0 0.0 1.0} {{0.5 0 0} {2.5 0 0} {4.5 0 0}}}

test deck-flop-samples {levels one edge before CLK falls and one before it rises again} -body {
    set deck [flop_deck tt_025C_0v40]
    set clock [deck_pwl $deck vCLK]
    set samples [list]
    foreach line [lsearch -all -inline [split $deck \n] "meas tran c*"] {
        regexp {^meas tran (c\d_(high|low))_q(_n)? find v\((\S+)\) at=(\S+)$} $line -> \
            name phase - output time
        lappend samples [list $name $output [expr {round(100 * $time / 20e-6) / 100.0}] \
            [pwl_at $clock $time]]
    }
    set samples
} -result {{c1_high Q 1.99 0.4} {c1_high Q_N 1.99 0.4} {c1_low Q 2.99 0} {c1_low Q_N 2.99 0} {c2_high Q 3.99 0.4} {c2_high Q_N 3.99 0.4} {c2_low Q 4.99 0} {c2_low Q_N 4.99 0} {c3_high Q 5.99 0.4} {c3_high Q_N 5.99 0.4} {c3_low Q 6.99 0} {c3_low Q_N 6.99 0}}

test deck-flop-delays {CLK to Q from the second and third rising edges} -body {
    lsearch -all -inline [split [flop_deck tt_025C_0v40] \n] "meas tran tcq*"
} -result {{meas tran tcq2_q trig v(CLK) val=0.2 rise=2 targ v(Q) val=0.2 fall=1 td=6e-05} {meas tran tcq2_q_n trig v(CLK) val=0.2 rise=2 targ v(Q_N) val=0.2 rise=1 td=6e-05} {meas tran tcq3_q trig v(CLK) val=0.2 rise=3 targ v(Q) val=0.2 rise=1 td=0.0001} {meas tran tcq3_q_n trig v(CLK) val=0.2 rise=3 targ v(Q_N) val=0.2 fall=1 td=0.0001}}

# Approximate CLK to Q of the schematic at each corner
set flop_delays {
    tt_025C_0v40 1.1e-6
    ss_000C_0v36 21e-6
    ff_100C_0v44 59e-9
    sf_000C_0v36 17e-6
    fs_000C_0v36 31e-6
}

test deck-flop-corners {each phase holds 10 CLK to Q and each step is under 1/100 of one} -body {
    set report [list]
    dict for {corner delay} $flop_delays {
        set deck [flop_deck $corner]
        set phase [lindex [deck_pwl $deck vCLK] 2]
        set step [lindex [lsearch -inline [split $deck \n] tran*] 1]
        lappend report [list $corner [expr {$phase >= 10 * $delay}] [expr {$step <= $delay / 100}]]
    }
    set report
} -result {{tt_025C_0v40 1 1} {ss_000C_0v36 1 1} {ff_100C_0v44 1 1} {sf_000C_0v36 1 1} {fs_000C_0v36 1 1}}

# ----------------------------------------------------------------------------
# Flop judge
# ----------------------------------------------------------------------------

set flop_plan [vectors::plan $flop_cell $flop_schematic]

proc flop_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# The stored tt output with one printed value replaced
proc flop_with {name value} {
    set text [flop_case vectors_flop_tt.out]
    if {![regsub -line "^($name\\s+=\\s+)\\S+" $text "\\1$value" text]} {
        error "no $name in the stored output"
    }
    return $text
}

# Stored tt run: 4 ns maximum step, shortest CLK to Q 1.004925 us
proc judge_flop {text {step 4e-9}} {
    vectors::judge_flop $text $::flop_cell tt_025C_0v40 0.40 $::flop_plan $step
}

test judge-flop-pass {the stored tt run passes} -body {
    set result [judge_flop [flop_case vectors_flop_tt.out]]
    list [dict get $result failures] [format %.4f [dict get $result margin]] \
        [dict get $result delays]
} -result {{} 0.0400 {Q 1.004925e-6 Q_N 1.008249e-6}}

test judge-flop-wrong-capture {Q that keeps 1 after D = 0 is captured fails} -body {
    dict get [judge_flop [flop_with c2_high_q 3.999988e-01]] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40 capture 2 (D=0) end of high output Q = 0.4000 V, expected 0 (<= 0.0400 V)}}

test judge-flop-lost {Q that loses its 1 in the low phase after capture fails} -body {
    dict get [judge_flop [flop_with c3_low_q 1.2e-05]] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40 capture 3 (D=1) end of low output Q = 0.0000 V, expected 1 (>= 0.3600 V)}}

test judge-flop-not-inverse {Q_N equal to Q fails} -body {
    dict get [judge_flop [flop_with c1_high_q_n 3.999988e-01]] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40 capture 1 (D=1) end of high output Q_N = 0.4000 V, expected 0 (<= 0.0400 V)}}

test judge-flop-high-past {a captured 1 just below 90 % of VDD fails} -body {
    dict get [judge_flop [flop_with c1_low_q 3.599e-01]] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40 capture 1 (D=1) end of low output Q = 0.3599 V, expected 1 (>= 0.3600 V)}}

test judge-flop-high-inside {a captured 1 just above 90 % of VDD passes} -body {
    set result [judge_flop [flop_with c1_low_q 3.601e-01]]
    list [dict get $result failures] [format %.4f [dict get $result margin]] \
        [dict get $result worst]
} -result {{} 0.0001 {capture 1 (D=1) end of low output Q}}

test judge-flop-low-past {a captured 0 just above 10 % of VDD fails} -body {
    dict get [judge_flop [flop_with c3_high_q_n 4.01e-02]] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40 capture 3 (D=1) end of high output Q_N = 0.0401 V, expected 0 (<= 0.0400 V)}}

test judge-flop-low-inside {a captured 0 just below 10 % of VDD passes} -body {
    set result [judge_flop [flop_with c3_high_q_n 3.99e-02]]
    list [dict get $result failures] [format %.4f [dict get $result margin]] \
        [dict get $result worst]
} -result {{} 0.0001 {capture 3 (D=1) end of high output Q_N}}

test judge-flop-truncated {a log that ends after capture 2 goes high fails every later value} -body {
    set failures [dict get [judge_flop [flop_case vectors_flop_truncated.out]] failures]
    list [llength $failures] [lindex $failures 0] [lindex $failures end]
} -result {10 {slidx_ntv__dfxbp_1 tt_025C_0v40 capture 2 (D=0) end of low output Q: no value for c2_low_q} {slidx_ntv__dfxbp_1 tt_025C_0v40 capture 3 output Q_N CLK to Q: no value for tcq3_q_n}}

test judge-flop-garbled {a value that is not a number fails} -body {
    dict get [judge_flop [flop_case vectors_flop_garbled.out]] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40 capture 2 (D=0) end of low output Q: c2_low_q is not a number: 1.155172e-05e}}

test judge-flop-empty {an empty log fails every level and delay} -body {
    llength [dict get [judge_flop ""] failures]
} -result 16

test judge-flop-shortest {the shortest CLK to Q of an output wins in either order} -body {
    list [dict get [judge_flop [flop_case vectors_flop_tt.out]] delays Q] \
        [dict get [judge_flop [flop_with tcq2_q 9e-07]] delays Q]
} -result {1.004925e-6 9e-7}

test judge-flop-before-edge {a CLK to Q that is not positive fails} -body {
    dict get [judge_flop [flop_with tcq3_q -1.004925e-06]] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40 capture 3 output Q CLK to Q = -1.005e-06 s, not after the clock edge}}

test judge-flop-step-past {a step just over 1/100 of the shortest CLK to Q fails} -body {
    dict get [judge_flop [flop_case vectors_flop_tt.out] 1.005e-08] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40: maximum step 1.005e-08 s is over 1/100 of CLK to Q 1.005e-06 s}}

test judge-flop-step-inside {a step just under 1/100 of the shortest CLK to Q passes} -body {
    dict get [judge_flop [flop_case vectors_flop_tt.out] 1.0049e-08] failures
} -result {}

test judge-flop-no-delays {a plan without a CLK to Q fails} -body {
    dict get [vectors::judge_flop [flop_case vectors_flop_tt.out] $flop_cell tt_025C_0v40 0.40 \
        [dict replace $flop_plan delays {}] 4e-9] failures
} -result {{slidx_ntv__dfxbp_1 tt_025C_0v40: no CLK to Q to check}}

# ----------------------------------------------------------------------------
# Simulated runs
# ----------------------------------------------------------------------------

test run-no-netlist {a missing netlist fails its runs by cell and corner} -body {
    set status [catch {
        exec [info nameofexecutable] $vectors_script \
            -netlist [file join $vectors_build none "{cell}.spice"] \
            -build [file join $vectors_build none] -corners {tt_025C_0v40 sf_000C_0v36} \
            slidx_ntv__xor2_1 2>@1
    } output]
    list $status [lsort [lsearch -all -inline [split $output \n] FAIL*]] \
        [lsearch -inline [split $output \n] vectors:*]
} -match glob -result {1 {{FAIL slidx_ntv__xor2_1 sf_000C_0v36: *not found: */none/slidx_ntv__xor2_1.spice} {FAIL slidx_ntv__xor2_1 tt_025C_0v40: *}} {vectors: 0 of 2 cell and corner runs pass}}

test run-planted {xor2_1 whose X carries XNOR fails every vector at tt} -body {
    set status [catch {
        exec [info nameofexecutable] $vectors_script -netlist $vectors_planted \
            -build [file join $vectors_build planted] -corners tt_025C_0v40 \
            slidx_ntv__xor2_1 2>@1
    } output]
    set failures [lsearch -all -inline [split $output \n] FAIL*]
    list $status [llength $failures] [lindex $failures 0] \
        [lsearch -inline [split $output \n] vectors:*]
} -match glob -result {1 9 {FAIL slidx_ntv__xor2_1 tt_025C_0v40 vector 0 (A=0 B=0) output X = 0.4* V, expected 0 (<= 0.0400 V)} {vectors: 0 of 1 cell and corner runs pass}}

test run-xor2-tt {the xor2_1 schematic passes at tt} -body {
    set status [catch {
        exec [info nameofexecutable] $vectors_script -netlist schematic \
            -build [file join $vectors_build schematic] -corners tt_025C_0v40 \
            slidx_ntv__xor2_1 2>@1
    } output]
    list $status [lsearch -inline [split $output \n] vectors:*]
} -result {0 {vectors: 1 of 1 cell and corner runs pass}}

test run-quarter-step {xor2_1 levels at tt move by under 1 % of VDD at a quarter step} -body {
    set plan [vectors::plan slidx_ntv__xor2_1 [vectors::netlist schematic slidx_ntv__xor2_1]]
    set full [vectors::check $plan tt_025C_0v40 [file join $vectors_build full]]
    set quarter [vectors::check $plan tt_025C_0v40 [file join $vectors_build quarter] 0.25]
    set moves [list]
    dict for {output sides} [dict get $full levels] {
        foreach side {low high} {
            set change [expr {abs([dict get $quarter levels $output $side] - [dict get $sides $side])}]
            lappend moves [expr {$change < 0.01 * 0.40 ? "ok" : $change}]
        }
    }
    list [dict get $full failures] [dict get $quarter failures] $moves
} -result {{} {} {ok ok}}

test run-flop-no-netlist {a missing flop netlist fails at sf and fs} -body {
    set status [catch {
        exec [info nameofexecutable] $vectors_script \
            -netlist [file join $vectors_build none "{cell}.spice"] \
            -build [file join $vectors_build none] -corners {sf_000C_0v36 fs_000C_0v36} \
            $flop_cell 2>@1
    } output]
    list $status [lsort [lsearch -all -inline [split $output \n] FAIL*]] \
        [lsearch -inline [split $output \n] vectors:*]
} -match glob -result {1 {{FAIL slidx_ntv__dfxbp_1 fs_000C_0v36: *not found: */none/slidx_ntv__dfxbp_1.spice} {FAIL slidx_ntv__dfxbp_1 sf_000C_0v36: *not found: *}} {vectors: 0 of 2 cell and corner runs pass}}

test run-flop-tt {the flop schematic captures 1, 0, 1 at tt} -body {
    set status [catch {
        exec [info nameofexecutable] $vectors_script -netlist schematic \
            -build [file join $vectors_build flop] -corners tt_025C_0v40 $flop_cell 2>@1
    } output]
    list $status [lsearch -inline [split $output \n] vectors:*]
} -result {0 {vectors: 1 of 1 cell and corner runs pass}}

# The planted copy exchanges the CLK and D nets inside the real schematic and
# keeps its .subckt line, because the deck connects ports by name.
test run-flop-planted {the flop with D and CLK exchanged fails at tt} -setup {
    set handle [open $flop_schematic]
    set lines [list]
    foreach line [split [read $handle] \n] {
        if {[string match -nocase x* $line]} {
            set line [join [lmap word [split $line " "] {
                switch -- $word { D { string cat CLK } CLK { string cat D } default { set word } }
            }] " "]
        }
        lappend lines $line
    }
    close $handle
    set swapped [file join $vectors_build swapped $flop_cell.spice]
    ngspice::write_file $swapped [join $lines \n]
} -body {
    set status [catch {
        exec [info nameofexecutable] $vectors_script -netlist $swapped \
            -build [file join $vectors_build swapped] -corners tt_025C_0v40 $flop_cell 2>@1
    } output]
    set failures [lsearch -all -inline [split $output \n] FAIL*]
    list $status [expr {[llength $failures] > 0}] \
        [lsearch -inline $failures "*capture 1 (D=1) end of high output Q =*"] \
        [lsearch -inline [split $output \n] vectors:*]
} -match glob -result {1 1 {FAIL slidx_ntv__dfxbp_1 tt_025C_0v40 capture 1 (D=1) end of high output Q = 0.0* V, expected 1 (>= 0.3600 V)} {vectors: 0 of 1 cell and corner runs pass}}

file delete -force $vectors_build
cleanupTests
