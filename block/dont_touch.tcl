# ============================================================================
# dont_touch.tcl       keep the resizer off library cells and their nets
# ============================================================================

set library_cells 0
set library_nets  [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match slidx_ntv__* [[$inst getMaster] getName]]} {
        continue
    }
    incr library_cells
    set_dont_touch [get_cells [$inst getName]]
    foreach term [$inst getITerms] {
        set net [$term getNet]
        if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
            dict set library_nets [$net getName] 1
        }
    }
}
foreach name [dict keys $library_nets] {
    set_dont_touch [get_nets $name]
}
puts "dont_touch: $library_cells library cells, [dict size $library_nets] nets"
