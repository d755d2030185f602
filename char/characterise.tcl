#!/usr/bin/env tclsh
# ============================================================================
# characterise.tcl     Liberty tables of each cell at each corner
# ============================================================================
# usage: tclsh char/characterise.tcl ?-corners LIST? ?-build DIR? ?-lib DIR?
#            ?-netlist extracted|schematic|PATH? ?-jobs N? CELL ...

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here characterise.tcl]

    # Probe input slew by process, below the fan-out-of-one delay of every
    # cell there. The probe's steps are set from it and its delays are
    # checked against them like any other run.
    variable guesses {
        tt 100e-9
        ff 5e-9
        ss 1.5e-6
        sf 1.5e-6
        fs 1.5e-6
    }
    variable probe_loads {2e-15 32e-15}

    # Probe step and window, both scaled by the root of the load over the
    # first probe load, because delay grows more slowly than load
    variable probe_divisions 300
    variable probe_windows   12

    # A combinational probe waits this many times longer, because a cell of
    # two XOR stages (xor3_1) takes several times the delay of xor2_1 and did
    # not settle at tt and ss within 12 guesses; it takes this many steps a
    # guess, so that each delay it finds still spans 100 steps at ff
    variable gate_windows    4
    variable gate_divisions  150

    # Table step is the least predicted delay over this, and each window
    # lasts this many times the greatest predicted delay plus slew.
    variable divisions 150
    variable windows   4
}

source [file join $char::here cells.tcl]
source [file join $char::here decks.tcl]
source [file join $char::here tables.tcl]
source [file join $char::here sequential.tcl]
source [file join $char::here constraints.tcl]
source [file join $char::root tcl jobs.tcl]

proc char::folder {build cell corner} {
    return [file join $build $cell $corner]
}

proc char::guess {corner_name} {
    variable guesses
    set process [dict get [ngspice::corner $corner_name] process]
    return [ngspice::per_process $guesses $process "probe slew"]
}

proc char::levels {description} {
    set levels [dict create]
    foreach pin [dict get $description inputs] {
        dict set levels $pin 0
    }
    return $levels
}

