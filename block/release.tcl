# ============================================================================
# release.tcl          free library cells for the power connection
# ============================================================================

foreach inst [[ord::get_db_block] getInsts] {
    if {[string match slidx_ntv__* [[$inst getMaster] getName]]} {
        unset_dont_touch [get_cells [$inst getName]]
    }
}
