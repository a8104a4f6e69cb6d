# ARDEF block (block/): ORFS flow of one dual-edge counter over every cell of CELLS (gate 10) and
# its sign-off; spec in block/spec.tsv (gate 15). Run folder BLOCK_RUN.
#   make block        generate the design (block/gen_block.py: each cell BLOCK_MIN_CELLS times),
#                     ORFS flow, synthesis through route, fill and merged GDS
#   make block-rails  every cell's VGND/VPWR pins against the followpin under them
#   make block-stripes every cell of our library under a met4 stripe, via stacks on its rails,
#                     each cell of CELLS at least BLOCK_MIN_CELLS times
#   make block-sta    OpenSTA at tt (nom RC) and ss (max RC), setup and hold slack >= 0
#   make block-drc    Magic drc(full) and the kit's KLayout deck on the merged GDS, count 0
#   make block-lvs    Magic extraction of the merged GDS + netgen against the powered Verilog
#   make block-check  all five checks
#   make block-damage-lvs  failing case, for each cell: the cell with met2 straps across its
#                     middle rail, swapped into the merged GDS, must fail block LVS (alone it matches)
# Each gate that passed records itself for every cell of the block (gate_ok, mk/config.mk).
# Our cells' views default to the committed/built ones; ARDEF_VIEWS_DIR=<dir> takes all of
# them (<cell>.lef/.gds/.spice, ardef_sc__<corner>.lib) from one folder (a stand-in);
# ARDEF_LIB_DIR=<dir> alone takes the Liberty files from a folder.
.PHONY: block block-rails block-stripes block-sta block-drc block-lvs block-check block-vars \
        block-damage-lvs FORCE_BLOCK_GEN

BLOCK_DESIGN  := ardef_blk
BLOCK_CELLS   := $(CELLS)
BLOCK_MIN_CELLS := 4
BLOCK_RUN     ?= $(BUILD)/block/run
override BLOCK_RUN := $(abspath $(BLOCK_RUN))
BLOCK_RES      = $(BLOCK_RUN)/results/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_GDS      = $(BLOCK_RES)/6_final.gds
BLOCK_ODB      = $(BLOCK_RES)/6_final.odb
NUM_CORES     ?= $(NPROC)
# the generated design: Verilog, floorplan fragment, instance list
BLOCK_SRCDIR   = $(BLOCK_RUN)/src
BLOCK_GEN      = $(addprefix $(BLOCK_SRCDIR)/$(BLOCK_DESIGN),.v .mk .tsv)
BLOCK_LIST     = $(BLOCK_SRCDIR)/$(BLOCK_DESIGN).tsv
ifneq ($(ARDEF_VIEWS_DIR),)
block_view       = $(abspath $(ARDEF_VIEWS_DIR))/$(1).$(2)
ARDEF_LIB_DIR   ?= $(abspath $(ARDEF_VIEWS_DIR))
BLOCK_GEN_VIEWS  = --views-dir $(abspath $(ARDEF_VIEWS_DIR))
else
block_view       = $(if $(filter gds,$(2)),$(BUILD)/cells/$(1)/$(1).gds,$(TOP)/cells/$(1)/$(1).$(2))
endif
ARDEF_LIB_DIR   ?= $(TOP)/lib
override ARDEF_LIB_DIR := $(abspath $(ARDEF_LIB_DIR))
ARDEF_CELL_LEFS  = $(foreach c,$(BLOCK_CELLS),$(call block_view,$(c),lef))
ARDEF_CELL_GDS   = $(foreach c,$(BLOCK_CELLS),$(call block_view,$(c),gds))
ARDEF_CELL_SPICE = $(foreach c,$(BLOCK_CELLS),$(call block_view,$(c),spice))
BLOCK_LIBS     = $(foreach c,$(CI_CORNERS),$(ARDEF_LIB_DIR)/ardef_sc__$(c).lib)
BLOCK_VIEWS    = $(ARDEF_CELL_LEFS) $(ARDEF_CELL_GDS) $(ARDEF_CELL_SPICE) $(BLOCK_LIBS)
BLOCK_SRC      = $(addprefix $(TOP)/block/,config.mk constraint.sdc pdn_rows.tcl \
                   pdn_rows_remove.tcl pdn_post.tcl pdn.tcl \
                   place_stripes.tcl odb_common.tcl) $(TOP)/tech/ardef_sc__sites.lef
