# ---------------------------------------------------------------------------
# config.mk: pitsplit_ctrl in the stock OpenROAD flow, ihp-sg13g2
# ---------------------------------------------------------------------------
# Read by $FLOW_HOME/Makefile (DESIGN_CONFIG); flow/run.py sets WORK_HOME and NUM_CORES.

PITSPLIT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PITSPLIT_ROOT := $(abspath $(PITSPLIT_FLOW)/..)
STDCELL_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = pitsplit_ctrl
export DESIGN_NICKNAME = pitsplit_ctrl
export PLATFORM        = ihp-sg13g2

# ---- synthesis: slang, the kit cells placed by name
# (sg13g2_lgcp_1, dont-use in the platform, is the RTL's own instance: it stays)
export VERILOG_FILES      = $(PITSPLIT_ROOT)/rtl/pitsplit_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D PITSPLIT_SG13G2
export SDC_FILE           = $(PITSPLIT_FLOW)/pitsplit_ctrl.sdc
export ABC_AREA           = 1

# ---- the kit's Liberty (the platform's copies are an older revision)
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast

# ---- floorplan: core 100.3 x 102.1 um on the site grid (the power ring wants 100 um)
export DIE_AREA      = 0 0 136 139
export CORE_AREA     = 17.28 18.9 117.6 120.96
export PLACE_DENSITY = 0.35
export MAKE_TRACKS   = $(PITSPLIT_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PITSPLIT_FLOW)/fastroute.tcl

# ---- ports: each pin driven by its own kit gate, as the RTL draws it (no port buffers)
export DONT_BUFFER_PORTS = 1

# ---- clock tree: Liberty fanout 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- repair: both corners, 0.1 ns past zero
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ---- fill: no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
