# ARDEF benches, per cell of CELLS: Verilog specify (generate / check against the library Liberty),
# Verilog-vs-ngspice compare, independent Liberty check. Netlist: bench_netlist (default the cell's
# RC extraction, built by `make extract`); Liberty: lib/ardef_sc__<corner>.lib (the merged library,
# committed; BENCH_LIBDIR overrides the folder).
#   make verilog-specify   regenerate cells/<cell>/<cell>.specify.vh of each cell from $(SPECIFY_LIB)
#   make verilog-check     each cell's committed specify agrees with $(SPECIFY_LIB) (exit 1 if not)
#   make vcompare          each cell's model vs ngspice at $(CORNERS)  -> build/vcompare/<cell>/report.txt
#   make indep             independent check of each cell in each corner's Liberty
#                                                                -> build/indep/<cell>/<corner>/report.txt
# Pin-aware: a multi-bit cell (pins D0/Q0, D1/Q1 ...) is specified, compared and re-measured on every
# bit (bits from its Liberty's and netlist's pins, ardef_common.pin_roles); nothing here names a cell.
# Each per-cell gate is a target of its own (verilog-check-<cell>, vcompare-<cell>, indep-<cell>) that
# records its pass (gate_ok). BENCH_JOBS: ngspice processes of one indep run; by default the cores
# split over the make job slots (-jN) that the cells can use.
.PHONY: verilog-specify verilog-check vcompare indep

bench_netlist  = $(BUILD)/cells/$(1)/extract/$(1)_rc.spice
BENCH_LIBDIR  ?= $(TOP)/lib
SPECIFY_LIB   ?= $(BENCH_LIBDIR)/ardef_sc__tt_027C_1v80.lib
specify_vh     = $(TOP)/cells/$(1)/$(1).specify.vh
BENCH_EMPTY   :=
BENCH_COMMA   := ,
BENCH_CORNERS := $(subst $(BENCH_EMPTY) $(BENCH_EMPTY),$(BENCH_COMMA),$(strip $(CORNERS)))
BENCH_PY      := cd $(TOP) && $(PYTHON_EXE)
BENCH_J       := $(lastword $(filter -j%,$(MAKEFLAGS)))
BENCH_SLOTS   := $(if $(BENCH_J),$(or $(patsubst -j%,%,$(BENCH_J)),$(NPROC)),1)
BENCH_JOBS    ?= $(shell s=$(BENCH_SLOTS); n=$(words $(CELLS)); [ $$n -lt $$s ] && s=$$n; [ $$s -lt 1 ] && s=1; \
                   j=$$(( $(NPROC) / s )); [ $$j -lt 1 ] && j=1; echo $$j)

# the benches of one cell ($1)
define BENCH_CELL
.PHONY: verilog-specify-$(1) verilog-check-$(1) vcompare-$(1) indep-$(1)
verilog-specify-$(1):
	$(BENCH_PY) benches/verilog/gen_specify.py --lib $(SPECIFY_LIB) --cell $(1) --out $(call specify_vh,$(1))

verilog-check-$(1):
	$(BENCH_PY) benches/verilog/gen_specify.py --lib $(SPECIFY_LIB) --cell $(1) --check $(call specify_vh,$(1))
	$(call gate_ok,verilog-check,$(1))

# without a generated specify file the model runs functional (zero delay); the compare is of levels
vcompare-$(1): $(call bench_netlist,$(1))
	$(BENCH_PY) benches/vcompare/vcompare.py --cell $(1) --netlist $(call bench_netlist,$(1)) \
	  --corners $(BENCH_CORNERS) --run $(BUILD)/vcompare/$(1) $(if $(wildcard $(call specify_vh,$(1))),,--functional)
	$(call gate_ok,vcompare,$(1))

# one corner after the other; every corner runs, then exit 1 if any failed
indep-$(1): $(call bench_netlist,$(1))
	@st=0; for c in $(CORNERS); do \
	  $(BENCH_PY) benches/indep/indep.py --lib $(BENCH_LIBDIR)/ardef_sc__$$$$c.lib --cell $(1) --corner $$$$c \
	    --netlist $(call bench_netlist,$(1)) --run $(BUILD)/indep/$(1)/$$$$c --full --jobs $(BENCH_JOBS) || st=1; \
	done; exit $$$$st
	$(call gate_ok,indep,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call BENCH_CELL,$(c))))

verilog-specify: $(foreach c,$(CELLS),verilog-specify-$(c))
verilog-check:   $(foreach c,$(CELLS),verilog-check-$(c))
vcompare:        $(foreach c,$(CELLS),vcompare-$(c))
indep:           $(foreach c,$(CELLS),indep-$(c))

# The reported figures against an independent simulation (benches/indep/figcheck.py): every column
# (cell, corner) of the figure reports - figures.md (CI corners and ff -40 C), sweep.md (tt -40 / 27 /
# 125 C) and figures.tsv - re-measured on the cell's R+C extraction and judged, figure by figure.
# figures-check-<cell> takes the cell's columns (and records its gate); figures-check-ref the columns
# of the kit's dfbbp_1 (extracted from the kit's layout: make ref); figures-check all of them at once.
# Measurements and report: $(FIGCHECK_RUN)/<cell>/<corner>/measured.json, $(FIGCHECK_RUN)/<cell>.report.txt
# (figures-check: $(FIGCHECK_RUN)/report.txt). A column the independent Liberty check measured
# (build/indep, the CI corners) on the same netlist takes its constraints, energy and leakage from there.
.PHONY: figures-check figures-check-ref
FIGCHECK_RUN  ?= $(BUILD)/figcheck
FIGCHECK_ARGS := --report $(TOP)/reports/figures.md --report $(TOP)/reports/sweep.md --tsv $(TOP)/reports/figures.tsv \
                 --run $(FIGCHECK_RUN) --jobs $(NPROC) --reuse $(BUILD)/indep
FIGCHECK      := $(BENCH_PY) benches/indep/figcheck.py $(FIGCHECK_ARGS)

define FIGCHECK_CELL
.PHONY: figures-check-$(1)
figures-check-$(1): $(call bench_netlist,$(1))
	$(FIGCHECK) --cell $(1) --out $(FIGCHECK_RUN)/$(1).report.txt > /dev/null
	@tail -1 $(FIGCHECK_RUN)/$(1).report.txt
	$(call gate_ok,figures-check,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call FIGCHECK_CELL,$(c))))

figures-check-ref: $(REF_NETLIST)
	$(FIGCHECK) --cell $(REF_CELL) --out $(FIGCHECK_RUN)/$(REF_CELL).report.txt > /dev/null
	@tail -1 $(FIGCHECK_RUN)/$(REF_CELL).report.txt

# every column of CELLS and of dfbbp_1 in one run (one pool of ngspice processes: no core idles while
# one cell's last deck runs); each cell's gate recorded when all passed
figures-check: $(foreach c,$(CELLS),$(call bench_netlist,$(c))) $(REF_NETLIST)
	$(FIGCHECK) $(foreach c,$(CELLS) $(REF_CELL),--cell $(c)) --out $(FIGCHECK_RUN)/report.txt > /dev/null
	@tail -1 $(FIGCHECK_RUN)/report.txt
	@$(foreach c,$(CELLS),mkdir -p $(GATE_DIR)/figures-check && touch $(GATE_DIR)/figures-check/$(c).ok;)
