# ARDEF block: ORFS design config (DESIGN_CONFIG=block/config.mk), platform sky130hd.
# A 4-bit dual-edge counter on four double-height ardef_sc__tgdetbb_1 cells.
# Views of our cell default to the committed/built ones; mk/block.mk may point them elsewhere.
ARDEF_TOP      ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
ARDEF_CELL     := ardef_sc__tgdetbb_1
ARDEF_CELL_LEF ?= $(ARDEF_TOP)/cells/$(ARDEF_CELL)/$(ARDEF_CELL).lef
ARDEF_CELL_GDS ?= $(ARDEF_TOP)/build/cells/$(ARDEF_CELL)/$(ARDEF_CELL).gds
ARDEF_LIB_TT   ?= $(ARDEF_TOP)/lib/ardef_sc__tt_027C_1v80.lib

export DESIGN_NAME     = ardef_blk
export DESIGN_NICKNAME = ardef_blk
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ARDEF_TOP)/block/ardef_blk.v
export SDC_FILE      = $(ARDEF_TOP)/block/constraint.sdc

# our site LEF first: the cell LEF names SITE ardef_sc_dbl
export ADDITIONAL_LEFS  = $(ARDEF_TOP)/tech/ardef_sc__sites.lef $(ARDEF_CELL_LEF)
export ADDITIONAL_LIBS  = $(ARDEF_LIB_TT)
export ADDITIONAL_GDS   = $(ARDEF_CELL_GDS)
# double-height rows next to the platform's unithd rows
export ADDITIONAL_SITES = ardef_sc_dbl
# the cell is instantiated by hand; never let yosys map ordinary flops onto it
export DONT_USE_CELLS  += $(ARDEF_CELL)

# floorplan: core height 14 unithd rows = 7 double-height rows (rails stay VGND on 5.44 um)
export DIE_AREA  = 0 0 49.68 48.96
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.45
# port buffers: a plain buffer (the smallest by area is the delay cell clkdlybuf4s50_1)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# pdngen reads each followpin's net from row orientation and gets double-height rows
# wrong: take those rows out for pdngen and put them back afterwards (POST_PDN hook)
export PRE_PDN_TCL  = $(ARDEF_TOP)/block/pdn_rows_remove.tcl
export POST_PDN_TCL = $(ARDEF_TOP)/block/pdn_post.tcl

# every cell of our library sits under a met4 stripe, its via stacks on its rails (issue 5):
# the POST_PDN hook fixes them there before placement (block/place_stripes.tcl). The grid is
# the platform's (block/pdn.tcl sources its pdn.tcl) with one change: its taps sit under its
# met4 stripes (offset 13.57), which leaves no room for a whole stack inside a double-height
# cell; the offset moves by half the VDD-VSS stripe distance (13.57 / 2) to between the taps.
export PDN_TCL              = $(ARDEF_TOP)/block/pdn.tcl
export ARDEF_STRIPE_LAYER   = met4
export ARDEF_STRIPE_OFFSET  = 20.355
export ARDEF_STRIPE_MASTERS = ardef_sc__*

# RC of the flow's own final report: the tt corner's rule (the platform default is overridden)
override export RCX_RULES := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

export TNS_END_PERCENT = 100
export SYNTH_REPEATABLE_BUILD = 1
