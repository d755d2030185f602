# ============================================================================
# jobs.test            worker result lines
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl jobs.tcl]

# Runs body with puts collected into a string, as {code value text}
proc captured {body} {
    set ::captured_text ""
    rename ::puts ::jobs_test_puts
    proc ::puts {args} {append ::captured_text [lindex $args end] \n}
    set code [catch {uplevel 1 $body} value]
    rename ::puts {}
    rename ::jobs_test_puts ::puts
    return [list $code $value $::captured_text]
}

test result-last {the last result line of a worker counts} -body {
    jobs::result "probe\nresult {a 1}\nmore\nresult {a 2 b 3}\n"
} -result {a 2 b 3}

test result-none {output with no result line gives nothing} -body {
    jobs::result "error: no capture\n"
} -result {}

test result-garbled {a garbled result line fails} -body {
    jobs::result "result \{a 1\n"
} -returnCodes error -match glob -result {unmatched open brace*}

test reply-round-trip {a worker's reply reads back as its value} -body {
    lassign [captured {jobs::reply {dict create works 1 upsets 0}}] code status text
    list $code $status [jobs::result $text]
} -result {0 0 {works 1 upsets 0}}

test reply-error {a worker whose body fails prints the error and exits 1} -body {
    lassign [captured {jobs::reply {error "nokit models not found"}}] code status text
    list $code $status [string trim $text] [jobs::result $text]
} -result {0 1 {error: nokit models not found} {}}

cleanupTests
