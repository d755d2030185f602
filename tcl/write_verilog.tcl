# ============================================================================
# write_verilog.tcl    Verilog models of the library's cells
# ============================================================================
# usage: tclsh tcl/write_verilog.tcl ?-results DIR? OUTPUT CELL ...

namespace eval verilog {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Specify blocks take their figures from the typical corner's results
    variable corner tt_025C_0v40

    # Table entries of the specify block: delays at the third of the six
    # slews and the first load (a fan-out of one), constraints at the middle
    # CLK and D slews
    variable slew_entry       2
    variable load_entry       0
    variable constraint_entry 1

    variable time_scale 1e9
}

source [file join $verilog::root char cells.tcl]
if {[info commands ::char::read_dict] eq ""} {
    source [file join $verilog::root char tables.tcl]
}

# ----------------------------------------------------------------------------
# Figures of the specify block
# ----------------------------------------------------------------------------

proc verilog::nanoseconds {value} {
    variable time_scale
    if {![ngspice::finite $value]} {
        error "not a time: $value"
    }
    return [format %.3f [expr {$value * $time_scale}]]
}

proc verilog::entry {arc table row column} {
    set rows [dict get $arc tables $table]
    if {$row >= [llength $rows] || $column >= [llength [lindex $rows $row]]} {
        error "[dict get $arc pin] from [dict get $arc related]: $table has no entry $row, $column"
    }
    return [lindex $rows $row $column]
}

# The one arc of a cell with this pin, related pin, type and condition
proc verilog::arc {result pin related type {when ""}} {
    set found [list]
    foreach arc [dict get $result arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related
                && [dict get $arc type] eq $type && [dict get $arc when] eq $when} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $result cell]: [llength $found] arcs $type from $related to $pin\
            [expr {$when eq "" ? "" : "when $when"}], not one"
    }
    return [lindex $found 0]
}

# Rise and fall delay of an arc at the stated entry
proc verilog::delays {arc} {
    variable slew_entry
    variable load_entry
    return [list [nanoseconds [entry $arc cell_rise $slew_entry $load_entry]] \
        [nanoseconds [entry $arc cell_fall $slew_entry $load_entry]]]
}

proc verilog::constraint {arc table} {
    variable constraint_entry
    if {[dict get $arc type] eq "min_pulse_width"} {
        return [nanoseconds [entry $arc $table 0 $constraint_entry]]
    }
    return [nanoseconds [entry $arc $table $constraint_entry $constraint_entry]]
}

# Liberty condition to Verilog, such as "!A&B" to "!A && B"
proc verilog::condition {when} {
    return [string map {& " && " | " || "} $when]
}

proc verilog::combinational_specify {result} {
    set lines [list "    specify"]
    foreach arc [dict get $result arcs] {
        set polarity [expr {[dict get $arc sense] eq "negative_unate" ? "-=>" : "+=>"}]
        lassign [delays $arc] rise fall
        lappend lines [format "        if (%s) (%s %s %s) = (%s, %s);" [condition [dict get $arc when]] \
            [dict get $arc related] $polarity [dict get $arc pin] $rise $fall]
    }
    lappend lines "    endspecify"
    return $lines
}

proc verilog::sequential_specify {result spec} {
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set edge [expr {[dict get $spec edge] eq "rising" ? "posedge" : "negedge"}]
    set lines [list "    specify"]
    # No polarity on the data path, because Yosys reads "-:" as a part select
    foreach output [dict keys [dict get $spec outputs]] {
        lassign [delays [arc $result $output $clock [dict get $spec edge]_edge]] rise fall
        lappend lines [format "        (%s %s => (%s : %s)) = (%s, %s);" $edge $clock $output $data $rise $fall]
    }
    set setup [arc $result $data $clock setup_[dict get $spec edge]]
    set hold [arc $result $data $clock hold_[dict get $spec edge]]
    foreach data_edge {posedge negedge} table {rise_constraint fall_constraint} {
        lappend lines [format "        \$setuphold (%s %s, %s %s, %s, %s, notifier);" $edge $clock \
            $data_edge $data [constraint $setup $table] [constraint $hold $table]]
    }
    set pulse [arc $result $clock $clock min_pulse_width]
    lappend lines [format "        \$width (posedge %s, %s, 0, notifier);" $clock [constraint $pulse rise_constraint]]
    lappend lines [format "        \$width (negedge %s, %s, 0, notifier);" $clock [constraint $pulse fall_constraint]]
    lappend lines "    endspecify"
    return $lines
}

# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

proc verilog::ports {outputs inputs} {
    set lines [list]
    foreach output $outputs {
        lappend lines "    output $output;"
    }
    foreach input $inputs {
        lappend lines "    input  $input;"
    }
    lappend lines "`ifdef USE_POWER_PINS" "    inout  VPWR, VGND, VPB, VNB;" "`endif"
    return $lines
}

