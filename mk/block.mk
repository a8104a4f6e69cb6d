# ARDEF block (block/): ORFS flow of a 4-bit dual-edge counter on ardef_sc__tgdetbb_1
# (gate 10) and its sign-off; spec in block/spec.tsv (gate 15). Run folder BLOCK_RUN.
#   make block        ORFS flow, synthesis through route, fill and merged GDS
#   make block-rails  every cell's VGND/VPWR pins against the followpin under them
#   make block-sta    OpenSTA at tt (nom RC) and ss (max RC), setup and hold slack >= 0
#   make block-drc    Magic drc(full) and the kit's KLayout deck on the merged GDS, count 0
#   make block-lvs    Magic extraction of the merged GDS + netgen against the powered Verilog
#   make block-check  all four checks
# Our cell's views default to the committed/built ones; ARDEF_VIEWS_DIR=<dir> takes all of
# them (<cell>.lef/.gds/.spice, ardef_sc__<corner>.lib) from one folder (a stand-in).
.PHONY: block block-rails block-sta block-drc block-lvs block-check block-vars

BLOCK_DESIGN  := ardef_blk
BLOCK_CELL    := ardef_sc__tgdetbb_1
BLOCK_RUN     ?= $(BUILD)/block/run
override BLOCK_RUN := $(abspath $(BLOCK_RUN))
BLOCK_RES      = $(BLOCK_RUN)/results/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_GDS      = $(BLOCK_RES)/6_final.gds
BLOCK_ODB      = $(BLOCK_RES)/6_final.odb
NUM_CORES     ?= $(NPROC)
ifneq ($(ARDEF_VIEWS_DIR),)
ARDEF_CELL_LEF   ?= $(abspath $(ARDEF_VIEWS_DIR))/$(BLOCK_CELL).lef
ARDEF_CELL_GDS   ?= $(abspath $(ARDEF_VIEWS_DIR))/$(BLOCK_CELL).gds
ARDEF_CELL_SPICE ?= $(abspath $(ARDEF_VIEWS_DIR))/$(BLOCK_CELL).spice
ARDEF_LIB_DIR    ?= $(abspath $(ARDEF_VIEWS_DIR))
endif
ARDEF_CELL_LEF   ?= $(TOP)/cells/$(BLOCK_CELL)/$(BLOCK_CELL).lef
ARDEF_CELL_GDS   ?= $(BUILD)/cells/$(BLOCK_CELL)/$(BLOCK_CELL).gds
ARDEF_CELL_SPICE ?= $(TOP)/cells/$(BLOCK_CELL)/$(BLOCK_CELL).spice
ARDEF_LIB_DIR    ?= $(TOP)/lib
BLOCK_LIBS     = $(foreach c,$(CI_CORNERS),$(ARDEF_LIB_DIR)/ardef_sc__$(c).lib)
BLOCK_VIEWS    = $(ARDEF_CELL_LEF) $(ARDEF_CELL_GDS) $(ARDEF_CELL_SPICE) $(BLOCK_LIBS)
BLOCK_SRC      = $(addprefix $(TOP)/block/,config.mk ardef_blk.v constraint.sdc pdn_rows.tcl \
                   pdn_rows_remove.tcl pdn_rows_restore.tcl) $(TOP)/tech/ardef_sc__sites.lef
# run-folder environment of every tool: temp files stay in the run, abc needs TERM
BLOCK_ENV      = TMPDIR=$(BLOCK_RUN)/tmp XDG_RUNTIME_DIR=$(BLOCK_RUN)/tmp TERM=$${TERM:-xterm}
BLOCK_ORFS     = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(TOP)/block/config.mk \
                   WORK_HOME=$(BLOCK_RUN) FLOW_VARIANT=base NUM_CORES=$(NUM_CORES) ARDEF_TOP=$(TOP) \
                   ARDEF_CELL_LEF=$(ARDEF_CELL_LEF) ARDEF_CELL_GDS=$(ARDEF_CELL_GDS) \
                   ARDEF_LIB_TT=$(ARDEF_LIB_DIR)/ardef_sc__tt_027C_1v80.lib
OPENROAD      := openroad -no_init -exit
NETGEN        := netgen -batch

block: $(BLOCK_RUN)/block.done
block-check: block-rails block-sta block-drc block-lvs

# missing views stop here with their names (no rule of ours for them: the GDS is built by
# mk/layout.mk's rule when it is the default one; the others are committed files)
$(BLOCK_RUN)/views.ok: $(sort $(wildcard $(BLOCK_VIEWS)) $(ARDEF_CELL_GDS))
	@for f in $(BLOCK_VIEWS); do test -s $$f || { echo "error: block: view not found: $$f (build the cell, or set ARDEF_VIEWS_DIR)"; exit 1; }; done
	@mkdir -p $(@D); touch $@

# the whole ORFS flow from scratch (fixed inputs, fixed seeds); a log of each step in logs/
$(BLOCK_RUN)/block.done: $(BLOCK_SRC) $(BLOCK_RUN)/views.ok
	rm -rf $(addprefix $(BLOCK_RUN)/,logs objects reports results tmp) $@
	mkdir -p $(BLOCK_RUN)/tmp
	@echo "block: ORFS flow in $(BLOCK_RUN) on $(NUM_CORES) cores (log $(BLOCK_RUN)/flow.log)"
	@start=$$(date +%s); \
	env $(BLOCK_ENV) $(BLOCK_ORFS) > $(BLOCK_RUN)/flow.log 2>&1 || { tail -30 $(BLOCK_RUN)/flow.log; exit 1; }; \
	echo "flow_seconds $$(( $$(date +%s) - start )) cores $(NUM_CORES)" > $(BLOCK_RUN)/flow_time.txt
	@grep -h "Number of violations" $(BLOCK_RUN)/logs/sky130hd/$(BLOCK_DESIGN)/base/5_2_route.log | tail -1
	@grep -q "Number of violations = 0\." $(BLOCK_RUN)/logs/sky130hd/$(BLOCK_DESIGN)/base/5_2_route.log \
	  || { echo "error: block: detailed route left DRC violations"; exit 1; }
	test -s $(BLOCK_GDS)
	touch $@

