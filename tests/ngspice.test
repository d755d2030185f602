# ============================================================================
# ngspice.test         figure reader and log checks of tcl/ngspice.tcl
# ============================================================================

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl ngspice.tcl]

test per-process-value {a process's value is read from its table} -body {
    ngspice::per_process {tt 1e-7 ss 2e-6} ss "probe slew"
} -result 2e-6

test per-process-missing {a process that the table lacks fails with what was sought} -body {
    ngspice::per_process {tt 1e-7 ss 2e-6} nokit "probe slew"
} -returnCodes error -result {no probe slew for process nokit}

test figures-read {name = value lines become a dict} -body {
    ngspice::figures "tphl                =  6.724330e-07 targ=  1.6e-06\nidc = 1.5\n" {tphl idc}
} -result {tphl 6.72433e-7 idc 1.5}

test figures-missing {a wanted figure that was not printed fails} -body {
    ngspice::figures "idc = 1.5\n" {idc ioff}
} -returnCodes error -match glob -result {*no value for ioff}

test figures-garbled {a wanted figure that is not a number fails} -body {
    ngspice::figures "ioff = 1.2.3e\n" {ioff}
} -returnCodes error -match glob -result {*ioff is not a number*}

test figures-nan {a wanted figure printed as nan fails} -body {
    ngspice::figures "tphl = nan\n" {tphl}
} -returnCodes error -match glob -result {*tphl is not a number: nan}

test figures-infinite {a wanted figure past the double range fails} -body {
    ngspice::figures "tphl = 1e999\n" {tphl}
} -returnCodes error -match glob -result {*tphl is not a number: 1e999}

test log-error {an error line in the log fails} -body {
    ngspice::check_log "Error: unknown subckt: x1 a b foo\n" deck.sp
} -returnCodes error -match glob -result {ngspice error in deck.sp*}

test log-model {a size with no model fails} -body {
    ngspice::check_log "could not find a valid modelname\n" deck.sp
} -returnCodes error -match glob -result {*modelname*}

test corner-unknown {an unknown corner fails} -body {
    ngspice::corner nokit_tt
} -returnCodes error -result {unknown corner nokit_tt}

test run-missing {a deck that does not exist fails and leaves no log} -body {
    set deck [file join [tcltest::configure -tmpdir] no_such_deck.sp]
    set code [catch {ngspice::run $deck} message]
    list $code [string match "ngspice deck not found: *no_such_deck.sp" $message] \
        [file exists [file rootname $deck].out]
} -result {1 1 0}

test section-ss {the ss header loads the ss parameters and corner as whole paths} -body {
    set header [ngspice::header ss_000C_0v36]
    list [regexp -line {^\.include "/\S+/continuous/parameters_fet_ss\.spice"$} $header] \
        [regexp -line {^\.include "/\S+/corners/ss\.spice"$} $header] \
        [regexp -line {^\.lib } $header]
} -result {1 1 0}

test section-missing {a section that the library lacks fails} -body {
    ngspice::section [ngspice::models] nokit
} -returnCodes error -match glob -result {no section nokit in *sky130.lib.spice}

test section-no-library {a model library that does not exist fails} -body {
    ngspice::section [file join [tcltest::configure -tmpdir] none.lib.spice] tt
} -returnCodes error -match glob -result {model library not found: *none.lib.spice}

test run-one-thread {every run folder gets a start-up file for one thread} -body {
    set folder [file join [tcltest::configure -tmpdir] ngspice_thread_[pid]]
    set deck [file join $folder divider.sp]
    ngspice::write_file $deck "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    ngspice::run $deck
    set handle [open [file join $folder .spiceinit]]
    set text [read $handle]
    close $handle
    file delete -force $folder
    set text
} -result "set num_threads=1\n"

cleanupTests
