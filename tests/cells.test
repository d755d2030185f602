# ============================================================================
# cells.test           cell folders and corner list
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root tcl corners.tcl]

# A scratch tree with one cell folder, so the readers see only these files
set scratch [file join [tcltest::configure -tmpdir] cells_[pid]]

proc scratch_cell {name text {layout 0}} {
    global scratch
    set folder [file join $scratch cells $name]
    file mkdir $folder
    set handle [open [file join $folder cell.tcl] w]
    puts -nonewline $handle $text
    close $handle
    if {$layout} {
        close [open [file join $folder $name.tcl] w]
    }
}

proc with_scratch {body} {
    global scratch
    set saved $cells::root
    set cells::root $scratch
    array unset cells::cache
    set code [catch {uplevel 1 $body} result]
    set cells::root $saved
    array unset cells::cache
    return -code $code $result
}

set good "# comment\ndescription \"Two-input exclusive OR\"\npins {A B VGND VNB VPB VPWR X}\ninputs {A B}\noutputs {X {\$A ^ \$B}}\n"

# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

test names-project {the project's folders give every cell and the drawn ones} -body {
    list [cells::names] [cells::names drawn]
} -result {{slidx_ntv__dfxbp_1 slidx_ntv__xnor2_1 slidx_ntv__xor2_1 slidx_ntv__xor3_1} {slidx_ntv__xnor2_1 slidx_ntv__xor2_1 slidx_ntv__xor3_1}}

test names-unknown {an unknown set fails} -body {
    cells::names nokit
} -returnCodes error -result {unknown cell set nokit}

test get-xor3 {a folder gives inputs and the output expression} -body {
    set info [cells::get slidx_ntv__xor3_1]
    list [dict get $info inputs] [dict get $info outputs]
} -result {{A B C} {X {$A ^ $B ^ $C}}}

test get-flop {the flop is sequential and the XOR is not} -body {
    list [cells::sequential slidx_ntv__dfxbp_1] [cells::sequential slidx_ntv__xor2_1]
} -result {1 0}

test get-scratch {a written folder reads back, comments aside} -body {
    scratch_cell scratch_xor2 $good 1
    with_scratch {
        list [cells::names drawn] [dict get [cells::get scratch_xor2] description]
    }
} -result {scratch_xor2 {Two-input exclusive OR}}

test get-missing-key {a folder without outputs fails} -body {
    scratch_cell scratch_nooutputs [string map {outputs nothing} $good]
    with_scratch {cells::get scratch_nooutputs}
} -returnCodes error -match glob -result {*cell.tcl: no outputs}

test get-garbled {an odd list of keys and values fails} -body {
    scratch_cell scratch_garbled "description\n"
    with_scratch {cells::get scratch_garbled}
} -returnCodes error -match glob -result {*cell.tcl: not a list of keys and values}

test get-foreign-pin {an output that is not among the pins fails} -body {
    scratch_cell scratch_foreign [string map [list "outputs \{X" "outputs \{Z"] $good]
    with_scratch {cells::get scratch_foreign}
} -returnCodes error -match glob -result {*cell.tcl: Z is not among the pins}

test get-no-folder {a cell without a folder fails} -body {
    cells::get slidx_ntv__nand9_1
} -returnCodes error -result {no cell.tcl for slidx_ntv__nand9_1}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

test corners-sets {three corners get Liberty and two are skewed} -body {
    list [corners::names liberty] [corners::names skewed] [llength [corners::names]]
} -result {{tt_025C_0v40 ss_000C_0v36 ff_100C_0v44} {sf_000C_0v36 fs_000C_0v36} 5}

test corners-unknown {an unknown corner set fails} -body {
    corners::names nokit
} -returnCodes error -result {unknown corner set nokit}

file delete -force $scratch
cleanupTests
