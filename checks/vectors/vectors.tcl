#!/usr/bin/env tclsh
# ============================================================================
# vectors.tcl          logic vectors of each cell at each corner
# ============================================================================
# usage: tclsh checks/vectors/vectors.tcl ?-netlist schematic|extracted|PATH?
#            ?-corners LIST? ?-build DIR? ?-jobs N? CELL ...
# A PATH may hold {cell}, which stands for each cell's name.

namespace eval vectors {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $here]]
    variable script [file join $here vectors.tcl]

    # Seconds each vector is held, by process. The slow corners hold 50 us
    # because xor2_1 already takes 9 us to cross half VDD at sf with 2 fF.
    variable steps {
        tt 5e-6
        ff 2e-6
        ss 50e-6
        sf 50e-6
        fs 50e-6
    }

    # Time points per step at the maximum time step
    variable points   100
    variable load     2e-15
    variable supplies {VPWR vpwr VPB vpwr VGND 0 VNB 0}

    # Clock phase of a flop, by process. Each is at least 15 CLK-to-Q delays
    # of the dfxbp_1 schematic at its corner (about 1.1 us tt, 59 ns ff,
    # 21 us ss, 17 us sf and 31 us fs).
    variable phases {
        tt 20e-6
        ff 1e-6
        ss 500e-6
        sf 500e-6
        fs 500e-6
    }

    # Values a flop captures on its rising edges, in order
    variable captures {1 0 1}

    # Time points per clock phase at the maximum step. The step stays under
    # 1/100 of CLK to Q while a phase is under 50 delays, and the judge fails
    # a run where the measured delays show otherwise.
    variable phase_points 5000
}

source [file join $vectors::root tcl ngspice.tcl]
source [file join $vectors::root tcl jobs.tcl]
source [file join $vectors::root tcl cells.tcl]

# ----------------------------------------------------------------------------
# Cell function and ports
# ----------------------------------------------------------------------------

# Inputs and output expressions of a combinational cell's folder
proc vectors::function {cell} {
    if {[catch {cells::get $cell} info]} {
        error "no function for $cell: $info"
    }
    if {[dict exists $info sequential]} {
        error "no function for $cell: it is sequential"
    }
    return [dict create inputs [dict get $info inputs] outputs [dict get $info outputs]]
}

# Clock, data and output polarity of a flop's folder. Each output shows the
# stored state (0) or its inverse (1).
proc vectors::flop {cell} {
    if {[catch {cells::get $cell} info]} {
        error "no flop for $cell: $info"
    }
    if {![dict exists $info sequential]} {
        error "no flop for $cell: it is combinational"
    }
    set spec [dict get $info sequential]
    foreach key {clock edge data state} {
        if {![dict exists $spec $key]} {
            error "no flop for $cell: no $key in its sequential entry"
        }
    }
    if {[dict get $spec edge] ne "rising"} {
        error "no flop for $cell: only rising-edge flops are checked"
    }
    lassign [dict get $spec state] stored inverse
    set outputs [dict create]
    dict for {output shown} [dict get $info outputs] {
        if {$shown eq $stored} {
            dict set outputs $output 0
        } elseif {$inverse ne "" && $shown eq $inverse} {
            dict set outputs $output 1
        } else {
            error "no flop for $cell: output $output shows $shown, not its state"
        }
    }
    return [dict create clock [dict get $spec clock] data [dict get $spec data] \
        outputs $outputs]
}

proc vectors::evaluate {expression values} {
    set bit [apply {{__expression __values} {
        dict with __values {}
        expr $__expression
    }} $expression $values]
    return [expr {$bit ? 1 : 0}]
}

# Input pins in function order, the first one the most significant bit
proc vectors::values {inputs vector} {
    set count [llength $inputs]
    set values [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict set values [lindex $inputs $index] [expr {($vector >> ($count - 1 - $index)) & 1}]
    }
    return $values
}

