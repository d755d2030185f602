# ============================================================================
# precharge.tcl        recharge of a precharged node at ss
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl ngspice.tcl]

# A 0.84 um precharge pfet lifts 4 fF from ground with its gate held low,
# as SB after a capture while CLK is low
set corner ss_000C_0v36
set vdd [dict get [ngspice::corner $corner] vdd]
set folder [file join $root build review precharge]
set deck [file join $folder precharge.sp]
ngspice::write_file $deck "* precharge of 4 fF through pfet_01v8 0.84/0.15
[ngspice::header $corner]
vdd vdd 0 {vdd}
vclk clk 0 0
xp sb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
csb sb 0 4f
.ic v(sb)=0
.control
set num_threads=1
tran 10n 10u 0 10n uic
meas tran v_at_1us find v(sb) at=1u
meas tran t_half when v(sb)=[expr {0.5 * $vdd}] rise=1
meas tran t_90 when v(sb)=[expr {0.9 * $vdd}] rise=1
.endc
.end
"
set figures [ngspice::figures [ngspice::run $deck] {v_at_1us t_half t_90} $deck]
puts [format "corner %s: SB %.3f V after 1 us, half VDD after %.2f us, 90 %% after %.2f us" \
    $corner [dict get $figures v_at_1us] [expr {[dict get $figures t_half] * 1e6}] \
    [expr {[dict get $figures t_90] * 1e6}]]
