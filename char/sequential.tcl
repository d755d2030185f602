# ============================================================================
# sequential.tcl       clock-to-output runs and leakage of flip-flops
# ============================================================================

namespace eval char {
    # Probe slew of a flop against that of a gate, because CLK to Q is about
    # eight gate delays at every corner
    variable sequential_scale 8
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Three rising clock edges, phase apart from a low phase of phase: the first
# stores 1 from whatever state the operating point gave, the second stores 0
# and the third 1, so windows 0 and 1 give both edges of every output. Data
# moves in the middle of each low phase.
proc char::capture_run {name spec levels slew load step phase} {
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set ramp [ramp $slew]
    if {$ramp >= 0.5 * $phase} {
        error [format "run %s: a ramp of %.4g s does not fit half a phase of %.4g s" $name $ramp $phase]
    }
    set events [list]
    foreach {edge bit} {1 1 3 0 5 1} {
        set rise [expr {$edge * $phase}]
        lappend events [list $clock 1 $rise $ramp]
        lappend events [list $clock 0 [expr {$rise + $phase}] $ramp]
        if {$edge > 1} {
            lappend events [list $data $bit [expr {$rise - 0.5 * $phase}] $ramp]
        }
    }
    set stop [expr {6.5 * $phase + $step * 10}]
    set loads [dict create]
    foreach output [dict keys [dict get $spec outputs]] {
        dict set loads $output $load
    }
    set run [dict create name $name kind tran step $step stop $stop \
        start [dict merge $levels [dict create $clock 0 $data 1]] \
        events $events loads $loads measures {}]

    set measures [list]
    set windows [list]
    foreach {edge bit} {3 0 5 1} {
        set from [expr {$edge * $phase}]
        set to [expr {$from + $phase}]
        set end [expr {$to - $char::tail * $phase}]
        set low_end [expr {$to + 0.5 * $phase}]
        set data_from [expr {$from - 0.5 * $phase}]
        set guard [expr {$char::guard * $step}]
        set settled [expr {$to - $guard}]
        lappend windows [list $bit $from $to]
        dict for {output state} [dict get $spec outputs] {
            set shown [expr {[string match *_N $state] ? !$bit : $bit}]
            set edge_name [expr {$shown ? "rise" : "fall"}]
            set node [node $output]
            lappend measures \
                [dict create name delay_${node}_$bit kind delay input $clock input_edge rise \
                    output $output output_edge $edge_name after $from] \
                [dict create name slew_${node}_$bit kind slew output $output edge $edge_name after $from] \
                [dict create name level_${node}_$bit kind level node $output at $settled]
        }
        set clock_source v[node $clock]
        set data_source v[node $data]
        lappend measures \
            [dict create name supply_$bit kind charge source vpwr from $from to $to] \
            [dict create name leak_$bit kind current source vpwr from $end to $settled] \
            [dict create name clock_rise_$bit kind charge source $clock_source from $from to $to] \
            [dict create name clock_rise_leak_$bit kind current source $clock_source from $end to $settled] \
            [dict create name clock_fall_$bit kind charge source $clock_source from $to to $low_end] \
            [dict create name clock_fall_leak_$bit kind current source $clock_source \
                from [expr {$low_end - $char::tail * $phase}] to [expr {$low_end - $guard}]] \
            [dict create name data_$bit kind charge source $data_source from $data_from to $from] \
            [dict create name data_leak_$bit kind current source $data_source \
                from [expr {$from - $char::tail * $phase}] to [expr {$from - $guard}]]
    }
    dict set run measures $measures
    dict set run windows $windows
    return $run
}

# Leakage of one state: the flop stores the state's value on a clock edge,
# then clock and data settle at the state's levels, and the supply current
# is read over the last tenth of a long hold. An operating point cannot be
# used because the stored value is not an input.
proc char::retain_run {name spec state step phase} {
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set stored [dict get $state stored]
    set ramp [expr {$phase / 100.0}]
    set events [list [list $clock 1 $phase $ramp]]
    set clock_level [dict get $state inputs $clock]
    set data_level [dict get $state inputs $data]
    if {!$clock_level} {
        lappend events [list $clock 0 [expr {2 * $phase}] $ramp]
    }
    if {$data_level != $stored} {
        lappend events [list $data $data_level [expr {2.5 * $phase}] $ramp]
    }
    set stop [expr {5 * $phase}]
    set measures [list [dict create name leak kind current source vpwr \
        from [expr {$stop - $char::tail * $phase}] to $stop]]
    foreach output [dict keys [dict get $spec outputs]] {
        lappend measures [dict create name level_[node $output] kind level node $output \
            at [expr {$stop - $step * 10}]]
    }
    return [dict create name $name kind tran step $step stop $stop \
        start [dict create $clock 0 $data $stored] events $events loads {} measures $measures]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Per window (the stored bit): each output's delay and slew, the energy
# with half C V^2 taken off for every output that switched, and the charge
# over swing of the clock's two edges and the data edge before it.
proc char::capture_figures {text run deck vdd load spec} {
    set figures [run_figures $text $run $deck]
    set where "$deck run [dict get $run name]"
    set step [dict get $run step]
    set result [dict create]
    foreach window [dict get $run windows] {
        lassign $window bit from to
        set span [expr {$to - $from}]
        set switched 0
        dict for {output state} [dict get $spec outputs] {
            set shown [expr {[string match *_N $state] ? !$bit : $bit}]
            set node [node $output]
            set delay [dict get $figures delay_${node}_$bit]
            set slew [dict get $figures slew_${node}_$bit]
            check_interval $delay $step "$output delay after storing $bit" $where
            if {$slew <= 0} {
                error [format "%s: %s slew after storing %d is not positive (%.4g s)" $where $output $bit $slew]
            }
            check_level [dict get $figures level_${node}_$bit] $shown $vdd \
                "$output at the end of the window that stores $bit" $where
            dict set result $output [expr {$shown ? "rise" : "fall"}] [dict create delay $delay slew $slew]
            incr switched
        }
        set given [expr {-[dict get $figures supply_$bit] + [dict get $figures leak_$bit] * $span}]
        dict set result energy_$bit [expr {$vdd * $given - 0.5 * $switched * $load * $vdd * $vdd}]

        foreach {name sign} [list clock_rise -1 clock_fall 1 data [expr {$bit ? -1 : 1}]] {
            set charge [expr {$sign * ([dict get $figures ${name}_$bit] \
                - [dict get $figures ${name}_leak_$bit] * $span)}]
            if {$charge <= 0} {
                error [format "%s: charge over swing of %s before storing %d is not positive (%.4g C)" \
                    $where $name $bit $charge]
            }
            dict set result ${name}_$bit [expr {$charge / $vdd}]
        }
    }
    return $result
}

proc char::retain_figures {text run deck vdd expected} {
    set figures [run_figures $text $run $deck]
    set where "$deck run [dict get $run name]"
    dict for {output bit} $expected {
        check_level [dict get $figures level_[node $output]] $bit $vdd "output $output" $where
    }
    set power [expr {-$vdd * [dict get $figures leak]}]
    if {$power <= 0} {
        error [format "%s: leakage power is not positive (%.4g W)" $where $power]
    }
    return $power
}

# ----------------------------------------------------------------------------
# Probe and tables
# ----------------------------------------------------------------------------

proc char::sequential_probe_runs {description corner_name} {
    variable probe_loads
    variable probe_divisions
    variable probe_windows
    variable sequential_scale
    set spec [dict get $description sequential]
    set guess [expr {$sequential_scale * [guess $corner_name]}]
    set reference [lindex $probe_loads 0]
    set runs [list]
    set count 0
    foreach load $probe_loads {
        set ratio [expr {sqrt(max(1.0, $load / $reference))}]
        lappend runs [capture_run [format p%03d [incr count]] $spec [levels $description] \
            [expr {$guess / 10.0}] $load [expr {$guess * $ratio / $probe_divisions}] \
            [expr {$probe_windows * $guess * $ratio}]]
    }
    return $runs
}

proc char::sequential_probe_result {description runs log deck vdd seconds} {
    variable probe_loads
    lassign $probe_loads first second
    set spec [dict get $description sequential]
    lassign [lmap run $runs load $probe_loads {capture_figures $log $run $deck $vdd $load $spec}] light heavy
    set delays [list]
    set slews [list]
    foreach output [dict keys [dict get $spec outputs]] {
        foreach edge {rise fall} {
            lappend delays [line $first [dict get $light $output $edge delay] $second [dict get $heavy $output $edge delay]]
            lappend slews [line $first [dict get $light $output $edge slew] $second [dict get $heavy $output $edge slew]]
        }
    }
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set capacitance [dict create \
        $clock [greatest [lmap name {clock_rise_0 clock_rise_1 clock_fall_0 clock_fall_1} {dict get $light $name}]] \
        $data [greatest [lmap name {data_0 data_1} {dict get $light $name}]]]
    return [dict create cell [dict get $description cell] drive [dict get $description drive] \
        capacitance $capacitance delays $delays slews $slews deck $deck seconds $seconds \
        runs [llength $runs]]
}

# One capture run per slew and load gives both clock arcs; the phase is the
# window of a gate run plus the clock ramp, because each low phase must let
# the precharge finish before data moves.
proc char::sequential_table_runs {description index probe} {
    set cell [dict get $description cell]
    set spec [dict get $description sequential]
    set runs [list]
    set points [list]
    set count 0
    set slew_index 0
    foreach slew [dict get $index slew] {
        set load_index 0
        foreach load [dict get $index load $cell] {
            lassign [timing $probe $load] step wait
            set phase [expr {2.0 * ([ramp $slew] + $wait)}]
            lappend runs [capture_run [format r%03d [incr count]] $spec [levels $description] \
                $slew $load $step $phase]
            lappend points [list {} $slew_index $load_index $load]
            incr load_index
        }
        incr slew_index
    }
    lassign [timing $probe [dict get $index light]] step wait
    set count 0
    foreach state [dict get $description states] {
        lappend runs [retain_run [format s%02d [incr count]] $spec $state $step [expr {4.0 * $wait}]]
    }
    return [list $runs $points]
}

proc char::sequential_collect {description corner_name index runs points log deck} {
    set cell [dict get $description cell]
    set spec [dict get $description sequential]
    set corner [ngspice::corner $corner_name]
    set vdd [dict get $corner vdd]
    set loads [dict get $index load $cell]
    set rows [llength [dict get $index slew]]
    set columns [llength $loads]
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set outputs [dict keys [dict get $spec outputs]]

    set timing [dict create]
    foreach output $outputs {
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            dict set timing $output $name [empty_table $rows $columns]
        }
    }
    set energy [dict create]
    foreach name {rise_power fall_power} {
        dict set energy $name [empty_table $rows $columns]
    }
    set capacitances [dict create]
    set number 0
    foreach point $points {
        lassign $point - row column load
        set run [lindex $runs $number]
        incr number
        set figures [capture_figures $log $run $deck $vdd $load $spec]
        foreach output $outputs {
            set tables [dict get $timing $output]
            foreach edge {rise fall} {
                set tables [table_set $tables cell_$edge $row $column [dict get $figures $output $edge delay]]
                set tables [table_set $tables ${edge}_transition $row $column [dict get $figures $output $edge slew]]
            }
            dict set timing $output $tables
        }
        set energy [table_set $energy rise_power $row $column [dict get $figures energy_1]]
        set energy [table_set $energy fall_power $row $column [dict get $figures energy_0]]
        if {$row == 0 && $column == 0} {
            set capacitances [dict create \
                $clock [dict create rise [greatest [list [dict get $figures clock_rise_0] [dict get $figures clock_rise_1]]] \
                    fall [greatest [list [dict get $figures clock_fall_0] [dict get $figures clock_fall_1]]]] \
                $data [dict create rise [dict get $figures data_1] fall [dict get $figures data_0]]]
        }
    }

    set index_pairs [list slew [dict get $index slew] load $loads]
    set arcs [list]
    foreach output $outputs {
        lappend arcs [dict create type [dict get $spec edge]_edge pin $output related $clock \
            when "" sense non_unate index $index_pairs tables [dict get $timing $output]]
    }
    set power [list [dict create pin [lindex $outputs 0] related $clock when "" \
        index $index_pairs tables $energy]]

    set pins [dict create]
    foreach pin [list $clock $data] {
        set rise [dict get $capacitances $pin rise]
        set fall [dict get $capacitances $pin fall]
        dict set pins $pin [dict create direction input rise_capacitance $rise \
            fall_capacitance $fall capacitance [greatest [list $rise $fall]] \
            clock [expr {$pin eq $clock}]]
    }
    dict for {output state} [dict get $spec outputs] {
        dict set pins $output [dict create direction output function $state \
            max_capacitance [lindex $loads end]]
    }

    set leakage [list]
    foreach state [dict get $description states] {
        set run [lindex $runs $number]
        incr number
        lappend leakage [dict create when [dict get $state when] \
            value [retain_figures $log $run $deck $vdd [dict get $state outputs]]]
    }

    return [dict create cell $cell corner $corner_name process [dict get $corner process] \
        vdd $vdd temp [dict get $corner temp] netlist [dict get $description netlist] \
        deck $deck runs [llength $runs] pins $pins arcs $arcs power $power \
        leakage $leakage light [dict get $index light] \
        ff [dict create state [dict get $spec state] clocked_on $clock next_state $data]]
}