# Writes and runs one deck, returns its log and the seconds it took. ngspice
# reads .spiceinit from the run folder before the models, which holds it to
# one thread from the start.
proc char::run_deck {path text} {
    ngspice::write_file $path $text
    ngspice::write_file [file join [file dirname $path] .spiceinit] "set num_threads=1\n"
    set start [clock milliseconds]
    set log [ngspice::run $path]
    return [list $log [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc char::sequential {description} {
    return [expr {[dict get $description kind] eq "sequential"}]
}

# ----------------------------------------------------------------------------
# Probe: input capacitance and straight-line delay and slew against load
# ----------------------------------------------------------------------------

proc char::probe_runs {description corner_name} {
    variable probe_loads
    variable probe_windows
    variable gate_windows
    variable gate_divisions
    set guess [guess $corner_name]
    set reference [lindex $probe_loads 0]
    set runs [list]
    set count 0
    foreach arc [dict get $description arcs] {
        foreach load $probe_loads {
            set ratio [expr {sqrt(max(1.0, $load / $reference))}]
            set step [expr {$guess * $ratio / $gate_divisions}]
            set wait [expr {$gate_windows * $probe_windows * $guess * $ratio}]
            lappend runs [arc_run [format p%03d [incr count]] $arc [levels $description] \
                $guess $load $step $wait]
        }
    }
    return $runs
}

proc char::probe {description corner_name folder} {
    set vdd [dict get [ngspice::corner $corner_name] vdd]
    set deck [file join $folder probe.sp]
    if {[sequential $description]} {
        set runs [sequential_probe_runs $description $corner_name]
        lassign [run_deck $deck [deck $description $corner_name $runs probe]] log seconds
        return [sequential_probe_result $description $runs $log $deck $vdd $seconds]
    }
    set runs [probe_runs $description $corner_name]
    lassign [run_deck $deck [deck $description $corner_name $runs probe]] log seconds
    return [probe_result $description $runs $log $deck $vdd $seconds]
}

# Capacitance of each input is its greatest over arcs and edges at the first
# probe load. Each arc edge gives one line of delay and one of slew.
proc char::probe_result {description runs log deck vdd seconds} {
    variable probe_loads
    lassign $probe_loads first second
    set capacitances [dict create]
    set delays [list]
    set slews [list]
    set index 0
    foreach arc [dict get $description arcs] {
        set pin [dict get $arc related]
        set results [list]
        foreach load $probe_loads {
            set run [lindex $runs $index]
            incr index
            lappend results [arc_figures $log $run $deck $vdd $load]
        }
        lassign $results light heavy
        foreach edge {rise fall} {
            dict lappend capacitances $pin [dict get $light capacitance_$edge]
            lappend delays [line $first [dict get $light $edge delay] $second [dict get $heavy $edge delay]]
            lappend slews [line $first [dict get $light $edge slew] $second [dict get $heavy $edge slew]]
        }
    }
    set capacitance [dict create]
    dict for {pin values} $capacitances {
        dict set capacitance $pin [greatest $values]
    }
    return [dict create cell [dict get $description cell] drive [dict get $description drive] \
        capacitance $capacitance delays $delays slews $slews deck $deck seconds $seconds \
        runs [llength $runs]]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Step from the least predicted delay, window from the greatest predicted
# delay plus slew, both at the run's load. With ARC (from 0), only that
# arc's two edges count, so a fast arc of a deep cell gets a short window
# and a slow one a coarse step.
proc char::timing {probe load {arc ""}} {
    variable divisions
    variable windows
    set delay_fits [dict get $probe delays]
    set slew_fits [dict get $probe slews]
    if {$arc ne ""} {
        set first [expr {2 * $arc}]
        if {$arc < 0 || $first + 1 >= [llength $delay_fits]} {
            error [format "%s: the probe has no arc %s" [dict get $probe cell] $arc]
        }
        set delay_fits [lrange $delay_fits $first [expr {$first + 1}]]
        set slew_fits [lrange $slew_fits $first [expr {$first + 1}]]
    }
    set delays [lmap fit $delay_fits {on_line $fit $load}]
    set slowest [list]
    foreach delay_fit $delay_fits slew_fit $slew_fits {
        lappend slowest [expr {[on_line $delay_fit $load] + [on_line $slew_fit $load]}]
    }
    set least_delay [least $delays]
    if {$least_delay <= 0} {
        error [format "%s: the probe predicts no positive delay at %.4g F" [dict get $probe cell] $load]
    }
    return [list [expr {$least_delay / $divisions}] [expr {$windows * [greatest $slowest]}]]
}

proc char::table_runs {description index probe} {
    set cell [dict get $description cell]
    set runs [list]
    set points [list]
    set count 0
    set arc_number 0
    foreach arc [dict get $description arcs] {
        set slew_index 0
        foreach slew [dict get $index slew] {
            set load_index 0
            foreach load [dict get $index load $cell] {
                lassign [timing $probe $load $arc_number] step wait
                lappend runs [arc_run [format r%03d [incr count]] $arc [levels $description] \
                    $slew $load $step $wait]
                lappend points [list $arc $slew_index $load_index $load]
                incr load_index
            }
            incr slew_index
        }
        incr arc_number
    }
    set states [dict get $description states]
    set count 0
    foreach state $states {
        lappend runs [state_run [format s%02d [incr count]] $state [dict get $description outputs]]
    }
    return [list $runs $points]
}

# Rows of a table over the slew index, columns over the load index
proc char::empty_table {rows columns} {
    return [lrepeat $rows [lrepeat $columns {}]]
}

proc char::tables {description corner_name folder index probe} {
    set deck [file join $folder tables.sp]
    if {[sequential $description]} {
        lassign [sequential_table_runs $description $index $probe] runs points
        lassign [run_deck $deck [deck $description $corner_name $runs tables]] log seconds
        set result [sequential_collect $description $corner_name $index $runs $points $log $deck]
        dict set result seconds $seconds
        return $result
    }
    lassign [table_runs $description $index $probe] runs points
    lassign [run_deck $deck [deck $description $corner_name $runs tables]] log seconds
    set result [collect $description $corner_name $index $runs $points $log $deck]
    dict set result seconds $seconds
    return $result
}

proc char::table_set {tables name row column value} {
    set table [dict get $tables $name]
    lset table $row $column $value
    dict set tables $name $table
    return $tables
}

# Tables, pin capacitance and leakage from the log of a tables deck. Input
# capacitance comes from the first slew and load of each arc.
proc char::collect {description corner_name index runs points log deck} {
    set cell [dict get $description cell]
    set corner [ngspice::corner $corner_name]
    set vdd [dict get $corner vdd]
    set rows [llength [dict get $index slew]]
    set columns [llength [dict get $index load $cell]]

    # Arc tables
    set arcs [list]
    set power [list]
    set capacitances [dict create]
    set number 0
    foreach arc [dict get $description arcs] {
        set timing [dict create]
        set energy [dict create]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            dict set timing $name [empty_table $rows $columns]
        }
        foreach name {rise_power fall_power} {
            dict set energy $name [empty_table $rows $columns]
        }
        for {set point 0} {$point < $rows * $columns} {incr point} {
            set run [lindex $runs $number]
            lassign [lindex $points $number] - row column load
            incr number
            set figures [arc_figures $log $run $deck $vdd $load]
            foreach edge {rise fall} {
                set timing [table_set $timing cell_$edge $row $column [dict get $figures $edge delay]]
                set timing [table_set $timing ${edge}_transition $row $column [dict get $figures $edge slew]]
                set energy [table_set $energy ${edge}_power $row $column [dict get $figures $edge energy]]
            }
            if {$row == 0 && $column == 0} {
                foreach edge {rise fall} {
                    dict lappend capacitances [list [dict get $arc related] $edge] \
                        [dict get $figures capacitance_$edge]
                }
            }
        }
        set common [dict create pin [dict get $arc pin] related [dict get $arc related] \
            when [dict get $arc when] index [list slew [dict get $index slew] load [dict get $index load $cell]]]
        lappend arcs [dict merge $common [dict create type [dict get $arc type] \
            sense [dict get $arc sense] tables $timing]]
        lappend power [dict merge $common [dict create tables $energy]]
    }

    # Pins
    set pins [dict create]
    foreach pin [dict get $description inputs] {
        set rise [greatest [dict get $capacitances [list $pin rise]]]
        set fall [greatest [dict get $capacitances [list $pin fall]]]
        dict set pins $pin [dict create direction input rise_capacitance $rise \
            fall_capacitance $fall capacitance [greatest [list $rise $fall]]]
    }
    set heaviest [lindex [dict get $index load $cell] end]
    foreach pin [dict get $description outputs] {
        dict set pins $pin [dict create direction output \
            function [dict get $description functions $pin] max_capacitance $heaviest]
    }

    # Leakage states
    set leakage [list]
    foreach state [dict get $description states] {
        set run [lindex $runs $number]
        incr number
        lappend leakage [dict create when [dict get $state when] \
            value [state_figures $log $run $deck $vdd [dict get $state outputs]]]
    }

    return [dict create cell $cell corner $corner_name process [dict get $corner process] \
        vdd $vdd temp [dict get $corner temp] netlist [dict get $description netlist] \
        deck $deck runs [llength $runs] pins $pins arcs $arcs \
        power $power leakage $leakage light [dict get $index light]]
}

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

proc char::probe_job {netlist build cell corner} {
    set description [describe $cell [netlist $cell $netlist]]
    set folder [folder $build $cell $corner]
    file mkdir $folder
    set result [probe $description $corner $folder]
    write_dict [file join $folder probe.tcl] $result
    puts [format "probe %s %s: %d runs in %.1f s" $cell $corner [dict get $result runs] \
        [dict get $result seconds]]
}

proc char::corner_probes {build corner cells} {
    set probes [dict create]
    foreach other $cells {
        dict set probes $other [read_dict [file join [folder $build $other $corner] probe.tcl]]
    }
    return $probes
}

proc char::tables_job {netlist build cell corner cells} {
    set probes [corner_probes $build $corner $cells]
    set index [corner_index $probes]
    set description [describe $cell [netlist $cell $netlist]]
    set folder [folder $build $cell $corner]
    set result [tables $description $corner $folder $index [dict get $probes $cell]]

    # A schematic run ahead of the layout has no area to give, and its
    # Liberty cell is written without one
    set lef [file join $char::root build lef $cell.lef]
    if {$netlist eq "schematic" && ![file exists $lef]} {
        dict set result area ""
        puts "tables $cell $corner: no LEF, so the cell has no area"
    } else {
        dict set result area [area $lef $cell]
    }
    write_dict [file join $folder results.tcl] $result
    puts [format "tables %s %s: %d runs in %.1f s" $cell $corner [dict get $result runs] \
        [dict get $result seconds]]
}

proc char::constraints_job {netlist build cell corner group cells} {
    set probes [corner_probes $build $corner $cells]
    set index [corner_index $probes]
    set description [describe $cell [netlist $cell $netlist]]
    set folder [folder $build $cell $corner]
    set result [constraint_group $description $corner $folder $index [dict get $probes $cell] $group]
    write_dict [file join $folder constraints_$group.tcl] $result
    puts [format "constraints %s %s %s: %d searches in %.1f s" $cell $corner $group \
        [dict size [dict get $result searches]] [dict get $result seconds]]
}

# Adds the constraint arcs of a sequential cell to its stored results
proc char::merge_constraints {build cell corner} {
    variable constraint_groups
    set folder [folder $build $cell $corner]
    set path [file join $folder results.tcl]
    set result [read_dict $path]
    set arcs [list]
    foreach arc [dict get $result arcs] {
        if {[dict get $arc type] ni {setup_rising hold_rising setup_falling hold_falling min_pulse_width}} {
            lappend arcs $arc
        }
    }
    set summary [dict create]
    foreach group $constraint_groups {
        set found [read_dict [file join $folder constraints_$group.tcl]]
        if {[dict get $found corner] ne $corner} {
            error "$cell: constraints_$group.tcl is of corner [dict get $found corner], not $corner"
        }
        lappend arcs [dict get $found arc]
        dict set summary $group [dict create searches [dict get $found searches] \
            load [dict get $found load] step [dict get $found step] settle [dict get $found settle] \
            slew [dict get $found slew] \
            bisections [dict get $found bisections] seconds [dict get $found seconds]]
    }
    dict set result arcs $arcs
    dict set result constraints $summary
    write_dict $path $result
}

# Runs each {name command} in parallel and stops at the first failure
proc char::stage {commands limit} {
    set results [jobs::run $commands $limit]
    set failed 0
    dict for {name outcome} $results {
        lassign $outcome status output
        set output [string trimright $output]
        if {$output ne ""} {
            puts $output
        }
        if {$status} {
            puts stderr "char: $name failed"
            set failed 1
        }
    }
    return $failed
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc char::usage {} {
    puts stderr "usage: tclsh char/characterise.tcl ?-corners LIST? ?-build DIR? ?-lib DIR?\
        ?-netlist extracted|schematic|PATH? ?-jobs N? CELL ..."
    return 2
}

# Constraint jobs ahead of the others, because they run longest, then the
# cells with the most arcs (inputs times side states), so that two cores
# do not end on the longest decks one after the other. lsort keeps the
# order of equal jobs.
proc char::order_jobs {commands} {
    set first [list]
    set rest [list]
    foreach {name words} $commands {
        if {[string match constraints* $name]} {
            lappend first $name $words
        } else {
            set cell [lindex $name 1]
            set arcs 0
            if {![catch {cells::get $cell} info] && [dict exists $info inputs]} {
                set count [llength [dict get $info inputs]]
                set arcs [expr {$count * (1 << ($count - 1))}]
            }
            lappend rest [list $arcs $name $words]
        }
    }
    foreach job [lsort -decreasing -integer -index 0 $rest] {
        lappend first [lindex $job 1] [lindex $job 2]
    }
    return $first
}

proc char::main {arguments} {
    variable root
    variable script
    variable sequential
    variable constraint_groups
    set corners {tt_025C_0v40 ss_000C_0v36 ff_100C_0v44}
    set build   [file join $root build char]
    set library [file join $root build lib]
    set netlist extracted
    set limit   [jobs::processors]
    set worker  ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -corners { set arguments [lassign $arguments corners] }
            -build   { set arguments [lassign $arguments build] }
            -lib     { set arguments [lassign $arguments library] }
            -netlist { set arguments [lassign $arguments netlist] }
            -jobs    { set arguments [lassign $arguments limit] }
            -probe   { set worker probe }
            -tables  { set worker tables }
            -constraints {
                set worker constraints
                set arguments [lassign $arguments group]
            }
            default  { return [usage] }
        }
    }
    set cells $arguments
    if {![llength $cells] || ![llength $corners]
            || ![string is integer -strict $limit] || $limit < 1} {
        return [usage]
    }
    set build [file normalize $build]
    set library [file normalize $library]

    # Workers, one cell at one corner
    if {$worker ne ""} {
        if {[llength $corners] != 1} {
            return [usage]
        }
        switch -- $worker {
            probe {
                probe_job $netlist $build [lindex $cells 0] [lindex $corners 0]
            }
            tables {
                tables_job $netlist $build [lindex $cells 0] [lindex $corners 0] [lrange $cells 1 end]
            }
            constraints {
                constraints_job $netlist $build [lindex $cells 0] [lindex $corners 0] $group \
                    [lrange $cells 1 end]
            }
        }
        return 0
    }

    foreach corner $corners {
        ngspice::corner $corner
    }
    set start [clock milliseconds]

    # Probes, then tables, each cell and corner as its own process. The
    # constraint searches of a flop run beside the tables, one process for
    # each group at each corner, because they take the longest.
    foreach stage {probe tables} {
        set commands [list]
        foreach corner $corners {
            foreach cell $cells {
                set words [list env OMP_NUM_THREADS=1 [info nameofexecutable] $script -$stage -netlist $netlist \
                    -build $build -corners $corner $cell]
                if {$stage eq "tables"} {
                    lappend words {*}$cells
                }
                lappend commands "$stage $cell $corner" $words
                if {$stage eq "tables" && [dict exists $sequential $cell]} {
                    foreach group $constraint_groups {
                        lappend commands "constraints $cell $corner $group" \
                            [list env OMP_NUM_THREADS=1 [info nameofexecutable] $script \
                                -constraints $group -netlist $netlist -build $build \
                                -corners $corner $cell {*}$cells]
                    }
                }
            }
        }
        # Longest jobs first
        set commands [order_jobs $commands]
        if {[stage $commands $limit]} {
            return 1
        }
    }
    foreach corner $corners {
        foreach cell $cells {
            if {[dict exists $sequential $cell]} {
                merge_constraints $build $cell $corner
            }
        }
    }

    # Liberty of each corner
    source [file join $char::here liberty.tcl]
    foreach corner $corners {
        set path [file join $library slidx_ntv__$corner.lib]
        liberty::write $path $corner $build $cells
        puts "liberty $path"
    }
    puts [format "char: %d cells at %d corners in %.1f min" [llength $cells] \
        [llength $corners] [expr {([clock milliseconds] - $start) / 60000.0}]]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} status]} {
        puts stderr "char: $status"
        exit 1
    }
    exit $status
}
