export PROCESS = ihp-sg13g2

# views, assembled by the project's Makefile under build/platform
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/yarrow_hv_site.lef
export ADDITIONAL_LEFS += $(filter-out $(SC_LEF) $(TECH_LEF),$(wildcard $(PLATFORM_DIR)/lef/*.lef))
export LIB_FILES = $(PLATFORM_DIR)/lib/yarrow_hv_typ.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

export PLACE_SITE = yarrow_hv_site
export TAP_CELL_NAME = tap_hv
export FILL_CELLS = fill_hv_4 fill_hv_2 fill_hv_1
export DONT_USE_CELLS = tap_hv fill_hv_1 fill_hv_2 fill_hv_4

# buffers and ties for clock-tree synthesis, the resizer and the netlist's constants
export TIEHI_CELL_AND_PORT = tiehi_hv HI
export TIELO_CELL_AND_PORT = tielo_hv LO
export MIN_BUF_CELL_AND_PORTS = buf_hv_1 A X
export CTS_BUF_LIST = buf_hv_4 buf_hv_1

# the netlist's own buffers, ties and spares stay (design review PR2)
export REMOVE_ABC_BUFFERS = 0
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# no antenna diode is drawn yet
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# USE_FILL is the flow's metal density fill; the fill cells come from FILL_CELLS
export USE_FILL = 0

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map

export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
