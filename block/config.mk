# ============================================================================
# config.mk            OpenROAD flow settings of the SECDED block
# ============================================================================
# Read by the flow's Makefile through DESIGN_CONFIG; ROOT is the project.

export DESIGN_NAME     = slidx_ntv_secded
export DESIGN_NICKNAME = secded
export PLATFORM        = sky130hd

# Netlist given, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(ROOT)/block/secded.v
export VERILOG_FILES       = $(ROOT)/block/secded.v
export SDC_FILE            = $(ROOT)/block/constraint.sdc

# Library views beside the kit's
export ADDITIONAL_LEFS = $(wildcard $(ROOT)/build/lef/slidx_ntv__*.lef)
export ADDITIONAL_GDS  = $(wildcard $(ROOT)/build/gds/slidx_ntv__*.gds)
export ADDITIONAL_LIBS = $(ROOT)/build/lib/slidx_ntv__tt_025C_0v40.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Library cells switch in hundreds of nanoseconds, far past the kit Liberty's
# 1.5 ns slew limit, so the resizer is kept off every net that touches one
export PRE_FLOORPLAN_TCL = $(ROOT)/block/dont_touch.tcl
export POST_PDN_TCL      = $(ROOT)/block/dont_touch.tcl

# The power grid's global connection passes over dont_touch instances, so
# they are released for it alone
export PRE_PDN_TCL       = $(ROOT)/block/release.tcl

# Port buffers would add kit cells that show nothing about the library
export DONT_BUFFER_PORTS = 1

# Fixed seed of the detailed router
export OR_SEED = 1