proc vectors::netlist {kind cell} {
    variable root
    switch -- $kind {
        schematic { set path [file join $root cells $cell $cell.spice] }
        extracted { set path [file join $root build extracted $cell.spice] }
        default   { set path [string map [list "{cell}" $cell] $kind] }
    }
    return [file normalize $path]
}

proc vectors::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "$cell: netlist not found: $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle

    regsub -all {\r?\n\s*\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [list]
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word] || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "$cell: no .subckt $cell in $netlist"
}

# ----------------------------------------------------------------------------
# Vector order
# ----------------------------------------------------------------------------

# Closed walk from vector 0 over every single-input change in both directions,
# so each input toggles both ways from every state of the others.
proc vectors::walk {count} {
    set size [expr {1 << $count}]
    for {set vector 0} {$vector < $size} {incr vector} {
        set unused($vector) [list]
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend unused($vector) $bit
        }
    }

    set stack {0}
    set path [list]
    while {[llength $stack]} {
        set vector [lindex $stack end]
        if {[llength $unused($vector)]} {
            set bit [lindex $unused($vector) 0]
            set unused($vector) [lrange $unused($vector) 1 end]
            lappend stack [expr {$vector ^ (1 << $bit)}]
        } else {
            lappend path $vector
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $path]
}

# ----------------------------------------------------------------------------
# Plan and deck
# ----------------------------------------------------------------------------

proc vectors::measure {index output} {
    return [format v%03d_%s $index [string tolower $output]]
}

# Ports of the netlist, checked against the signal pins and supplies
proc vectors::match {cell netlist signals} {
    variable supplies
    set ports [ports $netlist $cell]
    set pins [concat $signals [dict keys $supplies]]
    foreach port $ports {
        if {$port ni $pins} {
            error "$cell: port $port of $netlist is neither a supply nor in its cell.tcl"
        }
    }
    foreach pin $pins {
        if {$pin ni $ports} {
            error "$cell: pin $pin is missing from the .subckt line of $netlist"
        }
    }
    return $ports
}

proc vectors::plan {cell netlist} {
    if {![catch {cells::sequential $cell} sequential] && $sequential} {
        return [flop_plan $cell $netlist]
    }
    set function [function $cell]
    set inputs [dict get $function inputs]
    set outputs [dict keys [dict get $function outputs]]
    set ports [match $cell $netlist [concat $inputs $outputs]]

    # Expected levels
    set walk [walk [llength $inputs]]
    set checks [list]
    set index 0
    foreach vector $walk {
        set values [values $inputs $vector]
        set label "$index ([join [lmap {pin bit} $values {string cat $pin = $bit}]])"
        dict for {output expression} [dict get $function outputs] {
            lappend checks [list [measure $index $output] $label $output \
                [evaluate $expression $values]]
        }
        incr index
    }

    return [dict create kind combinational cell $cell netlist $netlist ports $ports \
        inputs $inputs outputs $outputs walk $walk checks $checks]
}

# Cell instance on the netlist's port order, and a load on each output
proc vectors::instance {plan} {
    variable load
    variable supplies
    set nodes [list]
    foreach port [dict get $plan ports] {
        lappend nodes [expr {[dict exists $supplies $port] ? [dict get $supplies $port] : $port}]
    }
    set lines [list "xcell [join $nodes] [dict get $plan cell]"]
    foreach output [dict get $plan outputs] {
        lappend lines "cload_$output $output 0 [format %g $load]"
    }
    return $lines
}

