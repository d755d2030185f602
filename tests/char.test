# ============================================================================
# char.test            characteriser, its checks and the Liberty writer
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
source [file join $root char liberty.tcl]

set char_case      [file join $root tests cases char_xor2_tt.tcl]
set char_schematic [file join $root cells slidx_ntv__xor2_1 slidx_ntv__xor2_1.spice]
set char_extracted [file join $root build extracted slidx_ntv__xor2_1.spice]

# Own folder per process, because two test runs can share build/tests
set char_work [file join [tcltest::configure -tmpdir] char_[pid]]
file delete -force $char_work
file mkdir $char_work

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

set xor2 [char::describe slidx_ntv__xor2_1 $char_schematic]
set positive [lindex [dict get $xor2 arcs] 0]

# Arc run at tt: slew 100 ns, load 4 fF, step 2 ns, window 4 us
proc tt_run {} {
    return [char::arc_run r001 $::positive [char::levels $::xor2] 100e-9 4e-15 2e-9 4e-6]
}

# Printed figures of one run, each measure from values or a plausible default
proc run_text {run {values {}}} {
    set defaults [dict create \
        delay_rise 4e-7 slew_rise 2e-7 supply_rise -2e-15 leak_rise -1e-11 \
        input_rise -1.3e-15 input_leak_rise 0 level_rise 0.4 \
        delay_fall 6e-7 slew_fall 1.2e-7 supply_fall -2e-16 leak_fall -1e-11 \
        input_fall 1.3e-15 input_leak_fall 0 level_fall 0.0 \
        power 5e-12 level_x 0.0]
    set text ""
    foreach measure [dict get $run measures] {
        set name [dict get $measure name]
        set value [expr {[dict exists $values $name] ? [dict get $values $name] : [dict get $defaults $name]}]
        if {$value ne "-"} {
            append text [format "%-20s= %s\n" [dict get $run name]_$name $value]
        }
    }
    return $text
}

proc spice_options {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^\s*\[([^\]]+)\]\s*$} $line -> section]} {
            continue
        }
        if {$section eq "spice" && [regexp {^\s*options\s*=\s*"([^"]*)"} $line -> options]} {
            return $options
        }
    }
    error "$path has no options in \[spice\]"
}

# ----------------------------------------------------------------------------
# Cell description
# ----------------------------------------------------------------------------

test describe-arcs {xor2 has one arc per input and side state, with its sense} -body {
    lmap arc [dict get $xor2 arcs] {list [dict get $arc related] [dict get $arc when] [dict get $arc sense]}
} -result {{A !B positive_unate} {A B negative_unate} {B !A positive_unate} {B A negative_unate}}

test describe-function {the Liberty function is the sum of the minterms} -body {
    dict get $xor2 functions X
} -result {(!A&B) | (A&!B)}

test describe-states {every input vector is a leakage state with its output} -body {
    lmap state [dict get $xor2 states] {list [dict get $state when] [dict get $state outputs]}
} -result {{!A&!B {X 0}} {!A&B {X 1}} {A&!B {X 1}} {A&B {X 0}}}

test describe-port {a netlist port that is no pin fails} -body {
    set path [makeFile ".subckt slidx_ntv__xor2_1 A B C VGND VNB VPB VPWR X\n.ends\n" \
        char_extra_port.spice $char_work]
    char::describe slidx_ntv__xor2_1 $path
} -returnCodes error -match glob -result {*port C of *neither a supply nor a pin}

test describe-flop {the flop's arcs are clock to output, setup, hold and pulse width} -body {
    set flop [char::describe slidx_ntv__dfxbp_1 \
        [file join $root cells slidx_ntv__dfxbp_1 slidx_ntv__dfxbp_1.spice]]
    list [lmap arc [dict get $flop arcs] {list [dict get $arc type] [dict get $arc pin]}] \
        [llength [dict get $flop states]]
} -result {{{rising_edge Q} {rising_edge Q_N} {setup_rising D} {hold_rising D} {min_pulse_width CLK}} 8}

test area-missing {a LEF with no SIZE fails} -body {
    char::area [makeFile "MACRO slidx_ntv__xor2_1\nEND slidx_ntv__xor2_1\n" char_no_size.lef $char_work] \
        slidx_ntv__xor2_1
} -returnCodes error -match glob -result {*no SIZE in*}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test deck-options {the deck's options are the [spice] options of the sign-off configuration} -body {
    set text [char::deck $xor2 tt_025C_0v40 [list [tt_run]] tables]
    regexp -line {^\.option (.*)$} $text -> options
    list $options [expr {$options eq [spice_options [file join $root signoff ntv.toml]]}]
} -result {{gmin=1e-15 abstol=1e-15 chgtol=1e-18} 1}

test deck-header {the deck takes the corner's temperature and models from the header} -body {
    set text [char::deck $xor2 ss_000C_0v36 [list [tt_run]] tables]
    list [regexp -line {^\.temp 0$} $text] [regexp -line {^\.include "\S+/corners/ss\.spice"$} $text]
} -result {1 1}