# the flow's Makefile runs its steps one at a time (-j1: under the caller's -jN its side-effect
# targets race, 'No rule to make target 2_1_floorplan.sdc'); NUM_CORES sets the tools' threads
# run-folder environment of every tool: temp files stay in the run, abc needs TERM
BLOCK_ENV      = TMPDIR=$(BLOCK_RUN)/tmp XDG_RUNTIME_DIR=$(BLOCK_RUN)/tmp TERM=$${TERM:-xterm}
BLOCK_ORFS     = $(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(TOP)/block/config.mk \
                   WORK_HOME=$(BLOCK_RUN) FLOW_VARIANT=base NUM_CORES=$(NUM_CORES) ARDEF_TOP=$(TOP) \
                   ARDEF_BLOCK_SRC=$(BLOCK_SRCDIR) ARDEF_CELL_LEFS='$(ARDEF_CELL_LEFS)' \
                   ARDEF_CELL_GDS='$(ARDEF_CELL_GDS)' ARDEF_LIB_CELLS='$(KNOWN_CELLS)' \
                   ARDEF_LIB_TT=$(ARDEF_LIB_DIR)/ardef_sc__tt_027C_1v80.lib
OPENROAD      := openroad -no_init -exit
# the stripe settings of the flow (block/config.mk) for the stripe check
block_cfg      = $(strip $(shell sed -n 's/^export $(1) *= *//p' $(TOP)/block/config.mk))
BLOCK_STRIPE_LAYER := $(call block_cfg,ARDEF_STRIPE_LAYER)
BLOCK_MASTERS      := $(call block_cfg,ARDEF_STRIPE_MASTERS)
BLOCK_DMG      = $(BLOCK_RUN)/damage
NETGEN        := netgen -batch
# a gate that passed records itself for every cell of the block (one gate_ok line each)
define block_nl


endef
block_ok       = $(foreach c,$(BLOCK_CELLS),$(call gate_ok,$(1),$(c))$(block_nl))

block: $(BLOCK_RUN)/block.done
	$(call block_ok,block)
block-check: block-rails block-stripes block-sta block-drc block-lvs
block-damage-lvs: $(addprefix block-damage-lvs-,$(BLOCK_CELLS))

# the design from the cell list: rewritten only when its text changes (the generator runs each time)
$(BLOCK_GEN) &: FORCE_BLOCK_GEN
	@mkdir -p $(BLOCK_SRCDIR)
	@$(PYTHON_EXE) $(TOP)/block/gen_block.py --out $(BLOCK_SRCDIR) --design $(BLOCK_DESIGN) \
	  --cells $(BLOCK_CELLS) --min-cells $(BLOCK_MIN_CELLS) $(BLOCK_GEN_VIEWS) \
	  --flow-lib $(ARDEF_LIB_DIR)/ardef_sc__tt_027C_1v80.lib --check-libs $(BLOCK_LIBS) | tail -1
FORCE_BLOCK_GEN:

# missing views stop here with their names (no rule of ours for them: the GDS is built by
# mk/layout.mk's rule when it is the default one; the others are committed files)
$(BLOCK_RUN)/views.ok: $(sort $(wildcard $(BLOCK_VIEWS)) $(ARDEF_CELL_GDS))
	@for f in $(BLOCK_VIEWS); do test -s $$f || { echo "error: block: view not found: $$f (build the cell, or set ARDEF_VIEWS_DIR)"; exit 1; }; done
	@mkdir -p $(@D); touch $@

# the whole ORFS flow from scratch (fixed inputs, fixed seeds); a log of each step in logs/
$(BLOCK_RUN)/block.done: $(BLOCK_SRC) $(BLOCK_RUN)/views.ok $(BLOCK_GEN)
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

# every instance of ours (the generated list) must be among the double-height cells on their rails
block-rails: $(BLOCK_RUN)/block.done
	mkdir -p $(BLOCK_RUN)/rails
	n=$$(sed -n 's/^# instances //p' $(BLOCK_LIST)); test -n "$$n" || { echo "error: block: no instance count in $(BLOCK_LIST)"; exit 1; }; \
	ARDEF_ODB=$(BLOCK_ODB) ARDEF_DBL_SITES=ardef_sc_dbl ARDEF_MIN_DBL=$$n ARDEF_RPT=$(BLOCK_RUN)/rails/rails.rpt \
	  $(BLOCK_ENV) $(OPENROAD) $(TOP)/block/check_rails.tcl > $(BLOCK_RUN)/rails/rails.log 2>&1 \
	  || { tail -5 $(BLOCK_RUN)/rails/rails.log; head -20 $(BLOCK_RUN)/rails/rails.rpt; exit 1; }
	@tail -1 $(BLOCK_RUN)/rails/rails.log
	$(call block_ok,block-rails)

block-stripes: $(BLOCK_RUN)/block.done
	mkdir -p $(BLOCK_RUN)/stripes
	ARDEF_ODB=$(BLOCK_ODB) ARDEF_MASTERS='$(BLOCK_MASTERS)' ARDEF_STRIPE_LAYER=$(BLOCK_STRIPE_LAYER) \
	  ARDEF_CELLS='$(BLOCK_CELLS)' ARDEF_MIN_CELLS=$(BLOCK_MIN_CELLS) ARDEF_RPT=$(BLOCK_RUN)/stripes/stripes.rpt \
	  $(BLOCK_ENV) $(OPENROAD) $(TOP)/block/check_stripes.tcl > $(BLOCK_RUN)/stripes/stripes.log 2>&1 \
	  || { tail -5 $(BLOCK_RUN)/stripes/stripes.log; head -20 $(BLOCK_RUN)/stripes/stripes.rpt; exit 1; }
	@tail -1 $(BLOCK_RUN)/stripes/stripes.log
	$(call block_ok,block-stripes)

block-sta: $(BLOCK_RUN)/block.done $(TOP)/block/sta.tcl $(BLOCK_LIBS)
	ARDEF_ODB=$(BLOCK_ODB) ARDEF_SDC=$(TOP)/block/constraint.sdc ARDEF_LIB_DIR=$(ARDEF_LIB_DIR) \
	  ARDEF_OUT=$(BLOCK_RUN)/sta $(BLOCK_ENV) $(OPENROAD) $(TOP)/block/sta.tcl > $(BLOCK_RUN)/sta.log 2>&1 \
	  || { tail -15 $(BLOCK_RUN)/sta.log; exit 1; }
	@grep -v "^#" $(BLOCK_RUN)/sta/sta_summary.tsv
	$(call block_ok,block-sta)

block-drc: $(BLOCK_RUN)/block.done
	mkdir -p $(BLOCK_RUN)/drc
	cd $(BLOCK_RUN)/drc && ARDEF_GDS=$(BLOCK_GDS) ARDEF_TOP_CELL=$(BLOCK_DESIGN) ARDEF_OUT=$(BLOCK_RUN)/drc \
	  $(BLOCK_ENV) $(MAGIC) $(TOP)/block/magic_drc.tcl </dev/null > $(BLOCK_RUN)/drc/magic.log 2>&1
	@awk '/^count /{n=$$2} END{print "magic drc(full) count", n; exit (n=="" || n!=0)}' $(BLOCK_RUN)/drc/magic_drc.rpt
	$(BLOCK_ENV) $(PYTHON_EXE) $(TOP)/block/klayout_drc.py --gds $(BLOCK_GDS) --top $(BLOCK_DESIGN) \
	  --out $(BLOCK_RUN)/drc --threads $(NUM_CORES)
	$(call block_ok,block-drc)

# LVS against the powered Verilog, every cell of the block by its reference schematic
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
	$(call block_ok,block-lvs)

# straps where the stacks land in one cell ($1): the stripes' x range in cell coordinates (R0), all
# its covered instances together (each has the whole stripe inside it, not always centred: block/place_stripes.tcl)
BLOCK_DMG_WINDOW = awk -v cell=$(1) '/^dbu_per_um / { u = $$2 } \
  /^COVERED/ && $$3 == cell { s = $$0; sub(/.*stripe \{/, "", s); split(s, a, /[ }]/); \
  b = $$0; sub(/.*box \{/, "", b); split(b, c, /[ }]/); x0 = (a[1] - c[1]) / u; x1 = (a[3] - c[1]) / u; \
  if (n++ == 0 || x0 < lo) lo = x0; if (n == 1 || x1 > hi) hi = x1 } \
  END { if (!n) exit 1; print lo, hi }' $(BLOCK_RUN)/stripes/stripes.rpt

# the failing case of one cell of the block (block-damage-lvs-<cell>): its copy with met2 straps
# across its middle rail where the stacks land matches its schematic alone (the cell gate's own
# extraction, layout/extract.tcl, which keeps a cell's internal labels out of its ports; pins by name,
# KLayout wrote the copy and keeps no port order); swapped into the merged
# GDS (every other cell as it is), block LVS must fail
block-damage-lvs-%: block-stripes
	$(if $(filter $*,$(BLOCK_CELLS)),,$(error block-damage-lvs: '$*' is not a cell of the block (cells: $(BLOCK_CELLS))))
	rm -rf $(BLOCK_DMG)/$* && mkdir -p $(BLOCK_DMG)/$*/cell
	@win=$$($(call BLOCK_DMG_WINDOW,$*)) || { echo "error: block: no covered instance of $* in stripes.rpt"; exit 1; }; \
	  echo "block-damage-lvs: straps within x $$win um of $*"; \
	  $(PYTHON_EXE) $(TOP)/checks/damage_straps.py --gds $(call block_view,$*,gds) --cell $* \
	    --out $(BLOCK_DMG)/$*/$*.gds --within $$win > $(BLOCK_DMG)/$*/straps.txt || exit 1
	@tail -1 $(BLOCK_DMG)/$*/straps.txt
	ARDEF_CELL=$* ARDEF_IN=$(BLOCK_DMG)/$*/$*.gds ARDEF_OUT=$(BLOCK_DMG)/$*/cell $(BLOCK_ENV) \
	  $(TOP)/layout/run_magic.sh $(TOP)/layout/extract.tcl $(BLOCK_DMG)/$*/cell/extract.log ARDEF-EXTRACT-OK
	$(TOP)/checks/lvs.sh $(BLOCK_DMG)/$*/cell/$*_lvs.spice $(call block_view,$*,spice) $* $(BLOCK_DMG)/$*/cell/lvs by-name
	$(PYTHON_EXE) $(TOP)/block/swap_cell_gds.py --gds $(BLOCK_GDS) --cell $* \
	  --cell-gds $(BLOCK_DMG)/$*/$*.gds --out $(BLOCK_DMG)/$*/$(BLOCK_DESIGN).gds
	ARDEF_ODB=$(BLOCK_ODB) ARDEF_OUT_V=$(BLOCK_DMG)/$*/$(BLOCK_DESIGN)_pwr.v \
	  $(BLOCK_ENV) $(OPENROAD) $(TOP)/block/pwr_verilog.tcl > $(BLOCK_DMG)/$*/pwr_verilog.log 2>&1
	ARDEF_GDS=$(BLOCK_DMG)/$*/$(BLOCK_DESIGN).gds ARDEF_TOP_CELL=$(BLOCK_DESIGN) ARDEF_OUT=$(BLOCK_DMG)/$* \
	  $(BLOCK_ENV) $(MAGIC) $(TOP)/block/magic_extract.tcl </dev/null > $(BLOCK_DMG)/$*/magic_extract.log 2>&1
	test -s $(BLOCK_DMG)/$*/$(BLOCK_DESIGN)_lvs.spice
	ARDEF_LAYOUT=$(BLOCK_DMG)/$*/$(BLOCK_DESIGN)_lvs.spice ARDEF_REF_V=$(BLOCK_DMG)/$*/$(BLOCK_DESIGN)_pwr.v \
	  ARDEF_CELL_SPICE="$(ARDEF_CELL_SPICE)" ARDEF_TOP_CELL=$(BLOCK_DESIGN) ARDEF_OUT=$(BLOCK_DMG)/$* \
	  $(BLOCK_ENV) $(NETGEN) source $(TOP)/block/lvs_netgen.tcl > $(BLOCK_DMG)/$*/netgen.log 2>&1
	@grep -q "^Final result:" $(BLOCK_DMG)/$*/lvs.rpt || { echo "error: block: netgen did not finish (see $(BLOCK_DMG)/$*)"; exit 1; }
	@$(PYTHON_EXE) $(TOP)/block/lvs_verdict.py $(BLOCK_DMG)/$*/lvs.rpt --summary $(BLOCK_DMG)/$*/lvs_verdict.txt; \
	  test $$? -eq 1 || { echo "error: block: LVS passed with met2 straps in $* under the grid's stacks (see $(BLOCK_DMG)/$*)"; exit 1; }
	@echo "block-damage-lvs: $* caught (block LVS fails with the strapped cell)"
	$(call gate_ok,block-damage-lvs,$*)

# the settings the tests read (one per line, name=value; lists space-separated, in BLOCK_CELLS order)
block-vars:
	@echo "BLOCK_RUN=$(BLOCK_RUN)"; echo "BLOCK_RES=$(BLOCK_RES)"; echo "BLOCK_GDS=$(BLOCK_GDS)"
	@echo "BLOCK_ODB=$(BLOCK_ODB)"; echo "ARDEF_CELL_SPICE=$(ARDEF_CELL_SPICE)"
	@echo "ARDEF_LIB_DIR=$(ARDEF_LIB_DIR)"; echo "BLOCK_DESIGN=$(BLOCK_DESIGN)"
	@echo "ARDEF_CELL_GDS=$(ARDEF_CELL_GDS)"; echo "BLOCK_STRIPE_LAYER=$(BLOCK_STRIPE_LAYER)"
	@echo "BLOCK_MASTERS=$(BLOCK_MASTERS)"; echo "BLOCK_MIN_CELLS=$(BLOCK_MIN_CELLS)"
	@echo "BLOCK_CELLS=$(BLOCK_CELLS)"; echo "BLOCK_LIST=$(BLOCK_LIST)"; echo "GATE_DIR=$(GATE_DIR)"