# Scale shrinks the maximum step below the input edge, for step tests.
proc vectors::deck {plan corner_name {scale 1.0}} {
    variable steps
    variable points
    if {[dict get $plan kind] eq "flop"} {
        return [flop_deck $plan $corner_name $scale]
    }
    set corner [ngspice::corner $corner_name]
    set vdd    [dict get $corner vdd]
    set step   [dict get $steps [dict get $corner process]]
    set edge   [expr {$step / $points}]
    set cell   [dict get $plan cell]
    set inputs [dict get $plan inputs]
    set walk   [dict get $plan walk]
    set stop   [expr {[llength $walk] * $step}]

    set lines [list "* $cell vectors at $corner_name"]
    lappend lines [ngspice::header $corner_name]
    lappend lines ".include [dict get $plan netlist]" ""

    # Supply and inputs
    lappend lines "vpwr vpwr 0 {vdd}"
    foreach input $inputs {
        set previous [dict get [values $inputs [lindex $walk 0]] $input]
        set wave [list [format "v%s %s 0 pwl(0 %.9g" $input $input [expr {$previous * $vdd}]]]
        set index 0
        foreach vector $walk {
            set level [dict get [values $inputs $vector] $input]
            if {$level != $previous} {
                set time [expr {$index * $step}]
                lappend wave [format "+ %.9g %.9g %.9g %.9g" $time [expr {$previous * $vdd}] \
                    [expr {$time + $edge}] [expr {$level * $vdd}]]
                set previous $level
            }
            incr index
        }
        lappend lines "[join $wave \n])"
    }
    lappend lines ""

    # Cell and loads
    lappend lines {*}[instance $plan] ""

    # Levels at the end of each step, one edge before the next vector
    lappend lines ".control"
    set max_step [expr {$scale * $edge}]
    lappend lines [format "tran %g %.9g 0 %g" $max_step $stop $max_step]
    set index 0
    foreach vector $walk {
        set time [expr {($index + 1) * $step - $edge}]
        foreach output [dict get $plan outputs] {
            lappend lines [format "meas tran %s find v(%s) at=%.9g" \
                [measure $index $output] $output $time]
        }
        incr index
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Flop plan and deck
# ----------------------------------------------------------------------------

# CLK starts low and rises at 1, 3, 5 phases. D takes each captured value
# half a phase before its edge. Each capture is sampled one edge before CLK
# falls and again one edge before the next rise, and CLK to Q is measured on
# every edge that changes the stored value.
proc vectors::flop_plan {cell netlist} {
    variable captures
    set flop    [flop $cell]
    set clock   [dict get $flop clock]
    set data    [dict get $flop data]
    set outputs [dict get $flop outputs]
    set ports   [match $cell $netlist [concat $clock $data [dict keys $outputs]]]

    set checks  [list]
    set samples [list]
    set delays  [list]
    set previous ""
    set number 1
    foreach bit $captures {
        foreach phase {high low} at [list [expr {2 * $number}] [expr {2 * $number + 1}]] {
            dict for {output inverted} $outputs {
                set name [format c%d_%s_%s $number $phase [string tolower $output]]
                lappend checks [list $name "$number ($data=$bit) end of $phase" $output \
                    [expr {$bit ^ $inverted}]]
                lappend samples [list $name $output $at]
            }
        }
        if {$previous ne "" && $bit != $previous} {
            dict for {output inverted} $outputs {
                set direction [expr {$bit ^ $inverted ? "rise" : "fall"}]
                lappend delays [list [format tcq%d_%s $number [string tolower $output]] \
                    $number $output $direction]
            }
        }
        set previous $bit
        incr number
    }

    return [dict create kind flop cell $cell netlist $netlist ports $ports clock $clock \
        data $data outputs [dict keys $outputs] captures $captures checks $checks \
        samples $samples delays $delays]
}

proc vectors::flop_phase {corner_name} {
    variable phases
    set process [dict get [ngspice::corner $corner_name] process]
    return [ngspice::per_process $phases $process "clock phase"]
}

proc vectors::flop_step {corner_name {scale 1.0}} {
    variable phase_points
    return [expr {$scale * [flop_phase $corner_name] / $phase_points}]
}

proc vectors::pwl {name node points} {
    set lines [list [format "v%s %s 0 pwl(%.9g %.9g" $name $node {*}[lrange $points 0 1]]]
    foreach {time level} [lrange $points 2 end] {
        lappend lines [format "+ %.9g %.9g" $time $level]
    }
    return "[join $lines \n])"
}

proc vectors::flop_deck {plan corner_name {scale 1.0}} {
    variable points
    set vdd      [dict get [ngspice::corner $corner_name] vdd]
    set phase    [flop_phase $corner_name]
    set edge     [expr {$phase / $points}]
    set step     [flop_step $corner_name $scale]
    set cell     [dict get $plan cell]
    set clock    [dict get $plan clock]
    set data     [dict get $plan data]
    set captures [dict get $plan captures]
    set stop     [expr {(2 * [llength $captures] + 1) * $phase}]
    set half     [expr {$vdd / 2.0}]

    set lines [list "* $cell capture vectors at $corner_name"]
    lappend lines [ngspice::header $corner_name]
    lappend lines ".include [dict get $plan netlist]" ""

    # Supply, clock and data
    set clock_points [list 0 0]
    set data_points  [list 0 [expr {!([lindex $captures 0]) * $vdd}]]
    set previous     [expr {![lindex $captures 0]}]
    set number 1
    foreach bit $captures {
        set rise [expr {(2 * $number - 1) * $phase}]
        set fall [expr {2 * $number * $phase}]
        lappend clock_points $rise 0 [expr {$rise + $edge}] $vdd \
            $fall $vdd [expr {$fall + $edge}] 0
        if {$bit != $previous} {
            set change [expr {$rise - 0.5 * $phase}]
            lappend data_points $change [expr {$previous * $vdd}] \
                [expr {$change + $edge}] [expr {$bit * $vdd}]
            set previous $bit
        }
        incr number
    }
    lappend lines "vpwr vpwr 0 {vdd}"
    lappend lines [pwl $clock $clock $clock_points]
    lappend lines [pwl $data $data $data_points] ""

    # Cell and loads
    lappend lines {*}[instance $plan] ""

    # Levels one edge before each clock change, then CLK to Q
    lappend lines ".control"
    lappend lines [format "tran %g %.9g 0 %g" $step $stop $step]
    foreach sample [dict get $plan samples] {
        lassign $sample name output at
        lappend lines [format "meas tran %s find v(%s) at=%.9g" $name $output \
            [expr {$at * $phase - $edge}]]
    }
    foreach delay [dict get $plan delays] {
        lassign $delay name number output direction
        lappend lines [format "meas tran %s trig v(%s) val=%g rise=%d targ v(%s) val=%g %s=1 td=%.9g" \
            $name $clock $half $number $output $half $direction \
            [expr {(2 * $number - 1) * $phase}]]
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

# Each check is {measure_name vector_label output expected_bit}. An output
# passes within 10 % of VDD from its rail, exactly at the limit included.
# One printed figure of a run, or an error that starts with WHERE
proc vectors::figure {text name where} {
    if {[catch {ngspice::figures $text [list $name] $where} figures]} {
        if {[string first $where $figures] != 0} {
            set figures "$where: $figures"
        }
        return -code error $figures
    }
    return [dict get $figures $name]
}

proc vectors::judge {text cell corner vdd checks {noun vector}} {
    set low_limit  [expr {0.1 * $vdd}]
    set high_limit [expr {0.9 * $vdd}]
    set failures [list]
    set levels [dict create]
    set margin ""
    set worst ""

    if {![llength $checks]} {
        lappend failures "$cell $corner: no vectors to check"
    }
    foreach check $checks {
        lassign $check name label output expected
        set where "$cell $corner $noun $label output $output"

        # Printed value
        if {[catch {figure $text $name $where} level]} {
            lappend failures $level
            continue
        }

        # Level against rail
        if {$expected} {
            set side high
            set distance [expr {$level - $high_limit}]
            set limit $high_limit
            set sign >=
        } else {
            set side low
            set distance [expr {$low_limit - $level}]
            set limit $low_limit
            set sign <=
        }
        if {![dict exists $levels $output $side]
                || ($expected && $level < [dict get $levels $output $side])
                || (!$expected && $level > [dict get $levels $output $side])} {
            dict set levels $output $side $level
        }
        if {![dict exists $levels $output margin]
                || $distance < [dict get $levels $output margin]} {
            dict set levels $output margin $distance
        }
        if {$margin eq "" || $distance < $margin} {
            set margin $distance
            set worst "$noun $label output $output"
        }
        if {$distance < 0} {
            lappend failures [format "%s = %.4f V, expected %d (%s %.4f V)" \
                $where $level $expected $sign $limit]
        }
    }
    return [dict create failures $failures levels $levels margin $margin worst $worst]
}

# Levels as for a combinational cell, then every CLK to Q of the plan, which
# must be positive and at least 100 maximum steps long.
proc vectors::judge_flop {text cell corner vdd plan step} {
    set result [judge $text $cell $corner $vdd [dict get $plan checks] capture]
    set failures [dict get $result failures]
    set delays [dict create]
    set shortest ""

    foreach delay [dict get $plan delays] {
        lassign $delay name number output direction
        set where "$cell $corner capture $number output $output CLK to Q"
        if {[catch {figure $text $name $where} value]} {
            lappend failures $value
            continue
        }
        if {$value <= 0} {
            lappend failures [format "%s = %.4g s, not after the clock edge" $where $value]
            continue
        }
        if {![dict exists $delays $output] || $value < [dict get $delays $output]} {
            dict set delays $output $value
        }
        if {$shortest eq "" || $value < $shortest} {
            set shortest $value
        }
    }
    if {![llength [dict get $plan delays]]} {
        lappend failures "$cell $corner: no CLK to Q to check"
    }
    if {$shortest ne "" && $step > $shortest / 100.0} {
        lappend failures [format "%s %s: maximum step %.4g s is over 1/100 of CLK to Q %.4g s" \
            $cell $corner $step $shortest]
    }

    dict set result failures $failures
    dict set result delays $delays
    return $result
}

# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

proc vectors::check {plan corner_name build {scale 1.0}} {
    set cell   [dict get $plan cell]
    set folder [file join $build $cell $corner_name]
    set deck   [file join $folder vectors.sp]
    ngspice::write_file $deck [deck $plan $corner_name $scale]

    set vdd [dict get [ngspice::corner $corner_name] vdd]
    set start [clock milliseconds]
    if {[dict get $plan kind] ne "flop"} {
        set text [ngspice::run $deck]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set result [judge $text $cell $corner_name $vdd [dict get $plan checks]]
        dict set result seconds $seconds
        dict set result vectors [llength [dict get $plan walk]]
        return $result
    }

    # A flop that never switches fails its CLK-to-Q measures, and ngspice
    # then reports an error, so the levels in its log are judged as well.
    set trouble ""
    if {[catch {ngspice::run $deck} text]} {
        set trouble "$cell $corner_name: $text"
        set log [file rootname $deck].out
        set text ""
        if {[file readable $log]} {
            set handle [open $log]
            set text [read $handle]
            close $handle
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set result [judge_flop $text $cell $corner_name $vdd $plan [flop_step $corner_name $scale]]
    if {$trouble ne ""} {
        dict set result failures [linsert [dict get $result failures] 0 $trouble]
    }
    dict set result seconds $seconds
    dict set result vectors [llength [dict get $plan captures]]
    return $result
}

# Worker for one cell and corner, run as its own process
proc vectors::job {netlist build cell corner} {
    if {[catch {check [plan $cell $netlist] $corner $build} result]} {
        puts "FAIL $cell $corner: $result"
        return 1
    }
    foreach failure [dict get $result failures] {
        puts "FAIL $failure"
    }
    puts [list result $result]
    return [expr {[llength [dict get $result failures]] > 0}]
}

proc vectors::millivolts {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.2f [expr {1000.0 * $value}]]
}

# Runs maps "cell corner" to the status and output of its worker. A flop
# counts its captures as vectors and shows its shortest CLK to Q.
proc vectors::report {cells corners runs} {
    set failed 0
    set row "%-22s %-14s %7s %8s %-6s %9s %9s %11s %10s  %s"
    puts [format $row cell corner vectors seconds output "low (mV)" "high (mV)" \
        "margin (mV)" "CLK-Q (us)" result]
    foreach cell $cells {
        foreach corner $corners {
            lassign [dict get $runs [list $cell $corner]] status output
            set result [jobs::result $output]
            set verdict [expr {$status ? "FAIL" : "pass"}]
            if {$status} {
                incr failed
            }
            if {$result eq "" || ![dict size [dict get $result levels]]} {
                puts [format $row $cell $corner - - - - - - - $verdict]
                continue
            }
            dict for {output sides} [dict get $result levels] {
                set low  [expr {[dict exists $sides low] ? [dict get $sides low] : ""}]
                set high [expr {[dict exists $sides high] ? [dict get $sides high] : ""}]
                set delay -
                if {[dict exists $result delays $output]} {
                    set delay [format %.3f [expr {1e6 * [dict get $result delays $output]}]]
                }
                puts [format $row $cell $corner [dict get $result vectors] \
                    [format %.1f [dict get $result seconds]] $output [millivolts $low] \
                    [millivolts $high] [millivolts [dict get $sides margin]] $delay $verdict]
            }
        }
    }
    set total [expr {[llength $cells] * [llength $corners]}]
    puts "vectors: [expr {$total - $failed}] of $total cell and corner runs pass"
    return [expr {$failed > 0}]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc vectors::usage {} {
    puts stderr "usage: tclsh checks/vectors/vectors.tcl ?-netlist schematic|extracted|PATH?\
        ?-corners LIST? ?-build DIR? ?-jobs N? CELL ...\nA PATH may hold {cell},\
        which stands for each cell's name."
    return 2
}

proc vectors::main {arguments} {
    variable root
    variable script

    set kind    schematic
    set corners [dict keys $ngspice::corners]
    set build   [file join $root build vectors]
    set limit   [jobs::processors]
    set worker  0
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -netlist { set arguments [lassign $arguments kind] }
            -corners { set arguments [lassign $arguments corners] }
            -build   { set arguments [lassign $arguments build] }
            -jobs    { set arguments [lassign $arguments limit] }
            -job     { set worker 1 }
            default  { return [usage] }
        }
    }
    set cells $arguments
    if {![llength $cells] || ![llength $corners]
            || ![string is integer -strict $limit] || $limit < 1} {
        return [usage]
    }
    set build [file normalize $build]

    # Worker
    if {$worker} {
        if {[llength $cells] != 1 || [llength $corners] != 1} {
            return [usage]
        }
        return [job $kind $build [lindex $cells 0] [lindex $corners 0]]
    }

    # Known corners before any run starts
    foreach corner $corners {
        if {[catch {ngspice::corner $corner} message]} {
            puts stderr "vectors: $message"
            return 2
        }
    }

    set commands [list]
    foreach cell $cells {
        set path [netlist $kind $cell]
        foreach corner $corners {
            lappend commands [list $cell $corner] [list [info nameofexecutable] $script \
                -job -netlist $path -build $build -corners [list $corner] $cell]
        }
    }
    set runs [jobs::run $commands $limit]

    # Worker lines other than the stored result, then the table
    foreach {name command} $commands {
        foreach line [split [lindex [dict get $runs $name] 1] \n] {
            if {$line ne "" && ![string match "result *" $line]} {
                puts $line
            }
        }
    }
    return [report $cells $corners $runs]
}

# A braced Tcl list typed in a shell arrives split at its spaces, so such a
# command line is joined and read again as one Tcl list.
proc vectors::arguments {words} {
    foreach word $words {
        if {![string is list $word]} {
            set line [join $words " "]
            if {![string is list $line]} {
                error "unbalanced braces on the command line"
            }
            return $line
        }
    }
    return $words
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vectors::arguments $::argv} arguments]} {
        puts stderr "vectors: $arguments"
        exit [vectors::usage]
    }
    exit [vectors::main $arguments]
}
