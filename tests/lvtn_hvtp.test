# ============================================================================
# lvtn_hvtp.test       lvtn.9 and lvtn.2 check on drawn test cells
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks lvtn_hvtp lvtn_hvtp.tcl]
set work  [file join [tcltest::configure -tmpdir] lvtn_hvtp_[pid]]
set cases [file join $work cases]
source $check
set failed_before $tcltest::numTests(Failed)

# ----------------------------------------------------------------------------
# Test cells, drawn in Magic at test time
# ----------------------------------------------------------------------------

file delete -force $work
file mkdir $cases
set ::env(LVTN_CASE_DIR) $cases
foreach script {lvtn9_near lvtn9_far lvtn2_low} {
    catch {
        exec magic -dnull -noconsole -rcfile [dict get [lvtn_hvtp::kit] magicrc] \
            [file join $root tests cases $script.tcl] </dev/null >& [file join $work $script.log]
    }
}
unset ::env(LVTN_CASE_DIR)

# Returns the exit code and the printed text of one run of the check.
proc run_check {name args} {
    global check work
    set status [catch {
        exec tclsh $check -out [file join $work $name] {*}$args 2>@1
    } output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Distinct arrays that report a rule
proc arrays_with {output rule} {
    set names [list]
    foreach {- name} [regexp -all -inline -line "^VIOLATION (\\S+) [string map {. \\.} $rule] " $output] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Rules on the arrays
# ----------------------------------------------------------------------------

test near-lvtn9 {lvtn 0.37 um from the edge fails lvtn.9 beside every kit neighbour} -body {
    lassign [run_check near [file join $cases lvtn_case_near.gds]] code output
    list $code [llength [arrays_with $output lvtn.9]] [llength [arrays_with $output lvtn.2]] \
        [regexp {lvtn\.9 0\.370 um at \([0-9.]+, 1\.265\): lvtn_case_near N base / sky130_fd_sc_hd__nand2_1 N base} $output] \
        [regexp {lvtn\.9 0\.370 um at \([0-9.]+, 1\.265\): lvtn_case_near FN base / sky130_fd_sc_hd__nand2_1 \S+ base} $output]
} -result {1 7 0 1 1}

test far-clean {lvtn 0.39 um from the edge passes every array} -body {
    lassign [run_check far [file join $cases lvtn_case_far.gds]] code output
    list $code [lrange [split [string trim $output] \n] end-1 end]
} -result {0 {{lvtn_hvtp: 8 arrays, 60 side junctions, 64 rail junctions, 0 violations} {lvtn_hvtp: PASS}}}

test low-lvtn2 {NMOS diffusion from 0.235 um fails lvtn.2 across the shared VGND rail} -body {
    lassign [run_check low [file join $cases lvtn_case_low.gds]] code output
    list $code [llength [arrays_with $output lvtn.2]] [llength [arrays_with $output lvtn.9]] \
        [regexp {lvtn\.2 0\.110 um at \([0-9.]+, 0\.000\): lvtn_case_low FS below / lvtn_case_low N base} $output]
} -result {1 8 0 1}

# ----------------------------------------------------------------------------
# Inputs that must stop the check
# ----------------------------------------------------------------------------

test missing-gds {a GDS file that does not exist fails} -body {
    lassign [run_check missing [file join $cases lvtn_case_none.gds]] code output
    list $code [string match "lvtn_hvtp: error: missing GDS file: *lvtn_case_none.gds" $output]
} -result {2 1}

test garbled-gds {a file that is not a GDS stream fails} -body {
    write_text [file join $work lvtn_case_text.gds] "HEADER lvtn_case_text\n"
    lassign [run_check garbled [file join $work lvtn_case_text.gds]] code output
    list $code [string match "*lvtn_case_text.gds is not a GDS stream*" $output]
} -result {2 1}

test truncated-gds {a GDS stream cut short fails} -body {
    set handle [open [file join $cases lvtn_case_far.gds] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $work lvtn_case_far.gds] wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    close $handle
    lassign [run_check truncated [file join $work lvtn_case_far.gds]] code output
    list $code [string match "*lvtn_case_far.gds is truncated at byte *" $output]
} -result {2 1}

test deck-without-rule {a deck without lvtn.9 fails} -body {
    set handle [open [dict get [lvtn_hvtp::kit] deck]]
    set text [read $handle]
    close $handle
    set kept [list]
    foreach line [split $text \n] {
        if {![string match {*output("lvtn.9"*} $line]} {
            lappend kept $line
        }
    }
    write_text [file join $work no_lvtn9.lydrc] [join $kept \n]
    lassign [run_check deck -deck [file join $work no_lvtn9.lydrc] \
        [file join $cases lvtn_case_far.gds]] code output
    list $code [string match "*lvtn.9 not found in *no_lvtn9.lydrc" $output]
} -result {2 1}

test missing-tool {magic not on the path fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file dirname [auto_execok tclsh]]
    set result [run_check tool [file join $cases lvtn_case_far.gds]]
    set ::env(PATH) $saved
    lassign $result code output
    list $code $output
} -result {2 {lvtn_hvtp: error: tool not found: magic}}

test no-input {no GDS file given fails} -body {
    lindex [run_check none] 0
} -result 2

# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

test report-garbled {a report that is not a report database fails} -body {
    write_text [file join $work garbled.lyrdb] "<html>no report</html>\n"
    lvtn_hvtp::read_report [file join $work garbled.lyrdb] some_array
} -returnCodes error -match glob -result {unparsed report *garbled.lyrdb (no report-database)}

test report-rule-absent {a report without the lvtn.9 category fails} -body {
    write_text [file join $work partial.lyrdb] [join {
        <report-database>
        <top-cell>some_array</top-cell>
        <categories><category><name>lvtn.2</name></category></categories>
        <cells></cells>
        <items></items>
        </report-database>
    } \n]
    lvtn_hvtp::read_report [file join $work partial.lyrdb] some_array
} -returnCodes error -match glob -result {report *partial.lyrdb has no category lvtn.9, so the rule did not run}

test report-item-unread {an item tag the reader cannot take fails} -body {
    write_text [file join $work unread.lyrdb] [join {
        <report-database>
        <top-cell>some_array</top-cell>
        <categories><category><name>lvtn.2</name></category><category><name>lvtn.9</name></category></categories>
        <cells></cells>
        <items><item visited="true"><category>lvtn.9</category></item></items>
        </report-database>
    } \n]
    lvtn_hvtp::read_report [file join $work unread.lyrdb] some_array
} -returnCodes error -match glob -result {unparsed report *unread.lyrdb (read 0 of 1 items)}

test spacing-orders {marker spacing is the same with the edges in either order} -body {
    set pair [lvtn_hvtp::edge_pair "(1.47,1.28;1.47,0.5)/(1.84,1.25;1.84,2.72)"]
    list [format %.3f [lvtn_hvtp::spacing $pair]] \
        [format %.3f [lvtn_hvtp::spacing [lreverse $pair]]]
} -result {0.370 0.370}

test edge-pair-garbled {a marker value that is not an edge pair fails} -body {
    lvtn_hvtp::edge_pair "polygon: (0,0;1,0;1,1)"
} -returnCodes error -result {unparsed edge pair: polygon: (0,0;1,0;1,1)}

# The run folder stays only when a test failed
if {$tcltest::numTests(Failed) == $failed_before} {
    file delete -force $work
}
cleanupTests
