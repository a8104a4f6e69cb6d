# ARDEF block: ORFS design config (DESIGN_CONFIG=block/config.mk), platform sky130hd.
# The design is generated from the one cell list (block/gen_block.py, run by `make block`): every
# cell of the block gets at least four double-height instances, their bits one dual-edge counter
# (a loadable twisted-ring counter: two multiplexers a bit, whatever the number of bits).
# mk/block.mk passes the generated folder (ARDEF_BLOCK_SRC: Verilog and floorplan fragment), the
# views of our cells (ARDEF_CELL_LEFS, ARDEF_CELL_GDS), our merged tt Liberty (ARDEF_LIB_TT) and
# the names of every cell of our library (ARDEF_LIB_CELLS).
ARDEF_TOP      ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
$(foreach v,ARDEF_BLOCK_SRC ARDEF_CELL_LEFS ARDEF_CELL_GDS ARDEF_LIB_TT ARDEF_LIB_CELLS,$(if $($(v)),,\
  $(error block/config.mk: $(v) is not set (run the flow through `make block`, mk/block.mk))))

export DESIGN_NAME     = ardef_blk
export DESIGN_NICKNAME = ardef_blk
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ARDEF_BLOCK_SRC)/ardef_blk.v
export SDC_FILE      = $(ARDEF_TOP)/block/constraint.sdc

# our site LEF first: the cell LEFs name SITE ardef_sc_dbl
export ADDITIONAL_LEFS  = $(ARDEF_TOP)/tech/ardef_sc__sites.lef $(ARDEF_CELL_LEFS)
export ADDITIONAL_LIBS  = $(ARDEF_LIB_TT)
export ADDITIONAL_GDS   = $(ARDEF_CELL_GDS)
# double-height rows next to the platform's unithd rows
export ADDITIONAL_SITES = ardef_sc_dbl
# our cells are instantiated by the generated Verilog; never let yosys map ordinary flops onto one
export DONT_USE_CELLS  += $(ARDEF_LIB_CELLS)

# the flow repairs slews on the tt Liberty only; sign-off holds our input pins to max_transition
# 0.5 ns at ss too, where the kit's drivers are slower: their output transitions at ss_n40C_1v60
# are 1.5-2.2 times those at tt_025C_1v80 (buffers, mux2; 2.9 at the corners of some tables).
# A 60 % margin repairs to 0.2 ns at tt, 0.5 ns at up to 2.5 times (12 SET_B pins on one net
# reached 0.64 ns at ss without it)
export SLEW_MARGIN = 60
# floorplan: DIE_AREA and CORE_AREA from the generator (block/gen_block.tsv: the core keeps its
# width and grows in double-height rows; rails stay VGND on 5.44 um); CAP_MARGIN too: the flow
# repairs loads on the tt Liberty only, our pins' max_capacitance is lower at ss
include $(ARDEF_BLOCK_SRC)/ardef_blk.mk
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
