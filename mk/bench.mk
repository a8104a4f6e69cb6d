# ARDEF benches: Verilog specify (generate / check against the Liberty), Verilog-vs-ngspice
# compare, independent Liberty check. Netlist: BENCH_NETLIST (default the RC extraction, built by
# `make extract`); Liberty: lib/ardef_sc__<corner>.lib (the characterizer's, committed).
#   make verilog-specify   regenerate cells/<cell>/<cell>.specify.vh from $(SPECIFY_LIB)
#   make verilog-check     the committed specify agrees with $(SPECIFY_LIB) (exit 1 if not)
#   make vcompare          model vs ngspice at $(CORNERS)          -> build/vcompare/main/report.txt
#   make indep             independent check of each corner's Liberty -> build/indep/<corner>/report.txt
.PHONY: verilog-specify verilog-check vcompare indep

BENCH_CELL    ?= ardef_sc__tgdetbb_1
BENCH_NETLIST ?= $(BUILD)/cells/$(BENCH_CELL)/extract/$(BENCH_CELL)_rc.spice
BENCH_LIBDIR  ?= $(TOP)/lib
SPECIFY_LIB   ?= $(BENCH_LIBDIR)/ardef_sc__tt_027C_1v80.lib
SPECIFY_VH    := $(TOP)/cells/$(BENCH_CELL)/$(BENCH_CELL).specify.vh
BENCH_EMPTY   :=
BENCH_COMMA   := ,
BENCH_CORNERS := $(subst $(BENCH_EMPTY) $(BENCH_EMPTY),$(BENCH_COMMA),$(strip $(CORNERS)))
BENCH_PY      := cd $(TOP) && $(PYTHON_EXE)

verilog-specify:
	$(BENCH_PY) benches/verilog/gen_specify.py --lib $(SPECIFY_LIB) --cell $(BENCH_CELL) --out $(SPECIFY_VH)

verilog-check:
	$(BENCH_PY) benches/verilog/gen_specify.py --lib $(SPECIFY_LIB) --cell $(BENCH_CELL) --check $(SPECIFY_VH)

# without a generated specify file the model runs functional (zero delay); the compare is of levels
vcompare: $(BENCH_NETLIST)
	$(BENCH_PY) benches/vcompare/vcompare.py --netlist $(BENCH_NETLIST) --corners $(BENCH_CORNERS) \
	  --run $(BUILD)/vcompare/main $(if $(wildcard $(SPECIFY_VH)),,--functional)

# one corner after the other, each using every core (nproc); every corner runs, then exit 1 if any failed
indep: $(BENCH_NETLIST)
	@st=0; for c in $(CORNERS); do \
	  $(BENCH_PY) benches/indep/indep.py --lib $(BENCH_LIBDIR)/ardef_sc__$$c.lib --corner $$c \
	    --netlist $(BENCH_NETLIST) --run $(BUILD)/indep/$$c --full --jobs $(NPROC) || st=1; \
	done; exit $$st
