#!/usr/bin/env tclsh
# ============================================================================
# summary.tcl          routed block figures and added cells
# ============================================================================
# usage: tclsh block/summary.tcl NETLIST.v DUMP ROUTE.log ?OUTPUT?

namespace eval summary {
    variable library_prefix slidx_ntv__
    variable spacer_types   {CORE_SPACER}
}

proc summary::fail {message} {
    return -code error -errorcode {BLOCK_SUMMARY} $message
}

proc summary::read_text {path what} {
    if {![file readable $path]} {
        fail "missing $what: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Given netlist
# ----------------------------------------------------------------------------

# Instances of a structural netlist as name -> {master M pins {PIN NET ...}}
proc summary::given {text} {
    set instances [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(sky130_\w+|slidx_ntv__\w+)\s+(\w+)\s*\((.*)\);\s*$} $line -> master name body]} {
            continue
        }
        set pins [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\(\s*([^()\s]+)\s*\)} $body] {
            dict set pins $pin $net
        }
        if {![dict size $pins]} {
            fail "instance $name has no pins"
        }
        if {[dict exists $instances $name]} {
            fail "instance $name given twice"
        }
        dict set instances $name [dict create master $master pins $pins]
    }
    if {![dict size $instances]} {
        fail "the netlist holds no instance"
    }
    return $instances
}

# ----------------------------------------------------------------------------
# Routed database dump
# ----------------------------------------------------------------------------

# Lines of block/report.tcl: UNITS, DIE, CORE and one INST an instance
proc summary::dump {text} {
    set result [dict create instances [dict create]]
    set number {^-?\d+$}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            fail "unreadable dump line: $line"
        }
        switch -- [lindex $line 0] {
            UNITS {
                if {[llength $line] != 2 || ![regexp $number [lindex $line 1]]} {
                    fail "unreadable dump line: $line"
                }
                dict set result units [lindex $line 1]
            }
            DIE - CORE {
                if {[llength $line] != 5} {
                    fail "unreadable dump line: $line"
                }
                foreach value [lrange $line 1 end] {
                    if {![regexp $number $value]} {
                        fail "unreadable dump line: $line"
                    }
                }
                dict set result [string tolower [lindex $line 0]] [lrange $line 1 end]
            }
            INST {
                lassign $line - name master width height type
                if {[llength $line] < 6 || ![regexp $number $width] || ![regexp $number $height]} {
                    fail "unreadable dump line: $line"
                }
                set pins [dict create]
                foreach pair [lrange $line 6 end] {
                    if {![regexp {^([^=]+)=(.+)$} $pair -> pin net]} {
                        fail "unreadable pin $pair of $name"
                    }
                    dict set pins $pin $net
                }
                dict set result instances $name \
                    [dict create master $master width $width height $height type $type pins $pins]
            }
            default {
                fail "unreadable dump line: $line"
            }
        }
    }
    foreach key {units die core} {
        if {![dict exists $result $key]} {
            fail "the dump has no [string toupper $key] line"
        }
    }
    if {![dict size [dict get $result instances]]} {
        fail "the dump holds no instance"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Cells the flow added, and the library's nets
# ----------------------------------------------------------------------------

# Nets that touch a library cell in the given netlist
proc summary::library_nets {given} {
    variable library_prefix
    set nets [dict create]
    dict for {name info} $given {
        if {[string match $library_prefix* [dict get $info master]]} {
            foreach net [dict values [dict get $info pins]] {
                dict set nets $net 1
            }
        }
    }
    return $nets
}

# Errors where the flow changed, removed or added a cell on a library net,
# and the count of added cells by master
proc summary::compare {given routed} {
    set errors [list]
    set added [dict create]
    set nets [library_nets $given]
    set instances [dict get $routed instances]

    dict for {name info} $given {
        if {![dict exists $instances $name]} {
            lappend errors "$name of the netlist is not in the routed block"
            continue
        }
        set now [dict get $instances $name]
        if {[dict get $now master] ne [dict get $info master]} {
            lappend errors "$name became [dict get $now master], was [dict get $info master]"
        }
        dict for {pin net} [dict get $info pins] {
            if {![dict exists $nets $net]} {
                continue
            }
            set routed_net [expr {[dict exists $now pins $pin] ? [dict get $now pins $pin] : "no net"}]
            if {$routed_net ne $net} {
                lappend errors "$name/$pin moved from library net $net to $routed_net"
            }
        }
    }

    dict for {name info} $instances {
        if {[dict exists $given $name]} {
            continue
        }
        dict incr added [dict get $info master]
        dict for {pin net} [dict get $info pins] {
            if {[dict exists $nets $net]} {
                lappend errors "added [dict get $info master] $name sits on library net $net"
            }
        }
    }
    return [dict create errors $errors added $added]
}

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

# Violations after each detailed-route iteration, as {ITERATION COUNT ...}.
# The router starts again from iteration 0 after the antenna repair, which
# makes a second pass.
proc summary::route_iterations {text} {
    set iterations [list]
    set current ""
    set pass 0
    foreach line [split $text \n] {
        if {[regexp {DRT-0195\] Start (\d+)(?:st|nd|rd|th) (.+) iteration\.} $line -> number kind]} {
            if {$current ne ""} {
                fail "iteration $current has no violation count"
            }
            if {$number == 0} {
                incr pass
            }
            if {!$pass} {
                fail "iteration $number comes before iteration 0"
            }
            set current "pass $pass, $number ($kind)"
        } elseif {[regexp {DRT-0199\]\s+Number of violations = (\d+)\.} $line -> count]} {
            if {$current eq ""} {
                fail "a violation count with no iteration"
            }
            lappend iterations $current $count
            set current ""
        }
    }
    if {$current ne ""} {
        fail "iteration $current has no violation count"
    }
    if {![llength $iterations]} {
        fail "the route log has no detailed-route iteration"
    }
    return $iterations
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc summary::figures {given routed} {
    variable library_prefix
    variable spacer_types
    set units [dict get $routed units]
    lassign [dict get $routed die] x0 y0 x1 y1
    lassign [dict get $routed core] cx0 cy0 cx1 cy1
    set core_area [expr {double($cx1 - $cx0) * ($cy1 - $cy0)}]
    if {$core_area <= 0} {
        fail "the core has no area"
    }

    set cell_area 0.0
    set library 0
    dict for {name info} [dict get $routed instances] {
        if {[dict get $info type] in $spacer_types} {
            continue
        }
        set cell_area [expr {$cell_area + double([dict get $info width]) * [dict get $info height]}]
        if {[string match $library_prefix* [dict get $info master]]} {
            incr library
        }
    }
    set given_count [dict create]
    dict for {name info} $given {
        dict incr given_count [dict get $info master]
    }
    return [dict create \
        die_um       [list [expr {($x1 - $x0) / double($units)}] [expr {($y1 - $y0) / double($units)}]] \
        core_um2     [expr {$core_area / $units / $units}] \
        utilisation  [expr {$cell_area / $core_area}] \
        given        $given_count \
        library      $library]
}

