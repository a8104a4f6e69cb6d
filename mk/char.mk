# Characterization (char/): Liberty of our cell from ngspice, the kit's dfbbp_1 through the same
# bench, and the comparison report.
#   make liberty          regenerate $(BUILD)/char/lib/ardef_sc__<corner>.lib for CORNERS (R+C netlist)
#   make liberty-install  copy the regenerated files over lib/ (a deliberate act; CI only compares)
#   make liberty-check    regenerate, then compare with lib/ (every figure within 1 % or 0.5 ps),
#                         check the new files with OpenSTA (char/sta_check.py) and check every
#                         output's max_transition at its max_capacitance (char/limits.py)
#   make ref              extract sky130_fd_sc_hd__dfbbp_1 (R+C) from the kit's own layout
#   make figures          reports/figures.md (and .tsv): ours next to dfbbp_1 at the CI corners and
#                         ff_n40C_1v95; then the targets not met into reports/unmet.tsv
#   make targets-check    the unmet list holds exactly the targets (char/targets.tsv) not met
#   make sweep            reports/sweep.md: the same at tt -40 / 27 / 125 C
# CHAR_NETLIST picks the netlist (default: the R+C extraction; the hand schematic for trials);
# CHAR_JOBS ngspice processes run at once (default: all cores).
.PHONY: liberty liberty-install liberty-check ref figures sweep targets-check

CHAR_CELL    ?= $(firstword $(CELLS))
CHAR_NETLIST ?= $(BUILD)/cells/$(CHAR_CELL)/extract/$(CHAR_CELL)_rc.spice
CHAR_JOBS    ?= $(NPROC)
CHAR_LIB     := $(BUILD)/char/lib
CHAR_SRC     := $(wildcard $(TOP)/char/*.py $(TOP)/char/*.tsv $(TOP)/char/*.tmpl) $(TOP)/tech/corners.tsv
CHAR_PY      := $(PYTHON_EXE) $(TOP)/char/characterize.py
REF_CELL     := sky130_fd_sc_hd__dfbbp_1
REF_DIR      := $(BUILD)/ref/$(REF_CELL)
REF_NETLIST  := $(REF_DIR)/$(REF_CELL)_rc.spice
REF_LIB      := $(BUILD)/ref/lib
SWEEP_CORNERS := tt_n40C_1v80 tt_027C_1v80 tt_125C_1v80
# figures.md: the CI corners and the fast-cold corner of the hold target (char/targets.tsv)
FIGURE_CORNERS := $(CI_CORNERS) ff_n40C_1v95
# the dfbbp_1 CLK->Q of the bench must agree with the kit's own Liberty within this (%)
KIT_CHECK_PCT ?= 10

$(CHAR_LIB)/ardef_sc__%.lib: $(CHAR_NETLIST) $(CHAR_SRC)
	$(CHAR_PY) --cell $(CHAR_CELL) --corner $* --netlist $(CHAR_NETLIST) --out $@ \
	  --run-dir $(BUILD)/char/$(CHAR_CELL)/$* --jobs $(CHAR_JOBS)

$(REF_NETLIST): $(TOP)/layout/extract.tcl
	@ARDEF_CELL=$(REF_CELL) ARDEF_IN=$(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/mag ARDEF_OUT=$(REF_DIR) \
	  $(TOP)/layout/run_magic.sh $(TOP)/layout/extract.tcl $(REF_DIR)/extract.log ARDEF-EXTRACT-OK \
	  && echo "extracted $(REF_CELL) from the kit layout"

$(REF_LIB)/ardef_ref__%.lib: $(REF_NETLIST) $(CHAR_SRC)
	$(CHAR_PY) --cell $(REF_CELL) --corner $* --netlist $(REF_NETLIST) --out $@ --lib-name ardef_ref__$* \
	  --run-dir $(BUILD)/ref/char/$* --jobs $(CHAR_JOBS)

liberty: $(foreach c,$(CORNERS),$(CHAR_LIB)/ardef_sc__$(c).lib)

liberty-install: liberty
	@mkdir -p $(TOP)/lib; for c in $(CORNERS); do install -m 0644 $(CHAR_LIB)/ardef_sc__$$c.lib $(TOP)/lib/ardef_sc__$$c.lib \
	  && echo "installed lib/ardef_sc__$$c.lib"; done
	@$(MAKE) --no-print-directory verilog-specify

liberty-check: liberty
	@rc=0; for c in $(CORNERS); do $(PYTHON_EXE) $(TOP)/char/compare_lib.py $(TOP)/lib/ardef_sc__$$c.lib \
	  $(CHAR_LIB)/ardef_sc__$$c.lib || rc=1; $(PYTHON_EXE) $(TOP)/char/sta_check.py $(CHAR_LIB)/ardef_sc__$$c.lib \
	  --cell $(CHAR_CELL) --run-dir $(BUILD)/char/sta/$$c || rc=1; \
	  $(PYTHON_EXE) $(TOP)/char/limits.py $(CHAR_LIB)/ardef_sc__$$c.lib || rc=1; done; exit $$rc

ref: $(REF_NETLIST)

figures: $(foreach c,$(FIGURE_CORNERS),$(CHAR_LIB)/ardef_sc__$(c).lib $(REF_LIB)/ardef_ref__$(c).lib)
	$(PYTHON_EXE) $(TOP)/char/figures.py --ours $(CHAR_LIB) --ref $(REF_LIB) --corners $(FIGURE_CORNERS) \
	  --out $(TOP)/reports/figures.md --tsv $(TOP)/reports/figures.tsv --kit-check $(KIT_CHECK_PCT) \
	  --title "ARDEF figures: ardef_sc__tgdetbb_1 and sky130_fd_sc_hd__dfbbp_1 at the CI corners and ff -40 C"
	$(PYTHON_EXE) $(TOP)/char/targets.py update

# the design targets (char/targets.tsv) against reports/figures.tsv: the unmet list holds the misses
targets-check:
	$(PYTHON_EXE) $(TOP)/char/targets.py check

sweep: $(foreach c,$(SWEEP_CORNERS),$(CHAR_LIB)/ardef_sc__$(c).lib $(REF_LIB)/ardef_ref__$(c).lib)
	$(PYTHON_EXE) $(TOP)/char/figures.py --ours $(CHAR_LIB) --ref $(REF_LIB) --corners $(SWEEP_CORNERS) \
	  --out $(TOP)/reports/sweep.md \
	  --title "ARDEF temperature sweep: ardef_sc__tgdetbb_1 and sky130_fd_sc_hd__dfbbp_1 at tt, 1.80 V"
