# Characterization (char/): the library Liberty of every cell from ngspice, the kit's dfbbp_1 through
# the same bench, and the comparison report.
#   make liberty          characterize each cell of CELLS at each corner of CORNERS on its R+C netlist,
#                         one make target a cell and corner ($(CHAR_PARTS)/<cell>/ardef_sc__<corner>.lib),
#                         then merge them into $(CHAR_LIB)/ardef_sc__<corner>.lib: one library group,
#                         the cells in the order of cells/cells.tsv (char/merge_lib.py)
#   make liberty-install  copy the merged files over lib/ (a deliberate act; CI only compares); needs
#                         every cell of the list; then regenerates every cell's specify
#   make liberty-check    per cell (liberty-check-<cell>): regenerate, compare the cell with lib/ (every
#                         figure within 1 % or 0.5 ps), OpenSTA reads the merged file without warnings
#                         and shows every arc of every bit of the cell, its register edges with their
#                         data and output pins, and each bit's ff groups (char/sta_check.py), yosys
#                         maps no ordinary flop onto it (char/yosys_check.py),
#                         every output within max_transition at max_capacitance (char/limits.py),
#                         area = the cell's LEF SIZE (char/area_check.py); then, for the whole list,
#                         lib/ holds exactly the cells of the list and equals the merged files
#   make ref              extract sky130_fd_sc_hd__dfbbp_1 (R+C) from the kit's own layout
#   make figures          reports/figures.md (and .tsv): every cell of the list next to dfbbp_1 at the
#                         CI corners and ff_n40C_1v95; then the targets not met into reports/unmet.tsv
#   make targets-check    the unmet list holds exactly the targets (char/targets.tsv) not met, per cell
#   make sweep            reports/sweep.md: the same at tt -40 / 27 / 125 C
# CHAR_OUT holds the run (parts, merged files, run folders); char_netlist gives a cell's netlist
# (override with `char_netlist=<path with $(1) for the cell>`). CHAR_JOBS: ngspice processes of one
# characterization; by default the cores (NPROC) split over the make job slots (-jN) that the parts
# can use, so that the parts running together use NPROC processes in all.
.PHONY: liberty liberty-install liberty-check ref figures sweep targets-check

CHAR_OUT     ?= $(BUILD)/char
CHAR_LIB     ?= $(CHAR_OUT)/lib
CHAR_PARTS   ?= $(CHAR_OUT)/cells
char_netlist  = $(BUILD)/cells/$(1)/extract/$(1)_rc.spice
char_part     = $(CHAR_PARTS)/$(1)/ardef_sc__$(2).lib
char_libs     = $(foreach k,$(1),$(CHAR_LIB)/ardef_sc__$(k).lib)
# make job slots: -jN gives N, a bare -j every core, none 1; parts of one run: cells x corners
CHAR_J       := $(lastword $(filter -j%,$(MAKEFLAGS)))
CHAR_SLOTS   := $(if $(CHAR_J),$(or $(patsubst -j%,%,$(CHAR_J)),$(NPROC)),1)
CHAR_NPARTS  := $(words $(foreach c,$(CELLS),$(CORNERS)))
CHAR_JOBS    ?= $(shell s=$(CHAR_SLOTS); n=$(CHAR_NPARTS); [ $$n -lt $$s ] && s=$$n; [ $$s -lt 1 ] && s=1; \
                  j=$$(( $(NPROC) / s )); [ $$j -lt 1 ] && j=1; echo $$j)
# what a characterization reads (a change re-characterizes; the checkers and reports are not in it, nor
# cells/cells.tsv: a new row must not re-characterize the other cells; after changing a cell's edges,
# remove its parts)
CHAR_SRC     := $(addprefix $(TOP)/char/,characterize.py bench.py sim.py libwrite.py libparse.py limits.py \
                  settings.tsv cells.tsv bench.sp.tmpl) $(TOP)/tech/corners.tsv
CHAR_PY      := $(PYTHON_EXE) $(TOP)/char/characterize.py
CHAR_TOOL    := $(PYTHON_EXE) $(TOP)/char
REF_LIB      := $(BUILD)/ref/lib
SWEEP_CORNERS := tt_n40C_1v80 tt_027C_1v80 tt_125C_1v80
# figures.md: the CI corners and the fast-cold corner of the hold target (char/targets.tsv)
FIGURE_CORNERS := $(CI_CORNERS) ff_n40C_1v95
# the dfbbp_1 CLK->Q of the bench must agree with the kit's own Liberty within this (%)
KIT_CHECK_PCT ?= 10
CHAR_WHOLE   := $(if $(filter-out $(CELLS),$(KNOWN_CELLS)),,1)

# one cell ($1) at one corner ($2): its one-cell Liberty file (the cell's LEF gives the area)
define CHAR_PART
$(call char_part,$(1),$(2)): $(call char_netlist,$(1)) $(CHAR_SRC) $(wildcard $(TOP)/cells/$(1)/$(1).lef)
	$(CHAR_PY) --cell $(1) --corner $(2) --netlist $(call char_netlist,$(1)) --out $$@ \
	  --run-dir $(CHAR_OUT)/run/$(1)/$(2) --jobs $(CHAR_JOBS)
endef
$(foreach c,$(CELLS),$(foreach k,$(ALL_CORNERS),$(eval $(call CHAR_PART,$(c),$(k)))))

# the library file of a corner: the parts of CELLS merged (re-merged every run, so that it holds
# exactly the cells of this run; written only when its text changes)
.PHONY: char-force
$(CHAR_LIB)/ardef_sc__%.lib: $(foreach c,$(CELLS),$(call char_part,$(c),%)) char-force
	@$(CHAR_TOOL)/merge_lib.py --corner $* --out $@ $(filter %.lib,$^)