proc summary::report {netlist_path dump_path route_path} {
    set given  [given [read_text $netlist_path netlist]]
    set routed [dump [read_text $dump_path "routed dump"]]
    set iterations [route_iterations [read_text $route_path "route log"]]
    set figures [figures $given $routed]
    set comparison [compare $given $routed]

    set lines [list]
    lassign [dict get $figures die_um] width height
    lappend lines [format "die              %.2f x %.2f um" $width $height]
    lappend lines [format "core             %.1f um2" [dict get $figures core_um2]]
    lappend lines [format "utilisation      %.1f %% (every cell but fill over the core)" \
        [expr {100.0 * [dict get $figures utilisation]}]]
    lappend lines "" "cells of the netlist"
    dict for {master count} [lsort -stride 2 [dict get $figures given]] {
        lappend lines [format "  %-34s %5d" $master $count]
    }
    lappend lines "" "cells the flow added"
    dict for {master count} [lsort -stride 2 [dict get $comparison added]] {
        lappend lines [format "  %-34s %5d" $master $count]
    }
    lappend lines "" "detailed-route violations by iteration"
    foreach {iteration count} $iterations {
        lappend lines [format "  %-34s %5d" $iteration $count]
    }
    lappend lines ""
    foreach error [dict get $comparison errors] {
        lappend lines "error: $error"
    }
    lappend lines [format "library nets untouched: %s" \
        [expr {[llength [dict get $comparison errors]] ? "no" : "yes"}]]
    return [dict create text [join $lines \n] errors [dict get $comparison errors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh block/summary.tcl NETLIST.v DUMP ROUTE.log ?OUTPUT?"
        exit 2
    }
    if {[catch {summary::report {*}[lrange $argv 0 2]} result]} {
        puts stderr "summary: $result"
        exit 1
    }
    puts [dict get $result text]
    if {[llength $argv] == 4} {
        set handle [open [lindex $argv 3] w]
        puts $handle [dict get $result text]
        close $handle
    }
    exit [expr {[llength [dict get $result errors]] > 0}]
}