proc verilog::header {cell pins} {
    return [list "module $cell ([join $pins {, }]" "`ifdef USE_POWER_PINS" "    , VPWR, VGND, VPB, VNB" \
        "`endif" ");"]
}

# Tcl expressions of the function table become Verilog expressions
proc verilog::expression {expression} {
    return [string map {$ ""} $expression]
}

proc verilog::combinational_model {cell result} {
    set function [vectors::function $cell]
    set inputs [dict get $function inputs]
    set outputs [dict keys [dict get $function outputs]]
    set lines [header $cell [concat $outputs $inputs]]
    lappend lines {*}[ports $outputs $inputs] ""
    dict for {output expression} [dict get $function outputs] {
        lappend lines "    assign $output = [expression $expression];"
    }
    if {$result ne ""} {
        lappend lines "" {*}[combinational_specify $result]
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

# Edge-triggered flop: the clock edge stores the data, and a timing check
# that fails makes the stored value unknown
proc verilog::sequential_model {cell result} {
    set spec [dict get $char::sequential $cell]
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set outputs [dict keys [dict get $spec outputs]]
    lassign [dict get $spec state] state
    set edge [expr {[dict get $spec edge] eq "rising" ? "posedge" : "negedge"}]
    set lines [header $cell [concat $outputs $clock $data]]
    lappend lines {*}[ports $outputs [list $clock $data]] ""
    lappend lines "    reg $state;" "    reg notifier;" ""
    lappend lines "    always @($edge $clock)" "        $state <= $data;" ""
    lappend lines "    always @(notifier)" "        $state <= 1'bx;" ""
    dict for {output shown} [dict get $spec outputs] {
        set value [expr {[string match *_N $shown] ? "!$state" : $state}]
        lappend lines "    assign $output = $value;"
    }
    if {$result ne ""} {
        lappend lines "" {*}[sequential_specify $result $spec]
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

proc verilog::model {cell result} {
    if {[dict exists $char::sequential $cell]} {
        return [sequential_model $cell $result]
    }
    if {[catch {vectors::function $cell}]} {
        error "no function for $cell"
    }
    return [combinational_model $cell $result]
}

# ----------------------------------------------------------------------------
# Whole file
# ----------------------------------------------------------------------------

# results is a dict of cell -> stored results of the typical corner, empty
# for functional models alone
proc verilog::text {name cells results} {
    variable corner
    variable slew_entry
    variable load_entry
    variable constraint_entry
    set rule "// [string repeat = 76]"
    set lines [list $rule "// [format %-20s $name] generated by tcl/write_verilog.tcl" $rule]
    if {[dict size $results]} {
        lappend lines \
            "// Made from the cell folders and the $corner results" \
            "// of char/characterise.tcl. Specify delays are cell_rise and cell_fall at" \
            [format "// slew %d of 6 and load %d (a fan-out of one) of each table, and setup," \
                [expr {$slew_entry + 1}] [expr {$load_entry + 1}]] \
            [format "// hold and widths are at CLK and D slew %d of 3. Do not edit; rebuild" \
                [expr {$constraint_entry + 1}]] \
            "// with make verilog and copy with make views."
    } else {
        lappend lines "// Made from the cell folders. Do not edit; rebuild with make verilog" \
            "// and copy with make views."
    }
    lappend lines "`timescale 1ns / 1ps"
    foreach cell $cells {
        set result [expr {[dict exists $results $cell] ? [dict get $results $cell] : ""}]
        if {[dict size $results] && $result eq ""} {
            error "no results for $cell"
        }
        lappend lines "" [model $cell $result]
    }
    return "[join $lines \n]\n"
}

proc verilog::usage {} {
    puts stderr "usage: tclsh tcl/write_verilog.tcl ?-results DIR? OUTPUT CELL ..."
    return 2
}

proc verilog::main {arguments} {
    variable corner
    set build ""
    if {[lindex $arguments 0] eq "-results"} {
        set arguments [lassign $arguments - build]
        if {$build eq ""} {
            return [usage]
        }
    }
    if {[llength $arguments] < 2 || [string match -* [lindex $arguments 0]]} {
        return [usage]
    }
    set cells [lassign $arguments output]
    set results [dict create]
    if {$build ne ""} {
        foreach cell $cells {
            set result [char::read_dict [file join $build $cell $corner results.tcl]]
            if {[dict get $result corner] ne $corner} {
                error "$cell: results are of corner [dict get $result corner], not $corner"
            }
            dict set results $cell $result
        }
    }
    ngspice::write_file $output [text [file tail $output] $cells $results]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $::argv} status]} {
        puts stderr "write_verilog: $status"
        exit 1
    }
    exit $status
}
