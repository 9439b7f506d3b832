# slewlab platform for OpenROAD-flow-scripts (PLATFORM_DIR points here).
# `slewlab block` (src/slewlab/block/) sets the SLEWLAB_* variables from
# src/slewlab/template.py and paths.py, so no template number is repeated here.
# The kit's tech LEF, RC tables and RCX rules are read where they lie.
$(foreach v,SLEWLAB_ROOT SLEWLAB_LIB SLEWLAB_GDS SLEWLAB_LYT SLEWLAB_SITE SLEWLAB_TAP_DISTANCE \
  SLEWLAB_RAIL_WIDTH SLEWLAB_ROW_HEIGHT SLEWLAB_TRACK_PITCH SLEWLAB_TRACK_OFFSET \
  SLEWLAB_SITE_W,$(if $($(v)),,$(error $(v) is not set: run the flow with `slewlab block`)))

export PROCESS = 130

export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(SLEWLAB_ROOT)/views/slewlab.lef
# the tt corner: the combinational Liberty and the sequential one (latches, flip-flops)
export LIB_FILES = $(SLEWLAB_LIB) $(ADDITIONAL_LIBS)
# the cells' layouts as generated (build/cells/<cell>/<cell>.gds), never committed
export GDS_FILES = $(SLEWLAB_GDS) $(ADDITIONAL_GDS)

# every built cell of the library may be used; the sequential Liberty also has cells whose
# layout is pending (paths.LAYOUT_PENDING), never used
export DONT_USE_CELLS ?= $(SLEWLAB_DONT_USE)
export FILL_CELLS = slewlab_fill_1 slewlab_fill_2 slewlab_fill_4 slewlab_fill_8
export TIEHI_CELL_AND_PORT = slewlab_tiehi HI
export TIELO_CELL_AND_PORT = slewlab_tielo LO
export MIN_BUF_CELL_AND_PORTS = slewlab_buf_1 A X
export ABC_DRIVER_CELL = slewlab_buf_1
export ABC_LOAD_IN_FF = 5
export MATCH_CELL_FOOTPRINT = 1

export PLACE_SITE = $(SLEWLAB_SITE)
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAP_CELL_NAME = slewlab_tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.60

export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
# the clock tree is built from the library's own buffers; no dummy loads (CTS's balancing
# buffers with an unconnected output: a driver without a net, that no SPEF annotates)
export CTS_BUF_LIST ?= slewlab_buf_1 slewlab_buf_2 slewlab_buf_4 slewlab_buf_8
export CTS_ARGS ?= -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {$(CTS_BUF_LIST)}
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# same metal stack as the kit's sky130hd platform: its RC tables and RCX rules apply
export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl
export SET_RC_TCL = $(LAYER_PARASITICS_FILE)
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# generated from tech.py by `slewlab block` (src/slewlab/block/platform.py)
export KLAYOUT_TECH_FILE = $(SLEWLAB_LYT)

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
