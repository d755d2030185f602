# ============================================================================
# ngspice.tcl          batched ngspice runs and their printed figures
# ============================================================================

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval ngspice {
    variable corners [apply {{table} {
        dict map {name corner} $table {dict remove $corner liberty}
    }} $corners::table]

    # Default gmin passes 0.4 pA per junction at 0.40 V, more than a cell leaks at
    # ss, and the default chgtol exceeds the whole charge of a 4 fF node
    variable options "gmin=1e-15 abstol=1e-15 chgtol=1e-18"
}

# ----------------------------------------------------------------------------
# Corners and deck header
# ----------------------------------------------------------------------------

proc ngspice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict get $corners $name]
}

# The value of TABLE for a process; WHAT names it in the error of a process
# that the table lacks
proc ngspice::per_process {table process what} {
    if {![dict exists $table $process]} {
        error "no $what for process $process"
    }
    return [dict get $table $process]
}

proc ngspice::models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set path [file join $::env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "device models not found: $path"
    }
    return $path
}

# The lines of one section of a model library, with the sections it calls
# written out and every path made whole. ngspice reads a .lib section by
# parsing the whole combined library, about 8 s a deck, while the same
# section given as .include lines loads in under a second.
proc ngspice::section {path name} {
    variable sections
    if {[info exists sections($path,$name)]} {
        return $sections($path,$name)
    }
    if {![file readable $path]} {
        error "model library not found: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set body ""
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
            set inside 1
            set body [list]
        } elseif {$inside && $keyword eq ".endl"} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "no section $name in $path"
    }

    set folder [file dirname $path]
    set lines [list]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        set file [string trim [lindex $words 1] {"'}]
        if {$keyword eq ".lib"} {
            lappend lines {*}[section [file join $folder $file] [lindex $words 2]]
        } elseif {$keyword eq ".include"} {
            lappend lines ".include \"[file join $folder $file]\""
        } else {
            lappend lines $line
        }
    }
    set sections($path,$name) $lines
    return $lines
}

proc ngspice::header {corner_name} {
    variable options
    set corner [corner $corner_name]
    set lines [list]
    lappend lines {*}[section [models] [dict get $corner process]]
    lappend lines ".option $options"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Run one deck and read its figures
# ----------------------------------------------------------------------------

# Runs deck_path in its own folder with one thread, returns the log text.
# A non-zero exit, a missing log or an ngspice error line stops with the deck's name.
proc ngspice::run {deck_path {limit_seconds 1800}} {
    set folder [file dirname [file normalize $deck_path]]
    set deck [file tail $deck_path]
    set log [file join $folder [file rootname $deck].out]
    if {![file isdirectory $folder]} {
        error "ngspice run folder not found: $folder"
    }
    if {![file readable $deck_path]} {
        error "ngspice deck not found: $deck_path"
    }
    file delete -force $log

    # ngspice starts two OpenMP threads unless told otherwise, and two runs
    # sharing two cores then spin against each other for minutes, so every
    # run folder gets a start-up file that sets one thread.
    write_file [file join $folder .spiceinit] "set num_threads=1\n"

    # ngspice resolves the deck and writes its side files in the working
    # folder, so the run changes into the deck's folder and back.
    set caller [pwd]
    cd $folder
    set status [catch {
        exec timeout $limit_seconds ngspice -b $deck -o $log </dev/null 2>@1
    } message options]
    cd $caller
    if {![file exists $log]} {
        error "ngspice wrote no log for $deck_path: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            error "ngspice timed out on $deck_path"
        }
        error "ngspice failed on $deck_path: [lindex [split [string trim $message] \n] end]"
    }
    check_log $text $deck_path
    return $text
}

# Rejects the error and failure lines ngspice prints while still exiting 0.
proc ngspice::check_log {text deck_name} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|\yfailed\y|could not find a valid modelname|timestep too small|singular matrix|out of interval} $line]} {
            error "ngspice error in $deck_name: [string trim $line]"
        }
    }
}

# Returns a dict of every "name = number" line; a name given as wanted but
# missing, or a value that is not a number, is an error.
proc ngspice::figures {text {wanted {}} {source "ngspice output"}} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {![finite $value]} {
            if {$name in $wanted} {
                error "$source: $name is not a number: $value"
            }
            continue
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "$source: no value for $name"
        }
    }
    return $result
}

# Tcl takes nan and inf for doubles, and ngspice prints them after a bad run
proc ngspice::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) <= 1.7976931348623157e308}]
}

proc ngspice::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
