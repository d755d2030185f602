# ============================================================================
# jobs.tcl             worker processes in parallel, one core each
# ============================================================================

namespace eval jobs {
    variable queue   {}
    variable running 0
    variable limit   1
    variable outputs
    variable statuses
    variable finished 0
}

proc jobs::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Runs each {name command} pair as its own process, at most limit at once,
# and returns a dict of name to {status output}. A command is a list of words.
proc jobs::run {commands {limit ""}} {
    variable queue
    variable running
    variable outputs
    variable statuses
    variable finished
    if {$limit eq ""} {
        set limit [processors]
    }
    set jobs::limit $limit
    set queue $commands
    set running 0
    set finished 0
    array unset outputs
    array unset statuses
    if {![llength $queue]} {
        return [dict create]
    }
    launch
    vwait jobs::finished

    set result [dict create]
    foreach {name command} $commands {
        dict set result $name [list $statuses($name) $outputs($name)]
    }
    return $result
}

proc jobs::launch {} {
    variable queue
    variable running
    variable limit
    variable outputs
    while {$running < $limit && [llength $queue]} {
        set queue [lassign $queue name command]
        set outputs($name) ""
        set pipe [open |[concat $command [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list jobs::collect $pipe $name]
        incr running
    }
    if {!$running} {
        set jobs::finished 1
    }
}

proc jobs::collect {pipe name} {
    variable running
    variable outputs
    variable statuses
    append outputs($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set statuses($name) [catch {close $pipe}]
    incr running -1
    launch
}

# ----------------------------------------------------------------------------
# Worker results
# ----------------------------------------------------------------------------

# Worker side: runs body in the caller and prints its value as the result
# line, or the error; returns the worker's exit status
proc jobs::reply {body} {
    if {[catch {uplevel 1 $body} result]} {
        puts "error: $result"
        return 1
    }
    puts [list result $result]
    return 0
}

# Parent side: the value of the last result line of a worker's output, or ""
proc jobs::result {output} {
    set result ""
    foreach line [split $output \n] {
        if {[string match "result *" $line]} {
            set result [lindex $line 1]
        }
    }
    return $result
}

