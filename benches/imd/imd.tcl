# ============================================================================
# imd.tcl              IMD flip-flop decks, timelines and judges
# ============================================================================

namespace eval imd {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Clock phase of the first capture run, by process. Each is more than
    # ten CLK-to-Q delays of the schematic at its corner.
    variable phases {
        tt 10e-6
        ff 1e-6
        ss 200e-6
        sf 200e-6
        fs 200e-6
    }

    variable cell     slidx_ntv__dfxbp_1
    variable ports    {CLK D VGND VNB VPB VPWR Q Q_N}
    variable load     4e-15
    variable dip      0.20
    variable delays   100
    variable limit    0.10

    # Clock edges take 1/100 of a phase. The capture run steps at most
    # 1/5000 of a phase, because CLK to Q is 1/50 of a phase or more at every
    # corner and the step must stay under 1/100 of what it measures; the
    # judge fails a run where it does not.
    variable points   100
    variable capture_points 5000
}

source [file join $imd::root tcl ngspice.tcl]

# ----------------------------------------------------------------------------
# Corner and netlist
# ----------------------------------------------------------------------------

# A setup names the netlist, the header text and the corner's process and VDD.
# Own runs take the header from ngspice::header; sign-off runs from the file
# that `signoff` writes for the bench.
proc imd::own_setup {corner_name netlist} {
    set corner [ngspice::corner $corner_name]
    return [dict create corner $corner_name process [dict get $corner process] \
        vdd [dict get $corner vdd] header [ngspice::header $corner_name] \
        netlist [file normalize $netlist]]
}

proc imd::signoff_setup {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![ngspice::finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply: $vdd"
    }
    return [dict create corner $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
        vdd [expr {double($vdd)}] header ".include \"$::env(SIGNOFF_HEADER)\"" \
        netlist $::env(SIGNOFF_NETLIST)]
}

proc imd::phase {process} {
    variable phases
    return [ngspice::per_process $phases $process "clock phase"]
}

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

proc imd::pwl {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time level} $points {
        lappend lines [format "+ %.9g %.9g" $time $level]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc imd::instance {suffix clock data} {
    variable cell
    variable ports
    variable load
    set nodes [list]
    foreach port $ports {
        switch -- $port {
            CLK            { lappend nodes $clock }
            D              { lappend nodes $data }
            VPWR - VPB     { lappend nodes vpwr }
            VGND - VNB     { lappend nodes 0 }
            Q              { lappend nodes q$suffix }
            Q_N            { lappend nodes qn$suffix }
        }
    }
    return [join [list "x$suffix [join $nodes] $cell" \
        "cq$suffix q$suffix 0 [format %g $load]" \
        "cqn$suffix qn$suffix 0 [format %g $load]"] \n]
}

proc imd::head {title setup} {
    return [join [list "* $title" [dict get $setup header] \
        ".include \"[dict get $setup netlist]\"" ""] \n]
}

# Clock edges of one capture sequence: low phase first, then rising edges
# at phase, 3 phase, 5 phase.
proc imd::clock_points {vdd phase edge cycles} {
    set points [list 0 0]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {(2 * $cycle + 1) * $phase}]
        set fall [expr {$rise + $phase}]
        lappend points $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
    }
    return $points
}

# Data changes in the middle of each low phase
proc imd::data_points {vdd phase edge bits} {
    set points [list 0 [expr {[lindex $bits 0] * $vdd}]]
    set previous [lindex $bits 0]
    set cycle 0
    foreach bit $bits {
        if {$bit != $previous} {
            set time [expr {2 * $cycle * $phase - 0.5 * $phase}]
            lappend points $time [expr {$previous * $vdd}] [expr {$time + $edge}] [expr {$bit * $vdd}]
            set previous $bit
        }
        incr cycle
    }
    return $points
}

# ----------------------------------------------------------------------------
# Capture: D = 0, 1, 0 over three edges, CLK-to-Q of the last two
# ----------------------------------------------------------------------------

