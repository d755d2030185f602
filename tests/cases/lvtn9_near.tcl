# ============================================================================
# lvtn9_near.tcl       lvtn 0.37 um from the right edge
# ============================================================================

# Run in Magic. The lvtn top (1.28 um) overlaps the kit's hvtp from 1.25 um,
# so the spacing to a neighbour's hvtp is the 0.37 um edge gap.
source [file join [file dirname [file normalize [info script]]] lvt_cell.tcl]
lvt_cell::draw lvtn_case_near 0.94 0.68
quit -noprompt
