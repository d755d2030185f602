# ============================================================================
# lvtn2_low.tcl        NMOS diffusion from y = 0.235 um
# ============================================================================

# Run in Magic. lvtn starts at y = 0.055 um, so a copy mirrored across the
# shared VGND rail lies 0.11 um away.
source [file join [file dirname [file normalize [info script]]] lvt_cell.tcl]
lvt_cell::draw lvtn_case_low 0.92 0.235
quit -noprompt