proc imd::capture_deck {setup phase {step_scale 1.0}} {
    variable points
    variable capture_points
    set vdd [dict get $setup vdd]
    set edge [expr {$phase / $points}]
    set step [expr {$step_scale * $phase / $capture_points}]
    set half [expr {$vdd / 2.0}]
    set stop [expr {6 * $phase}]

    set lines [list [head "IMD flop capture at [dict get $setup corner]" $setup]]
    lappend lines "vpwr vpwr 0 [format %g $vdd]"
    lappend lines [pwl vclk clk [clock_points $vdd $phase $edge 3]]
    lappend lines [pwl vd d [data_points $vdd $phase $edge {0 1 0}]]
    lappend lines [instance a clk d] ""

    lappend lines ".control"
    lappend lines [format "tran %g %.9g 0 %g" $step $stop $step]
    foreach cycle {0 1 2} {
        set time [expr {(2 * $cycle + 2) * $phase - $edge}]
        lappend lines [format "meas tran q%d find v(qa) at=%.9g" $cycle $time]
        lappend lines [format "meas tran qn%d find v(qna) at=%.9g" $cycle $time]
    }
    lappend lines [format "meas tran tcq_rise trig v(clk) val=%g rise=2 targ v(qa) val=%g rise=1 td=%.9g" \
        $half $half [expr {3 * $phase}]]
    lappend lines [format "meas tran tcq_fall trig v(clk) val=%g rise=3 targ v(qa) val=%g fall=1 td=%.9g" \
        $half $half [expr {5 * $phase}]]
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Capture passes when Q and Q_N sit within 10 % of the right rails after
# each edge. Returns works, the delays and the failures.
proc imd::judge_capture {text vdd {step 0}} {
    variable limit
    set wanted {q0 qn0 q1 qn1 q2 qn2 tcq_rise tcq_fall}
    set failures [list]
    if {[catch {ngspice::figures $text $wanted "capture run"} figures]} {
        return [dict create works 0 failures [list $figures]]
    }
    foreach cycle {0 1 2} bit {0 1 0} {
        foreach name [list q$cycle qn$cycle] expected [list $bit [expr {!$bit}]] {
            set level [dict get $figures $name]
            set error [expr {$expected ? $vdd - $level : $level}]
            if {$error > $limit * $vdd} {
                lappend failures [format "%s = %.4f V after edge %d, expected %d" \
                    $name $level [expr {$cycle + 1}] $expected]
            }
        }
    }
    foreach name {tcq_rise tcq_fall} {
        set delay [dict get $figures $name]
        if {$delay <= 0} {
            lappend failures "$name is not positive: $delay"
        } elseif {$delay < 100 * $step} {
            error [format "capture run: %s = %.4g s is under 100 steps of %.4g s" $name $delay $step]
        }
    }
    set works [expr {[llength $failures] == 0}]
    return [dict create works $works failures $failures \
        tcq_rise [dict get $figures tcq_rise] tcq_fall [dict get $figures tcq_fall]]
}

# A delay that ngspice cannot measure means Q never crossed, which is a flop
# that does not work, not a failed run.
proc imd::capture {setup folder phase {step_scale 1.0}} {
    variable capture_points
    set vdd [dict get $setup vdd]
    if {[catch {run_deck $folder capture [capture_deck $setup $phase $step_scale]} text]} {
        if {[regexp {measure\s+tcq_(rise|fall)\s.*out of interval} $text]} {
            return [dict create works 0 failures [list "Q never crossed VDD/2: $text"]]
        }
        error $text
    }
    return [judge_capture $text $vdd [expr {$step_scale * $phase / $capture_points}]]
}

# ----------------------------------------------------------------------------
# Hold: two flops, each captures one value, D changes after the hold time,
# then CLK dips by 0.20 V for 100 CLK-to-Q delays
# ----------------------------------------------------------------------------

# Times of one hold run, from the phase and one CLK-to-Q delay. The dip is a
# pulse of width delays x delay at half amplitude with edges of 10 % of it,
# depth volts deep (the row's 0.20 V unless given).
proc imd::hold_timeline {phase delay {dip_on 1} {depth ""}} {
    variable delays
    variable dip
    if {$depth eq ""} {
        set depth $dip
    }
    set edge  [expr {min($delay, $phase) / 10.0}]
    set rise  [expr {3 * $phase}]
    set width [expr {$delays * $delay}]
    set ramp  [expr {0.1 * $width}]
    set data  [expr {$rise + 5 * $delay}]
    set start [expr {$rise + 10 * $delay}]
    set fall  [expr {$start + $width + $ramp + 10 * $delay}]
    return [dict create edge $edge rise $rise data $data start $start ramp $ramp \
        width $width fall $fall next [expr {$fall + $phase}] \
        settle [expr {$rise + 3 * $delay}] dip_on $dip_on depth $depth \
        step [expr {$delay / 100.0}]]
}

proc imd::hold_clock {vdd phase timeline} {
    set edge [dict get $timeline edge]
    set points [list 0 0 $phase 0 [expr {$phase + $edge}] $vdd \
        [expr {2 * $phase}] $vdd [expr {2 * $phase + $edge}] 0]
    set rise [dict get $timeline rise]
    lappend points $rise 0 [expr {$rise + $edge}] $vdd
    if {[dict get $timeline dip_on]} {
        set start [dict get $timeline start]
        set ramp  [dict get $timeline ramp]
        set width [dict get $timeline width]
        set low   [expr {$vdd - [dict get $timeline depth]}]
        lappend points $start $vdd [expr {$start + $ramp}] $low \
            [expr {$start + $width}] $low [expr {$start + $width + $ramp}] $vdd
    }
    set fall [dict get $timeline fall]
    lappend points $fall $vdd [expr {$fall + $edge}] 0
    set next [dict get $timeline next]
    lappend points $next 0 [expr {$next + $edge}] $vdd [expr {$next + 2 * $edge}] $vdd
    return $points
}

# Flop a captures 0 then 1, and its D falls after the hold time; flop b the
# reverse.
proc imd::hold_deck {setup phase delay {dip_on 1} {step ""} {depth ""}} {
    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    set timeline [hold_timeline $phase $delay $dip_on $depth]
    if {$step eq ""} {
        set step [dict get $timeline step]
    }
    set edge [dict get $timeline edge]
    set data [dict get $timeline data]
    set middle [expr {2.5 * $phase}]

    set lines [list [head "IMD flop hold under a CLK dip at [dict get $setup corner]" $setup]]
    lappend lines "vpwr vpwr 0 [format %g $vdd]"
    lappend lines [pwl vclk clk [hold_clock $vdd $phase $timeline]]
    lappend lines [pwl vda da [list 0 0 $middle 0 [expr {$middle + $edge}] $vdd \
        $data $vdd [expr {$data + $edge}] 0]]
    lappend lines [pwl vdb db [list 0 $vdd $middle $vdd [expr {$middle + $edge}] 0 \
        $data 0 [expr {$data + $edge}] $vdd]]
    lappend lines [instance a clk da] [instance b clk db] ""

    set settle [dict get $timeline settle]
    set next   [dict get $timeline next]
    set judge  [expr {[dict get $timeline fall] - $edge}]
    lappend lines ".control"
    lappend lines [format "tran %g %.9g 0 %g" $step [expr {$next + 3 * $edge}] $step]
    lappend lines [format "meas tran q_a find v(qa) at=%.9g" $settle]
    lappend lines [format "meas tran q_b find v(qb) at=%.9g" $settle]
    lappend lines [format "meas tran qmin_a min v(qa) from=%.9g to=%.9g" $settle $next]
    lappend lines [format "meas tran qmax_b max v(qb) from=%.9g to=%.9g" $settle $next]
    foreach flop {a b} {
        foreach node {sb rb} {
            lappend lines [format "meas tran %s_%s find v(x%s.%s) at=%.9g" \
                $node $flop $flop $node $judge]
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# A case is upset when Q crosses VDD/2 to the wrong value before the next
# rising edge, or when SB or RB lies more than 10 % of VDD from its evaluated
# level at the falling edge. Flop a holds Q = 1 (SB low, RB high), flop b
# holds Q = 0 (SB high, RB low).
proc imd::judge_hold {text vdd} {
    variable limit
    set wanted {q_a q_b qmin_a qmax_b sb_a rb_a sb_b rb_b}
    set figures [ngspice::figures $text $wanted "hold run"]
    set half [expr {$vdd / 2.0}]
    set allowed [expr {$limit * $vdd}]

    set cases [dict create \
        a {q q_a cross qmin_a sense 1 levels {sb_a 0 rb_a 1}} \
        b {q q_b cross qmax_b sense 0 levels {sb_b 1 rb_b 0}}]
    set upsets 0
    set failures [list]
    set worst ""
    set worst_case ""
    dict for {name spec} $cases {
        set sense [dict get $spec sense]
        set captured [dict get $figures [dict get $spec q]]
        if {($sense && $captured < (1.0 - $limit) * $vdd) || (!$sense && $captured > $allowed)} {
            error [format "hold run: flop %s did not capture %d (Q = %.4f V)" $name $sense $captured]
        }

        set upset 0
        set extreme [dict get $figures [dict get $spec cross]]
        if {($sense && $extreme < $half) || (!$sense && $extreme > $half)} {
            set upset 1
            lappend failures [format "flop %s: Q crossed VDD/2 (%.4f V)" $name $extreme]
        }
        foreach {node level} [dict get $spec levels] {
            set value [dict get $figures $node]
            set drift [expr {$level ? $vdd - $value : $value}]
            if {$worst eq "" || $drift > $worst} {
                set worst $drift
                set worst_case $node
            }
            if {$drift > $allowed} {
                set upset 1
                lappend failures [format "flop %s: %s = %.4f V, %.1f %% of VDD from its level" \
                    $name $node $value [expr {100.0 * $drift / $vdd}]]
            }
        }
        incr upsets $upset
    }
    return [dict create upsets $upsets failures $failures \
        drift_pct [expr {100.0 * $worst / $vdd}] worst $worst_case]
}

# ----------------------------------------------------------------------------
# Whole hold bench
# ----------------------------------------------------------------------------

proc imd::run_deck {folder name text} {
    set path [file join $folder $name.sp]
    ngspice::write_file $path $text
    return [ngspice::run $path]
}

# Proves capture first; a flop that does not capture counts both cases as
# upset and is never reported as immune.
proc imd::hold_bench {setup folder {dip_on 1} {step_scale 1.0}} {
    set vdd [dict get $setup vdd]
    set phase [phase [dict get $setup process]]
    set capture [capture $setup $folder $phase $step_scale]
    if {![dict get $capture works]} {
        return [dict create works 0 upsets 2 failures [dict get $capture failures]]
    }
    set delay [expr {max([dict get $capture tcq_rise], [dict get $capture tcq_fall])}]
    set timeline [hold_timeline $phase $delay $dip_on]
    set step [expr {$step_scale * [dict get $timeline step]}]
    set text [run_deck $folder hold [hold_deck $setup $phase $delay $dip_on $step]]
    set result [judge_hold $text $vdd]
    dict set result works 1
    dict set result tcq_ns [expr {1e9 * $delay}]
    return $result
}

proc imd::print_hold {result} {
    puts [format "works = %d" [dict get $result works]]
    puts [format "upsets = %d" [dict get $result upsets]]
    if {[dict exists $result tcq_ns]} {
        puts [format "tcq_ns = %.6g" [dict get $result tcq_ns]]
        puts [format "drift_pct = %.6g" [dict get $result drift_pct]]
    }
    foreach failure [dict get $result failures] {
        puts "# $failure"
    }
}

# ----------------------------------------------------------------------------
# Long phases: flop t holds while D toggles every base phase, flop s holds
# static for the supply current; both capture 1, 0, 1
# ----------------------------------------------------------------------------

namespace eval imd {
    variable stretch  10
    variable captured {1 0 1}
}

# Rising edges at phase, phase + 2 long, phase + 4 long
proc imd::long_edges {phase} {
    variable stretch
    variable captured
    set long [expr {$stretch * $phase}]
    set edges [list]
    for {set index 0} {$index < [llength $captured]} {incr index} {
        lappend edges [expr {$phase + 2 * $index * $long}]
    }
    return $edges
}

# D toggles half a phase after every whole phase, and skips the last toggle
# before an edge where the count would land on the wrong value.
proc imd::toggle_points {vdd phase edges} {
    variable captured
    set level [lindex $captured 0]
    set points [list 0 [expr {$level * $vdd}]]
    set edge [expr {$phase / 100.0}]
    set start [expr {[lindex $edges 0] + 0.5 * $phase}]
    foreach next [lrange $edges 1 end] bit [lrange $captured 1 end] {
        set times [list]
        for {set time $start} {$time < $next - 0.25 * $phase} {set time [expr {$time + $phase}]} {
            lappend times $time
        }
        if {([llength $times] % 2) != ($bit != $level)} {
            set times [lrange $times 0 end-1]
        }
        foreach time $times {
            set new [expr {!$level}]
            lappend points $time [expr {$level * $vdd}] [expr {$time + $edge}] [expr {$new * $vdd}]
            set level $new
        }
        set start [expr {$next + 0.5 * $phase}]
    }
    return $points
}

proc imd::static_points {vdd phase edges} {
    variable captured
    set level [lindex $captured 0]
    set points [list 0 [expr {$level * $vdd}]]
    set edge [expr {$phase / 100.0}]
    foreach next [lrange $edges 1 end] bit [lrange $captured 1 end] {
        if {$bit != $level} {
            set time [expr {$next - 0.5 * $phase}]
            lappend points $time [expr {$level * $vdd}] [expr {$time + $edge}] [expr {$bit * $vdd}]
            set level $bit
        }
    }
    return $points
}

proc imd::long_deck {setup phase} {
    variable stretch
    set vdd   [dict get $setup vdd]
    set long  [expr {$stretch * $phase}]
    set edge  [expr {$phase / 100.0}]
    set edges [long_edges $phase]
    set stop  [expr {[lindex $edges end] + 2 * $long}]

    set clock [list 0 0]
    foreach rise $edges {
        lappend clock $rise 0 [expr {$rise + $edge}] $vdd \
            [expr {$rise + $long}] $vdd [expr {$rise + $long + $edge}] 0
    }

    set lines [list [head "IMD flop long phases at [dict get $setup corner]" $setup]]
    lappend lines "vpwr vpwr 0 [format %g $vdd]"
    lappend lines "vstatic vstatic 0 [format %g $vdd]"
    lappend lines [pwl vclk clk $clock]
    lappend lines [pwl vdt dt [toggle_points $vdd $phase $edges]]
    lappend lines [pwl vds ds [static_points $vdd $phase $edges]]
    lappend lines [instance t clk dt]
    lappend lines [string map {" vpwr vpwr " " vstatic vstatic "} [instance s clk ds]]

    # Reference DC path: an on pfet_01v8 0.84/0.15 against an on
    # nfet_01v8_lvt 0.42/0.35
    lappend lines "vref vref 0 [format %g $vdd]"
    lappend lines "xrefp contention 0 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"
    lappend lines "xrefn contention vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35" ""

    lappend lines ".control"
    lappend lines [format "tran %g %.9g 0 %g" $edge $stop $edge]
    set count [llength $edges]
    for {set index 0} {$index < $count} {incr index} {
        set rise [lindex $edges $index]
        set from [expr {$rise + 0.5 * $phase}]
        set to [expr {$index + 1 < $count ? [lindex $edges [expr {$index + 1}]] : $stop}]
        foreach flop {t s} {
            lappend lines [format "meas tran qmin_%s%d min v(q%s) from=%.9g to=%.9g" $flop $index $flop $from $to]
            lappend lines [format "meas tran qmax_%s%d max v(q%s) from=%.9g to=%.9g" $flop $index $flop $from $to]
            lappend lines [format "meas tran qnmin_%s%d min v(qn%s) from=%.9g to=%.9g" $flop $index $flop $from $to]
            lappend lines [format "meas tran qnmax_%s%d max v(qn%s) from=%.9g to=%.9g" $flop $index $flop $from $to]
        }

        # Supply current over the last fifth of each phase, inputs static
        set high_end [expr {$rise + $long}]
        set low_end  [expr {$rise + 2 * $long}]
        lappend lines [format "meas tran ihigh%d avg i(vstatic) from=%.9g to=%.9g" \
            $index [expr {$high_end - 0.2 * $long}] [expr {$high_end - $edge}]]
        lappend lines [format "meas tran ilow%d avg i(vstatic) from=%.9g to=%.9g" \
            $index [expr {$low_end - 0.2 * $long}] [expr {min($low_end, $stop) - 2 * $edge}]]
    }
    lappend lines [format "meas tran iref avg i(vref) from=%.9g to=%.9g" [expr {$stop / 2}] $stop]
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Q and Q_N of both flops stay on the captured side of VDD/2. The supply
# current with static inputs stays under a quarter of the reference path, an
# on pfet against an on nfet, which any DC path through two devices exceeds.
proc imd::judge_long {text vdd} {
    variable captured
    variable limit
    set count [llength $captured]
    set wanted {iref}
    for {set index 0} {$index < $count} {incr index} {
        foreach flop {t s} {
            foreach name {qmin qmax qnmin qnmax} {
                lappend wanted ${name}_$flop$index
            }
        }
        lappend wanted ihigh$index ilow$index
    }
    set figures [ngspice::figures $text $wanted "long-phase run"]
    set failures [list]
    set half [expr {$vdd / 2.0}]

    for {set index 0} {$index < $count} {incr index} {
        set bit [lindex $captured $index]
        foreach flop {t s} {
            foreach output {q qn} sense [list $bit [expr {!$bit}]] {
                set low  [dict get $figures ${output}min_$flop$index]
                set high [dict get $figures ${output}max_$flop$index]
                set extreme [expr {$sense ? $low : $high}]
                if {($sense && $extreme < $half) || (!$sense && $extreme > $half)} {
                    lappend failures [format "flop %s edge %d: %s crossed VDD/2 (%.4f V)" \
                        $flop [expr {$index + 1}] $output $extreme]
                }
            }
        }
    }

    set reference [expr {abs([dict get $figures iref])}]
    set bound [expr {$reference / 4.0}]
    set worst 0.0
    for {set index 0} {$index < $count} {incr index} {
        foreach name [list ihigh$index ilow$index] {
            set current [expr {abs([dict get $figures $name])}]
            set worst [expr {max($worst, $current)}]
            if {$current > $bound} {
                lappend failures [format "%s = %.4g A, above %.4g A (a quarter of the reference path)" \
                    $name $current $bound]
            }
        }
    }
    return [dict create failures $failures static_a $worst reference_a $reference]
}

# ----------------------------------------------------------------------------
# Power-up: the supply ramps with CLK high or low and D high or low, then the
# first clock edge must clear whatever state the flop came up in
# ----------------------------------------------------------------------------

namespace eval imd {
    variable powerups {
        h0 {clock 1 data 0}
        h1 {clock 1 data 1}
        l0 {clock 0 data 0}
        l1 {clock 0 data 1}
    }
}

proc imd::powerup_deck {setup phase} {
    variable powerups
    variable cell
    set vdd   [dict get $setup vdd]
    set ramp  [expr {$phase / 10.0}]
    set edge  [expr {$phase / 100.0}]
    set state [expr {$ramp + 2 * $phase}]
    set rise  [expr {$state + $phase}]
    set stop  [expr {$rise + $phase}]

    set lines [list [head "IMD flop power-up at [dict get $setup corner]" $setup]]
    dict for {name case} $powerups {
        set supply [list 0 0 $ramp $vdd]
        lappend lines [pwl vpwr$name vpwr$name $supply]
        set data [dict get $case data]
        lappend lines [pwl vd$name d$name [list 0 0 $ramp [expr {$data * $vdd}]]]
        if {[dict get $case clock]} {
            set clock [list 0 0 $ramp $vdd $state $vdd [expr {$state + $edge}] 0 \
                $rise 0 [expr {$rise + $edge}] $vdd]
        } else {
            set clock [list 0 0 $rise 0 [expr {$rise + $edge}] $vdd]
        }
        lappend lines [pwl vclk$name clk$name $clock]
        lappend lines [string map [list " vpwr vpwr " " vpwr$name vpwr$name "] \
            [instance $name clk$name d$name]]
    }
    lappend lines ""

    lappend lines ".control"
    lappend lines [format "tran %g %.9g 0 %g" $edge $stop $edge]
    dict for {name case} $powerups {
        foreach node {sb rb s r} {
            lappend lines [format "meas tran %s_%s find v(x%s.%s) at=%.9g" $node $name $name $node $state]
        }
        lappend lines [format "meas tran q_%s find v(q%s) at=%.9g" $name $name $state]
        lappend lines [format "meas tran idd_%s avg i(vpwr%s) from=%.9g to=%.9g" \
            $name $name [expr {$state - $phase}] $state]
        lappend lines [format "meas tran qend_%s find v(q%s) at=%.9g" $name $name [expr {$stop - $edge}]]
        lappend lines [format "meas tran qnend_%s find v(qn%s) at=%.9g" $name $name [expr {$stop - $edge}]]
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# The power-up state itself is reported, not judged; the first rising edge
# must leave Q = D and Q_N = !D within 10 % of the rails.
proc imd::judge_powerup {text vdd} {
    variable powerups
    variable limit
    set wanted [list]
    dict for {name case} $powerups {
        foreach figure {sb rb s r q idd qend qnend} {
            lappend wanted ${figure}_$name
        }
    }
    set figures [ngspice::figures $text $wanted "power-up run"]
    set failures [list]
    set states [dict create]
    dict for {name case} $powerups {
        set data [dict get $case data]
        foreach figure {qend qnend} sense [list $data [expr {!$data}]] {
            set level [dict get $figures ${figure}_$name]
            set error [expr {$sense ? $vdd - $level : $level}]
            if {$error > $limit * $vdd} {
                lappend failures [format "power-up %s: %s = %.4f V after the first edge, expected %d" \
                    $name $figure $level $sense]
            }
        }
        set state [dict create]
        foreach figure {sb rb s r q idd} {
            dict set state $figure [dict get $figures ${figure}_$name]
        }
        dict set states $name $state
    }
    return [dict create failures $failures states $states]
}