test deck-step {each transient's maximum step is the run's step} -body {
    set text [char::deck $xor2 tt_025C_0v40 [list [tt_run]] tables]
    regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $text -> print stop step
    list $print $step
} -result {2e-09 2e-09}

test deck-breakpoints {each input edge is a ramp of slew over 0.6 with corners at both ends} -body {
    char::pwl_points [tt_run] A 0.4
} -result {0 0 5e-07 0 6.66666666667e-07 0.4 4.66666666667e-06 0.4 4.83333333333e-06 0}

test deck-overlap {edges of one pin that overlap fail} -body {
    set run [dict create name r009 start {A 0} events {{A 1 1e-6 1e-6} {A 0 1.5e-6 1e-6}}]
    char::pwl_points $run A 0.4
} -returnCodes error -result {run r009: edges of A overlap or have no ramp}

# ----------------------------------------------------------------------------
# Figures and their limits
# ----------------------------------------------------------------------------

test figures-read {a whole run reads into delays, slews, energies and charges} -body {
    set figures [char::arc_figures [run_text [tt_run]] [tt_run] deck.sp 0.4 4e-15]
    list [dict get $figures rise delay] [dict get $figures fall slew] \
        [format %.4g [dict get $figures capacitance_rise]]
} -result {4e-7 1.2e-7 3.25e-15}

test figures-energy {energy is supply charge less leakage times VDD, less half C V^2} -body {
    set run [tt_run]
    set figures [char::arc_figures [run_text $run] $run deck.sp 0.4 4e-15]
    lassign [lindex [dict get $run windows] 0] - from to
    set expected [expr {0.4 * (2e-15 - 1e-11 * ($to - $from)) - 0.5 * 4e-15 * 0.16}]
    format %.6g [expr {[dict get $figures rise energy] / $expected}]
} -result 1

