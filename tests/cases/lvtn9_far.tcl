# ============================================================================
# lvtn9_far.tcl        lvtn 0.39 um from the right edge
# ============================================================================

# Run in Magic. The same cell as lvtn9_near.tcl with the gate 0.02 um further
# from the right edge.
source [file join [file dirname [file normalize [info script]]] lvt_cell.tcl]
lvt_cell::draw lvtn_case_far 0.92 0.68
quit -noprompt