block-rails: $(BLOCK_RUN)/block.done
	mkdir -p $(BLOCK_RUN)/rails
	ARDEF_ODB=$(BLOCK_ODB) ARDEF_DBL_SITES=ardef_sc_dbl ARDEF_MIN_DBL=4 ARDEF_RPT=$(BLOCK_RUN)/rails/rails.rpt \
	  $(BLOCK_ENV) $(OPENROAD) $(TOP)/block/check_rails.tcl > $(BLOCK_RUN)/rails/rails.log 2>&1 \
	  || { tail -5 $(BLOCK_RUN)/rails/rails.log; head -20 $(BLOCK_RUN)/rails/rails.rpt; exit 1; }
	@tail -1 $(BLOCK_RUN)/rails/rails.log

block-sta: $(BLOCK_RUN)/block.done $(TOP)/block/sta.tcl $(BLOCK_LIBS)
	ARDEF_ODB=$(BLOCK_ODB) ARDEF_SDC=$(TOP)/block/constraint.sdc ARDEF_LIB_DIR=$(ARDEF_LIB_DIR) \
	  ARDEF_OUT=$(BLOCK_RUN)/sta $(BLOCK_ENV) $(OPENROAD) $(TOP)/block/sta.tcl > $(BLOCK_RUN)/sta.log 2>&1 \
	  || { tail -15 $(BLOCK_RUN)/sta.log; exit 1; }
	@grep -v "^#" $(BLOCK_RUN)/sta/sta_summary.tsv

block-drc: $(BLOCK_RUN)/block.done
	mkdir -p $(BLOCK_RUN)/drc
	cd $(BLOCK_RUN)/drc && ARDEF_GDS=$(BLOCK_GDS) ARDEF_TOP_CELL=$(BLOCK_DESIGN) ARDEF_OUT=$(BLOCK_RUN)/drc \
	  $(BLOCK_ENV) $(MAGIC) $(TOP)/block/magic_drc.tcl </dev/null > $(BLOCK_RUN)/drc/magic.log 2>&1
	@awk '/^count /{n=$$2} END{print "magic drc(full) count", n; exit (n=="" || n!=0)}' $(BLOCK_RUN)/drc/magic_drc.rpt
	$(BLOCK_ENV) $(PYTHON_EXE) $(TOP)/block/klayout_drc.py --gds $(BLOCK_GDS) --top $(BLOCK_DESIGN) \
	  --out $(BLOCK_RUN)/drc --threads $(NUM_CORES)

block-lvs: $(BLOCK_RUN)/block.done
	rm -rf $(BLOCK_RUN)/lvs && mkdir -p $(BLOCK_RUN)/lvs
	ARDEF_ODB=$(BLOCK_ODB) ARDEF_OUT_V=$(BLOCK_RUN)/lvs/$(BLOCK_DESIGN)_pwr.v \
	  $(BLOCK_ENV) $(OPENROAD) $(TOP)/block/pwr_verilog.tcl > $(BLOCK_RUN)/lvs/pwr_verilog.log 2>&1
	ARDEF_GDS=$(BLOCK_GDS) ARDEF_TOP_CELL=$(BLOCK_DESIGN) ARDEF_OUT=$(BLOCK_RUN)/lvs \
	  $(BLOCK_ENV) $(MAGIC) $(TOP)/block/magic_extract.tcl </dev/null > $(BLOCK_RUN)/lvs/magic_extract.log 2>&1
	test -s $(BLOCK_RUN)/lvs/$(BLOCK_DESIGN)_lvs.spice
	ARDEF_LAYOUT=$(BLOCK_RUN)/lvs/$(BLOCK_DESIGN)_lvs.spice ARDEF_REF_V=$(BLOCK_RUN)/lvs/$(BLOCK_DESIGN)_pwr.v \
	  ARDEF_CELL_SPICE="$(ARDEF_CELL_SPICE)" ARDEF_TOP_CELL=$(BLOCK_DESIGN) ARDEF_OUT=$(BLOCK_RUN)/lvs \
	  $(BLOCK_ENV) $(NETGEN) source $(TOP)/block/lvs_netgen.tcl > $(BLOCK_RUN)/lvs/netgen.log 2>&1
	$(PYTHON_EXE) $(TOP)/block/lvs_verdict.py $(BLOCK_RUN)/lvs/lvs.rpt --summary $(BLOCK_RUN)/lvs/lvs_verdict.txt

# the settings the tests read (one per line, name=value)
block-vars:
	@echo "BLOCK_RUN=$(BLOCK_RUN)"; echo "BLOCK_RES=$(BLOCK_RES)"; echo "BLOCK_GDS=$(BLOCK_GDS)"
	@echo "BLOCK_ODB=$(BLOCK_ODB)"; echo "ARDEF_CELL_SPICE=$(ARDEF_CELL_SPICE)"
	@echo "ARDEF_LIB_DIR=$(ARDEF_LIB_DIR)"; echo "BLOCK_DESIGN=$(BLOCK_DESIGN)"