test figures-missing {a run with a missing figure fails with the deck and run} -body {
    char::arc_figures [run_text [tt_run] {slew_fall -}] [tt_run] build/char/x/tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {build/char/x/tables.sp run r001: no value for r001_slew_fall}

test figures-garbled {a garbled figure fails with the deck and run} -body {
    char::arc_figures [run_text [tt_run] {delay_rise 4.0e-7.1}] [tt_run] build/char/x/tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {build/char/x/tables.sp run r001: r001_delay_rise is not a number*}

test figures-empty {an empty log fails} -body {
    char::arc_figures "" [tt_run] tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {tables.sp run r001: no value for *}

test steps-past {a delay just under 100 steps fails} -body {
    char::arc_figures [run_text [tt_run] {delay_rise 1.999e-7}] [tt_run] tables.sp 0.4 4e-15
} -returnCodes error -result {tables.sp run r001: rise delay of 1.999e-07 s is under 100 steps of 2e-09 s}

test steps-inside {a delay of exactly 100 steps passes} -body {
    dict get [char::arc_figures [run_text [tt_run] {delay_fall 2e-7}] [tt_run] tables.sp 0.4 4e-15] fall delay
} -result 2e-7

test delay-negative {a negative delay fails} -body {
    char::arc_figures [run_text [tt_run] {delay_fall -1e-9}] [tt_run] tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {*fall delay is not positive*}

test slew-zero {a slew of zero fails} -body {
    char::arc_figures [run_text [tt_run] {slew_rise 0}] [tt_run] tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {*rise slew is not positive*}

test settle-high-past {an output that ends just below 90 % of VDD fails} -body {
    char::arc_figures [run_text [tt_run] {level_rise 0.3599}] [tt_run] tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {*output at the end of the rise window = 0.3599 V, not within 10 % of VDD from 1}

test settle-high-inside {an output that ends just above 90 % of VDD passes} -body {
    dict get [char::arc_figures [run_text [tt_run] {level_rise 0.3601}] [tt_run] tables.sp 0.4 4e-15] rise delay
} -result 4e-7

test settle-low-past {an output that ends just above 10 % of VDD fails} -body {
    char::arc_figures [run_text [tt_run] {level_fall 0.0401}] [tt_run] tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {*fall window = 0.0401 V, not within 10 % of VDD from 0}

test settle-low-inside {an output that ends just below 10 % of VDD passes} -body {
    dict get [char::arc_figures [run_text [tt_run] {level_fall 0.0399}] [tt_run] tables.sp 0.4 4e-15] fall delay
} -result 6e-7

test capacitance-sign {an input that gives charge back on its rising edge fails} -body {
    char::arc_figures [run_text [tt_run] {input_rise 1e-16}] [tt_run] tables.sp 0.4 4e-15
} -returnCodes error -match glob -result {*input charge over swing on the rise edge is not positive*}

test leakage-read {a state's supply power reads with its outputs checked} -body {
    set run [char::state_run s01 [lindex [dict get $xor2 states] 0] X]
    char::state_figures [run_text $run] $run tables.sp 0.4 {X 0}
} -result 5e-12

test leakage-state-past {a state whose output sits just past 10 % of VDD fails} -body {
    set run [char::state_run s01 [lindex [dict get $xor2 states] 0] X]
    char::state_figures [run_text $run {level_x 0.0401}] $run tables.sp 0.4 {X 0}
} -returnCodes error -match glob -result {tables.sp run s01: output X = 0.0401 V*}

test leakage-state-inside {a state whose output sits just inside 10 % of VDD passes} -body {
    set run [char::state_run s01 [lindex [dict get $xor2 states] 0] X]
    char::state_figures [run_text $run {level_x 0.0399}] $run tables.sp 0.4 {X 0}
} -result 5e-12

test leakage-negative {a negative leakage power fails} -body {
    set run [char::state_run s01 [lindex [dict get $xor2 states] 0] X]
    char::state_figures [run_text $run {power -1e-13}] $run tables.sp 0.4 {X 0}
} -returnCodes error -match glob -result {*leakage power is not positive*}

test leakage-missing {a state with no printed power fails} -body {
    set run [char::state_run s01 [lindex [dict get $xor2 states] 0] X]
    char::state_figures [run_text $run {power -}] $run tables.sp 0.4 {X 0}
} -returnCodes error -match glob -result {tables.sp run s01: no value for s01_power}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

test least-orders {the least of two unequal values, in both orders} -body {
    list [char::least {2e-15 3e-15}] [char::least {3e-15 2e-15}]
} -result {2e-15 2e-15}

test greatest-orders {the greatest of two unequal values, in both orders} -body {
    list [char::greatest {2e-15 3e-15}] [char::greatest {3e-15 2e-15}]
} -result {3e-15 3e-15}

test least-empty {no values to pick from fails} -body {
    char::least {}
} -returnCodes error -result {no values to pick the least of}

# Probe of a cell whose slews are fixed lines: value = offset + slope * load
proc probe_of {cell capacitance slew_offset} {
    return [dict create cell $cell drive 1 capacitance $capacitance \
        delays [list [list 3e-7 2e7]] slews [list [list $slew_offset 3e7]]]
}

test index-light-orders {the fan-out of one is the lightest input of any cell, in both orders} -body {
    set first [probe_of one {A 3.1e-15 B 4e-15} 5e-8]
    set second [probe_of two {A 2.7e-15 B 3.5e-15} 5e-8]
    list [dict get [char::corner_index [dict create one $first two $second]] light] \
        [dict get [char::corner_index [dict create two $second one $first]] light]
} -result {2.7e-15 2.7e-15}

test index-slews-orders {the slew index spans the least and greatest slew of any cell, in both orders} -body {
    set first [probe_of one {A 3e-15} 5e-8]
    set second [probe_of two {A 3e-15} 8e-8]
    set forward [dict get [char::corner_index [dict create one $first two $second]] slew]
    set backward [dict get [char::corner_index [dict create two $second one $first]] slew]
    list [lindex $forward 0] [lindex $forward end] [expr {$forward eq $backward}]
} -result {1.4e-7 1.52e-6 1}

test index-loads {loads run from the fan-out of one to 16 fan-outs for drive 1} -body {
    dict get [char::corner_index [dict create one [probe_of one {A 3e-15} 5e-8]]] load one
} -result {3e-15 5.22e-15 9.09e-15 1.58e-14 2.76e-14 4.8e-14}

test index-empty {no probe results fail} -body {
    char::corner_index {}
} -returnCodes error -result {no probe results to choose the index from}

test index-geometric {an empty range fails} -body {
    char::geometric 1e-15 1e-15 6
} -returnCodes error -match glob -result {no index from *}

test timing-orders {the step follows the fastest edge and the window the slowest, in both orders} -body {
    set lines {{3e-7 0} {5e-7 0}}
    set slews {{1e-7 0} {2e-7 0}}
    set forward [char::timing [dict create cell one delays $lines slews $slews] 1e-15]
    set backward [char::timing [dict create cell one delays [lreverse $lines] slews [lreverse $slews]] 1e-15]
    list {*}[lmap value $forward {format %.4g $value}] [expr {$forward eq $backward}]
} -result {2e-09 2.8e-06 1}

test timing-arc {with an arc, only its two edges set the step and the window} -body {
    set lines {{3e-7 0} {5e-7 0} {1e-6 0} {2e-6 0}}
    set slews {{1e-7 0} {2e-7 0} {3e-7 0} {4e-7 0}}
    set probe [dict create cell one delays $lines slews $slews]
    lmap arc {0 1} {lmap value [char::timing $probe 1e-15 $arc] {format %.4g $value}}
} -result {{2e-09 2.8e-06} {6.667e-09 9.6e-06}}

test timing-arc-missing {an arc the probe does not hold fails} -body {
    char::timing [dict create cell one delays {{3e-7 0} {5e-7 0}} slews {{1e-7 0} {2e-7 0}}] 1e-15 1
} -returnCodes error -result {one: the probe has no arc 1}

test order-jobs {constraints first, then the cell with more arcs, in both orders} -body {
    set two {{tables slidx_ntv__xor2_1 tt} a {tables slidx_ntv__xor3_1 tt} b {constraints slidx_ntv__dfxbp_1 tt setup} c}
    set forward [char::order_jobs $two]
    set backward [char::order_jobs [list {*}[lrange $two 2 3] {*}[lrange $two 0 1] {*}[lrange $two 4 5]]]
    list [dict values $forward] [expr {$forward eq $backward}]
} -result {{c b a} 1}

test timing-negative {a probe line that predicts no positive delay fails} -body {
    char::timing [dict create cell one delays {{-1e-7 0}} slews {{1e-7 0}}] 1e-15
} -returnCodes error -match glob -result {one: the probe predicts no positive delay*}

# Probe log of xor2_1 at tt where the light run of each arc gives the input
# charge of charges, as {A!B AB B!A BA}
proc probe_xor2 {charges} {
    global xor2
    set runs [char::probe_runs $xor2 tt_025C_0v40]
    set text ""
    foreach run $runs {
        set number [scan [string range [dict get $run name] 1 end] %d]
        set arc [lindex [dict get $xor2 arcs] [expr {($number - 1) / 2}]]
        set values [dict create]
        if {$number % 2} {
            dict set values input_rise [lindex $charges [expr {($number - 1) / 2}]]
        }
        if {[dict get $arc sense] eq "negative_unate"} {
            dict set values level_rise 0
            dict set values level_fall 0.4
        }
        append text [run_text $run $values]
    }
    return [char::probe_result $xor2 $runs $text probe.sp 0.4 1.0]
}

test probe-orders {the probe takes each input's greatest capacitance, in both orders} -body {
    set forward [probe_xor2 {-1.2e-15 -1.6e-15 -1.4e-15 -1.0e-15}]
    set backward [probe_xor2 {-1.6e-15 -1.2e-15 -1.0e-15 -1.4e-15}]
    list [lmap value [dict values [dict get $forward capacitance]] {format %.3g $value}] \
        [lmap value [dict values [dict get $backward capacitance]] {format %.3g $value}] \
        [llength [dict get $forward delays]]
} -result {{4e-15 3.5e-15} {4e-15 3.5e-15} 8}

# Tables from a synthetic log of a one-point index, with input charge per
# arc given as {A!B AB B!A BA}
proc collect_xor2 {charges} {
    global xor2
    set index [dict create light 3e-15 slew {1e-7} load [dict create slidx_ntv__xor2_1 {3e-15}]]
    # The probe holds a rise and a fall line for each of the four arcs
    set probe [dict create cell slidx_ntv__xor2_1 delays [lrepeat 8 {4e-7 0}] slews [lrepeat 8 {2e-7 0}]]
    lassign [char::table_runs $xor2 $index $probe] runs points
    set text ""
    foreach run $runs charge $charges {
        if {[string match r* [dict get $run name]]} {
            set sense [dict get [lindex $points [scan [string range [dict get $run name] 1 end] %d]-1 0] sense]
            set levels [expr {$sense eq "positive_unate" ? {level_rise 0.4 level_fall 0} : {level_rise 0 level_fall 0.4}}]
            set step [dict get $run step]
            append text [run_text $run [dict merge $levels [dict create input_rise $charge \
                delay_rise [expr {200 * $step}] delay_fall [expr {200 * $step}]]]]
        } else {
            set state [lindex [dict get $xor2 states] [scan [string range [dict get $run name] 1 end] %d]-1]
            append text [run_text $run [dict create level_x [expr {0.4 * [dict get $state outputs X]}]]]
        }
    }
    return [char::collect $xor2 tt_025C_0v40 $index $runs $points $text tables.sp]
}

test capacitance-orders {a pin's capacitance is its greatest over side states, in both orders} -body {
    set forward [collect_xor2 {-1.2e-15 -1.6e-15 -1.4e-15 -1.0e-15}]
    set backward [collect_xor2 {-1.6e-15 -1.2e-15 -1.0e-15 -1.4e-15}]
    list [format %.3g [dict get $forward pins A rise_capacitance]] \
        [format %.3g [dict get $backward pins A rise_capacitance]] \
        [format %.3g [dict get $forward pins B rise_capacitance]] \
        [format %.3g [dict get $backward pins B rise_capacitance]]
} -result {4e-15 4e-15 3.5e-15 3.5e-15}

test collect-tables {tables and leakage land in their arcs and states} -body {
    set result [collect_xor2 {-1.2e-15 -1.6e-15 -1.4e-15 -1.0e-15}]
    set arc [lindex [dict get $result arcs] 1]
    list [dict get $arc when] [dict get $arc sense] [llength [dict get $arc tables cell_rise]] \
        [llength [dict get $result leakage]] [dict get $result pins X max_capacitance]
} -result {B negative_unate 1 4 3e-15}

# ----------------------------------------------------------------------------
# Results files and workers
# ----------------------------------------------------------------------------

test results-missing {a results file that does not exist fails} -body {
    char::read_dict [file join $char_work none.tcl]
} -returnCodes error -match glob -result {results not found: *none.tcl}

test results-garbled {a results file that is no dict fails} -body {
    char::read_dict [makeFile "cell slidx_ntv__xor2_1\npins\n" char_garbled.tcl $char_work]
} -returnCodes error -match glob -result {results garbled: *}

test stage-failed {a worker that fails makes the stage fail with its name} -body {
    set broken [makeFile "exit 1\n" char_broken_worker.tcl $char_work]
    set code [char::stage [list "tables cell corner" [list [info nameofexecutable] $broken]] 1]
    set code
} -result 1 -errorOutput "char: tables cell corner failed\n"

test run-failed {a deck that ngspice rejects stops with the deck's name} -body {
    set folder [file join $char_work failed]
    file mkdir $folder
    set broken [dict replace $xor2 netlist [file join $folder no_such_netlist.spice]]
    char::run_deck [file join $folder tables.sp] [char::deck $broken tt_025C_0v40 [list [tt_run]] tables]
} -returnCodes error -match glob -result {ngspice*tables.sp*}

# ----------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------

set case_result [char::read_dict $char_case]
set case_lib [file join $char_work slidx_ntv__tt_025C_0v40.lib]
ngspice::write_file $case_lib [liberty::text tt_025C_0v40 [list $case_result] char/liberty.tcl]

test liberty-banner {the first lines say the file is generated and by which script} -body {
    set handle [open $case_lib]
    set lines [split [read $handle] \n]
    close $handle
    string trim [lindex $lines 1] "/* "
} -result {slidx_ntv__tt_025C_0v40.lib    generated by char/liberty.tcl}

test liberty-units {values are written in ns, pF, pJ and nW} -body {
    set handle [open $case_lib]
    set text [read $handle]
    close $handle
    list [regexp {cell_rise \("delay_slew2_load2"\) \{\s+index_1 \("100, 2000"\);\s+index_2 \("0.0033, 0.053"\);\s+values \("400, 1700"} $text] \
        [regexp {rise_power \("energy_slew2_load2"\) \{\s+index_1 \("100, 2000"\);\s+index_2 \("0.0033, 0.053"\);\s+values \("0.0006, 0.0046"} $text] \
        [regexp {when : "A&B";\s+value : 0.0074;} $text] \
        [regexp {pin \("A"\) \{[^\}]*capacitance : 0.0032;} $text]
} -result {1 1 1 1}

test liberty-kit {the library has the kit's supplies, thresholds and conditions} -body {
    set handle [open $case_lib]
    set text [read $handle]
    close $handle
    list [regexp -all {pg_pin \("(VPWR|VGND|VPB|VNB)"\)} $text] \
        [regexp -all {related_power_pin : "VPWR";\s+related_ground_pin : "VGND";} $text] \
        [regexp {nom_voltage : 0.4;} $text] [regexp {voltage_map \("VPB", 0.4\);} $text] \
        [regexp {delay_model : "table_lookup";} $text]
} -result {4 3 1 1 1}

test liberty-sta {OpenSTA reads the file with no warning} -body {
    set script [makeFile "read_liberty $case_lib\nexit\n" char_sta.tcl $char_work]
    exec sta -no_init -no_splash -exit $script 2>@1
} -result {}

test liberty-yosys {Yosys reads the file} -body {
    exec yosys -q -p "read_liberty -lib $case_lib" 2>@1
} -result {}

test liberty-corner {results of another corner fail} -body {
    liberty::text ss_000C_0v36 [list $case_result] char/liberty.tcl
} -returnCodes error -result {slidx_ntv__xor2_1: results are of corner tt_025C_0v40, not ss_000C_0v36}

# ----------------------------------------------------------------------------
# Simulation at tt on the extracted xor2_1
# ----------------------------------------------------------------------------

# Two loads on the A rise, B low arc, the heavier again at a quarter of the
# step, and a deck for the output devices' currents at three quarters of VDD
set sim_light 4e-15
set sim_heavy 40e-15
set sim_slew  100e-9
set sim_ready [file readable $char_extracted]
if {$sim_ready} {
    set sim_cell [dict replace $xor2 netlist $char_extracted]
    set sim_arc [lindex [dict get $sim_cell arcs] 0]
    set sim_runs [list \
        [char::arc_run r001 $sim_arc [char::levels $sim_cell] $sim_slew $sim_light 1.5e-9 4e-6] \
        [char::arc_run r002 $sim_arc [char::levels $sim_cell] $sim_slew $sim_heavy 3e-9 8e-6] \
        [char::arc_run r003 $sim_arc [char::levels $sim_cell] $sim_slew $sim_heavy 0.75e-9 8e-6]]
    set sim_folder [file join $char_work sim]
    file mkdir $sim_folder
    set sim_deck [file join $sim_folder tables.sp]
    lassign [char::run_deck $sim_deck [char::deck $sim_cell tt_025C_0v40 $sim_runs tables]] sim_log
    set sim_figures [lmap run $sim_runs load [list $sim_light $sim_heavy $sim_heavy] {
        char::arc_figures $sim_log $run $sim_deck 0.4 $load
    }]

    # Output stage currents with X held at 3/4 and 1/4 of VDD. With A = B = 1
    # the inner node is high and the NMOS pulls X down; with A = 1, B = 0 the
    # PMOS pulls it up.
    set current_deck [join [list "* xor2_1 output currents" [ngspice::header tt_025C_0v40] \
        ".include \"$char_extracted\"" "vpwr vpwr 0 0.4" "va a 0 0.4" "vb b 0 0.4" "vx x 0 0.3" \
        "xcell a b 0 0 vpwr vpwr x slidx_ntv__xor2_1" ".control" "set num_threads=1" "op" \
        "let pull_down = abs(i(vx))" "print pull_down" "alter vb dc=0" "alter vx dc=0.1" "op" \
        "let pull_up = abs(i(vx))" "print pull_up" ".endc" ".end" ""] \n]
    set current_path [file join $sim_folder currents.sp]
    lassign [char::run_deck $current_path $current_deck] current_log
    set currents [ngspice::figures $current_log {pull_down pull_up} $current_path]
}
testConstraint simulated $sim_ready

test hand-delay {the delay growth between two loads is C dV / I of the output stage} -constraints simulated -body {
    lassign $sim_figures light heavy
    set hand_fall [expr {($sim_heavy - $sim_light) * 0.2 / [dict get $currents pull_down]}]
    set hand_rise [expr {($sim_heavy - $sim_light) * 0.2 / [dict get $currents pull_up]}]
    set fall [expr {[dict get $heavy fall delay] - [dict get $light fall delay]}]
    set rise [expr {[dict get $heavy rise delay] - [dict get $light rise delay]}]
    list [expr {abs($fall / $hand_fall - 1) < 0.15}] [expr {abs($rise / $hand_rise - 1) < 0.15}] \
        [format "fall %.3g of %.3g s, rise %.3g of %.3g s" $fall $hand_fall $rise $hand_rise]
} -match glob -result {1 1 *}

test hand-edges {the hand calculation tells the rising edge from the falling one} -constraints simulated -body {
    set ratio [expr {[dict get $currents pull_down] / [dict get $currents pull_up]}]
    expr {$ratio > 1.5 || $ratio < 1 / 1.5}
} -result 1

test hand-energy {the energy growth between two loads is half C V^2 on each edge} -constraints simulated -body {
    lassign $sim_figures light heavy
    set half [expr {0.5 * ($sim_heavy - $sim_light) * 0.16}]
    set rise [expr {([dict get $heavy rise energy] - [dict get $light rise energy]) / $half}]
    set fall [expr {([dict get $heavy fall energy] - [dict get $light fall energy]) / $half}]
    list [expr {abs($rise - 1) < 0.1}] [expr {abs($fall + 1) < 0.1}] [format "%.3f %.3f" $rise $fall]
} -match glob -result {1 1 *}

test quarter-step {a delay rerun at a quarter of the step moves by under 1 %} -constraints simulated -body {
    lassign $sim_figures - heavy fine
    set moves [list]
    foreach edge {rise fall} {
        lappend moves [expr {abs([dict get $fine $edge delay] / [dict get $heavy $edge delay] - 1)}]
    }
    set move [char::greatest $moves]
    list [expr {$move < 0.01}] [format %.2e $move]
} -match glob -result {1 *}

test simulated-netlist {the extracted netlist of xor2_1 is there to simulate} -body {
    file readable $char_extracted
} -result 1

# ----------------------------------------------------------------------------
# Leakage against the device study
# ----------------------------------------------------------------------------

# One off nfet_01v8_lvt 0.42/0.35 at ss through the leakage deck, against the
# device study's own off-current run for the same device and corner
set leak_corner  ss_000C_0v36
set leak_netlist [file join $root tests cases char_leak_nfet.spice]
set leak_cell [dict create cell char_leak_nfet netlist $leak_netlist \
    ports [vectors::ports $leak_netlist char_leak_nfet] inputs A outputs {}]
set leak_state {inputs {A 0} outputs {} when !A}

# Supply current of the off state under the deck options given
proc leak_current {options folder} {
    global leak_cell leak_state leak_corner char_work
    set saved $ngspice::options
    set ngspice::options $options
    try {
        set run [char::state_run s01 $leak_state {}]
        set deck [file join $char_work leakage $folder leakage.sp]
        lassign [char::run_deck $deck [char::deck $leak_cell $leak_corner [list $run] leakage]] log
    } finally {
        set ngspice::options $saved
    }
    set vdd [dict get [ngspice::corner $leak_corner] vdd]
    return [expr {[char::state_figures $log $run $deck $vdd {}] / $vdd}]
}

proc leak_ratio {current} {
    return [expr {$current / $::study_off}]
}

if {[testConstraint simulated]} {
    source [file join $root studies device device_study.tcl]
    set study_deck [file join $char_work leakage study sweep.sp]
    ngspice::write_file $study_deck [study::sweep_deck $leak_corner]
    set study_sweep [study::read_sweep [ngspice::run $study_deck] $study_deck]
    set study_off [expr {0.42 * [dict get $study_sweep ioff_n_w0.42_l0.35]}]
}

test leakage-device {one off nfet at ss leaks within 2 times of the device study} -constraints simulated -body {
    set current [leak_current $ngspice::options device]
    set ratio [leak_ratio $current]
    list [expr {$ratio > 0.5 && $ratio < 2}] \
        [format "%.3g A against %.3g A in the study" $current $study_off]
} -match glob -result {1 *}

# Without the fix the same deck must read the gmin floor, not the device
test leakage-default-gmin {the deck under ngspice's default gmin lands outside 2 times} -constraints simulated -body {
    set options [string trim [regsub {gmin=\S+} $ngspice::options ""]]
    set current [leak_current $options default_gmin]
    set ratio [leak_ratio $current]
    list [regexp gmin $options] [expr {$ratio > 2 || $ratio < 0.5}] \
        [format "%.3g A against %.3g A in the study" $current $study_off]
} -match glob -result {0 1 *}

# ----------------------------------------------------------------------------
# Flip-flop runs
# ----------------------------------------------------------------------------

set flop_schematic [file join $root cells slidx_ntv__dfxbp_1 slidx_ntv__dfxbp_1.spice]
set flop [char::describe slidx_ntv__dfxbp_1 $flop_schematic]
set flop_spec [dict get $flop sequential]

# Capture run at tt: CLK slew 60 ns, 4 fF, step 5 ns, phase 10 us
proc flop_run {} {
    return [char::capture_run r001 $::flop_spec [char::levels $::flop] 60e-9 4e-15 5e-9 10e-6]
}

# Printed figures of a capture run; levels follow the stored bit
proc capture_text {run {values {}}} {
    set text ""
    foreach measure [dict get $run measures] {
        set name [dict get $measure name]
        regexp {_(\d)$} $name -> bit
        switch -glob -- $name {
            delay_*          { set value 1e-6 }
            slew_*           { set value 2e-7 }
            level_q_n_*      { set value [expr {$bit ? 0.0 : 0.4}] }
            level_q_*        { set value [expr {$bit ? 0.4 : 0.0}] }
            supply_*         { set value -2e-15 }
            leak_*           { set value -1e-11 }
            clock_rise_leak_* - clock_fall_leak_* - data_leak_* { set value 0 }
            clock_rise_*     { set value -3.6e-15 }
            clock_fall_*     { set value 3.6e-15 }
            data_*           { set value [expr {$bit ? -7e-16 : 7e-16}] }
        }
        if {[dict exists $values $name]} {
            set value [dict get $values $name]
        }
        if {$value ne "-"} {
            append text [format "%-24s= %s\n" [dict get $run name]_$name $value]
        }
    }
    return $text
}

test flop-events {the capture run stores 1, 0 and 1 with data in mid low phase} -body {
    list [char::pwl_points [flop_run] CLK 0.4] [char::pwl_points [flop_run] D 0.4]
} -match glob -result {{0 0 1e-05 0 1.01e-05 0.4 2e-05 0.4 2.01e-05 0 3e-05 0 *} {0 0.4 2.5e-05 0.4 2.51e-05 0 4.5e-05 0 4.51e-05 0.4}}

test flop-figures {a capture run reads into both edges of both outputs} -body {
    set figures [char::capture_figures [capture_text [flop_run]] [flop_run] tables.sp 0.4 4e-15 $flop_spec]
    list [dict keys [dict get $figures Q]] [dict keys [dict get $figures Q_N]] \
        [format %.4g [dict get $figures clock_rise_0]] [format %.4g [dict get $figures data_1]]
} -result {{fall rise} {rise fall} 9e-15 1.75e-15}

test flop-energy {the window energy takes half C V^2 off for each output that switched} -body {
    set figures [char::capture_figures [capture_text [flop_run]] [flop_run] tables.sp 0.4 4e-15 $flop_spec]
    set expected [expr {0.4 * (2e-15 - 1e-11 * 10e-6) - 2 * 0.5 * 4e-15 * 0.16}]
    format %.6g [expr {[dict get $figures energy_1] / $expected}]
} -result 1

test flop-steps-past {a clock to output delay just under 100 steps fails} -body {
    char::capture_figures [capture_text [flop_run] {delay_q_0 4.999e-7}] [flop_run] tables.sp 0.4 4e-15 $flop_spec
} -returnCodes error -match glob -result {tables.sp run r001: Q delay after storing 0 of 4.999e-07 s is under 100 steps*}

test flop-level-past {Q just above 10 % of VDD after storing 0 fails} -body {
    char::capture_figures [capture_text [flop_run] {level_q_0 0.0401}] [flop_run] tables.sp 0.4 4e-15 $flop_spec
} -returnCodes error -match glob -result {*Q at the end of the window that stores 0 = 0.0401 V*}

test flop-level-inside {Q just below 10 % of VDD after storing 0 passes} -body {
    set figures [char::capture_figures [capture_text [flop_run] {level_q_0 0.0399}] [flop_run] tables.sp 0.4 4e-15 $flop_spec]
    dict get $figures Q fall delay
} -result 1e-6

test flop-missing {a capture run with a missing figure fails with the deck and run} -body {
    char::capture_figures [capture_text [flop_run] {slew_q_n_1 -}] [flop_run] tables.sp 0.4 4e-15 $flop_spec
} -returnCodes error -result {tables.sp run r001: no value for r001_slew_q_n_1}

test flop-garbled {a garbled capture figure fails} -body {
    char::capture_figures [capture_text [flop_run] {supply_0 -2e-15e}] [flop_run] tables.sp 0.4 4e-15 $flop_spec
} -returnCodes error -match glob -result {tables.sp run r001: r001_supply_0 is not a number*}

test flop-ramp {a clock ramp longer than half a phase fails} -body {
    char::capture_run r001 $flop_spec [char::levels $flop] 4e-6 4e-15 5e-9 10e-6
} -returnCodes error -match glob -result {run r001: a ramp of 6.667e-06 s does not fit half a phase of 1e-05 s}

test flop-retain-past {a state whose Q_N sits just past 10 % of VDD fails} -body {
    set state [lindex [dict get $flop states] 0]
    set run [char::retain_run s01 $flop_spec $state 5e-9 10e-6]
    set text "s01_leak = -1e-11\ns01_level_q = 0.0\ns01_level_q_n = 0.3599\n"
    char::retain_figures $text $run tables.sp 0.4 [dict get $state outputs]
} -returnCodes error -match glob -result {tables.sp run s01: output Q_N = 0.3599 V*}

test flop-retain-inside {a state read within 10 % of VDD gives its supply power} -body {
    set state [lindex [dict get $flop states] 0]
    set run [char::retain_run s01 $flop_spec $state 5e-9 10e-6]
    set text "s01_leak = -1e-11\ns01_level_q = 0.0\ns01_level_q_n = 0.3601\n"
    format %.4g [char::retain_figures $text $run tables.sp 0.4 [dict get $state outputs]]
} -result 4e-12

# CLK to Q of the characteriser's capture run against the flop bench's own
# capture deck, both on the schematic at tt with 4 fF and 100 ns clock edges
source [file join $root benches imd imd.tcl]
set flop_folder [file join $char_work flop]
file mkdir $flop_folder
set flop_run_check [char::capture_run r001 $flop_spec [char::levels $flop] 60e-9 4e-15 5e-9 10e-6]
lassign [char::run_deck [file join $flop_folder tables.sp] \
    [char::deck $flop tt_025C_0v40 [list $flop_run_check] tables]] flop_log
set flop_figures [char::capture_figures $flop_log $flop_run_check [file join $flop_folder tables.sp] \
    0.4 4e-15 $flop_spec]
set flop_bench [imd::capture [imd::own_setup tt_025C_0v40 $flop_schematic] $flop_folder 10e-6]

test flop-bench {CLK to Q agrees with the flop bench's capture run within 2 %} -body {
    set rise [expr {[dict get $flop_figures Q rise delay] / [dict get $flop_bench tcq_rise] - 1}]
    set fall [expr {[dict get $flop_figures Q fall delay] / [dict get $flop_bench tcq_fall] - 1}]
    list [dict get $flop_bench works] [expr {abs($rise) < 0.02}] [expr {abs($fall) < 0.02}] \
        [format "%+.2f %% %+.2f %%" [expr {100 * $rise}] [expr {100 * $fall}]]
} -match glob -result {1 1 1 *}

test flop-liberty {the flop's Liberty has its ff group and clock pin and reads in OpenSTA} -body {
    set result [char::read_dict $char_case]
    dict set result cell slidx_ntv__dfxbp_1
    dict set result pins [dict create \
        CLK {direction input rise_capacitance 9e-15 fall_capacitance 8.8e-15 capacitance 9e-15 clock 1} \
        D {direction input rise_capacitance 1.7e-15 fall_capacitance 1.7e-15 capacitance 1.7e-15 clock 0} \
        Q {direction output function IQ max_capacitance 5.3e-14} \
        Q_N {direction output function IQ_N max_capacitance 5.3e-14}]
    set template [lindex [dict get $result arcs] 0]
    dict set result arcs [list \
        [dict merge $template {pin Q related CLK when {} type rising_edge sense non_unate}] \
        [dict merge $template {pin Q_N related CLK when {} type rising_edge sense non_unate}]]
    dict set result power [list [dict merge [lindex [dict get $result power] 0] {pin Q related CLK when {}}]]
    dict set result leakage {{when CLK&D&Q&!Q_N value 1.1e-11} {when !CLK&!D&!Q&Q_N value 1.3e-11}}
    dict set result ff {state {IQ IQ_N} clocked_on CLK next_state D}
    set path [file join $char_work flop.lib]
    ngspice::write_file $path [liberty::text tt_025C_0v40 [list $result] char/liberty.tcl]
    set script [makeFile "read_liberty $path\nexit\n" char_flop_sta.tcl $char_work]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp {ff \("IQ","IQ_N"\) \{\s+clocked_on : "CLK";\s+next_state : "D";} $text] \
        [regexp {pin \("CLK"\) \{\s+direction : "input";[^\}]*clock : "true";} $text] \
        [exec sta -no_init -no_splash -exit $script 2>@1] \
        [exec yosys -q -p "read_liberty -lib $path" 2>@1]
} -result {1 1 {} {}}

file delete -force $char_work
cleanupTests