# the per-cell Liberty gate ($1): every check of the cell in the merged files of CORNERS
define CHAR_CHECK
.PHONY: liberty-check-$(1)
liberty-check-$(1): $(call char_libs,$(CORNERS))
	@rc=0; for k in $(CORNERS); do new=$(CHAR_LIB)/ardef_sc__$$$$k.lib; \
	  $(CHAR_TOOL)/compare_lib.py $(TOP)/lib/ardef_sc__$$$$k.lib $$$$new --cell $(1) || rc=1; \
	  $(CHAR_TOOL)/sta_check.py $$$$new --cell $(1) --run-dir $(CHAR_OUT)/sta/$(1)/$$$$k || rc=1; \
	  $(CHAR_TOOL)/yosys_check.py $$$$new --cell $(1) --run-dir $(CHAR_OUT)/yosys/$(1)/$$$$k || rc=1; \
	  $(CHAR_TOOL)/limits.py --cell $(1) $$$$new || rc=1; \
	  $(CHAR_TOOL)/area_check.py --cell $(1) $$$$new || rc=1; done; exit $$$$rc
	$(call gate_ok,liberty-check,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call CHAR_CHECK,$(c))))

liberty: $(call char_libs,$(CORNERS))

liberty-install: liberty
	@$(if $(CHAR_WHOLE),true,echo "error: liberty-install writes whole libraries: run it with every cell of \
	  cells/cells.tsv ($(KNOWN_CELLS)), not CELLS=$(CELLS)" >&2; exit 1)
	@mkdir -p $(TOP)/lib; for c in $(CORNERS); do $(CHAR_TOOL)/merge_lib.py --check-cells $(CHAR_LIB)/ardef_sc__$$c.lib \
	  && install -m 0644 $(CHAR_LIB)/ardef_sc__$$c.lib $(TOP)/lib/ardef_sc__$$c.lib \
	  && echo "installed lib/ardef_sc__$$c.lib" || exit 1; done
	@$(MAKE) --no-print-directory verilog-specify

# every cell's gate, then the library: lib/ holds exactly the cells of the list in its order; with the
# whole list, the merged files equal lib/ (a cell missing or extra named) and OpenSTA reads all corners
liberty-check: $(foreach c,$(CELLS),liberty-check-$(c))
	@rc=0; for k in $(CORNERS); do $(CHAR_TOOL)/merge_lib.py --check-cells $(TOP)/lib/ardef_sc__$$k.lib || rc=1; \
	  $(if $(CHAR_WHOLE),$(CHAR_TOOL)/compare_lib.py $(TOP)/lib/ardef_sc__$$k.lib $(CHAR_LIB)/ardef_sc__$$k.lib || rc=1;) \
	  done; $(if $(CHAR_WHOLE),$(CHAR_TOOL)/sta_check.py --corners $(call char_libs,$(CORNERS)) \
	  --run-dir $(CHAR_OUT)/sta/corners || rc=1;,echo "liberty-check: CELLS=$(CELLS): the whole-file comparison \
	  needs every cell of the list";) exit $$rc

ref: $(REF_NETLIST)

$(REF_NETLIST): $(TOP)/layout/extract.tcl
	@ARDEF_CELL=$(REF_CELL) ARDEF_IN=$(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/mag ARDEF_OUT=$(REF_DIR) \
	  $(TOP)/layout/run_magic.sh $(TOP)/layout/extract.tcl $(REF_DIR)/extract.log ARDEF-EXTRACT-OK \
	  && echo "extracted $(REF_CELL) from the kit layout"

$(REF_LIB)/ardef_ref__%.lib: $(REF_NETLIST) $(CHAR_SRC)
	$(CHAR_PY) --cell $(REF_CELL) --corner $* --netlist $(REF_NETLIST) --out $@ --lib-name ardef_ref__$* \
	  --run-dir $(BUILD)/ref/char/$* --jobs $(CHAR_JOBS)

# the reports hold every cell of the list (figures.py refuses a merged file without one)
figures: $(call char_libs,$(FIGURE_CORNERS)) $(foreach c,$(FIGURE_CORNERS),$(REF_LIB)/ardef_ref__$(c).lib)
	$(CHAR_TOOL)/figures.py --ours $(CHAR_LIB) --ref $(REF_LIB) --corners $(FIGURE_CORNERS) \
	  --out $(TOP)/reports/figures.md --tsv $(TOP)/reports/figures.tsv --kit-check $(KIT_CHECK_PCT) \
	  --title "ARDEF figures: the cells of cells/cells.tsv and sky130_fd_sc_hd__dfbbp_1 at the CI corners and ff -40 C"
	$(CHAR_TOOL)/targets.py update

# the design targets (char/targets.tsv) against reports/figures.tsv: the unmet list holds the misses
define CHAR_TARGETS
.PHONY: targets-check-$(1)
targets-check-$(1):
	$(CHAR_TOOL)/targets.py check --cell $(1)
	$(call gate_ok,targets-check,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call CHAR_TARGETS,$(c))))

targets-check: $(foreach c,$(CELLS),targets-check-$(c))
	$(CHAR_TOOL)/targets.py check

sweep: $(call char_libs,$(SWEEP_CORNERS)) $(foreach c,$(SWEEP_CORNERS),$(REF_LIB)/ardef_ref__$(c).lib)
	$(CHAR_TOOL)/figures.py --ours $(CHAR_LIB) --ref $(REF_LIB) --corners $(SWEEP_CORNERS) \
	  --out $(TOP)/reports/sweep.md \
	  --title "ARDEF temperature sweep: the cells of cells/cells.tsv and sky130_fd_sc_hd__dfbbp_1 at tt, 1.80 V"
