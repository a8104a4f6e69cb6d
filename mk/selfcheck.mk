# Self-checking counter (benches/selfcheck, Ribas et al. section III): the functional proof of each
# cell on its RC-extracted netlist, and of the planted-fault copy, which must be caught.
#   make selfcheck        good cell: the 4-bit dual-edge counter deck passes every step at each
#                         corner of SC_CORNERS (a multi-bit cell holds several counter bits an instance,
#                         placed from its pins), the retention bench holds; coverage tables written,
#                         coverage below 100 % becomes rows of reports/unmet.tsv
#   make selfcheck-fault  planted fault: succeeds only if the deck reports a wrong state, and the
#                         retention step is >= SC_MARGIN x the cut node's measured loss time
# Per cell: selfcheck-<cell>, selfcheck-fault-<cell> (each records its gate when it passed).
# Run folders: $(SC_RUN) = $(BUILD)/selfcheck/<cell>/<corner>/{good,fault,hold-good,hold-fault}/
# The deck's corner for the fault is SC_CORNER (hot: the cut node leaks fastest); see benches/selfcheck/README.md.
.PHONY: selfcheck selfcheck-fault

SC_RUN     ?= $(BUILD)/selfcheck
override SC_RUN := $(abspath $(SC_RUN))
SC_CORNER  ?= tt_125C_1v80
SC_CORNERS ?= $(SC_CORNER) $(filter-out $(SC_CORNER),$(CI_CORNERS))
SC_HOLD    ?= 1e-3
SC_MARGIN  ?= 3
SC_UNMET   ?= $(TOP)/reports/unmet.tsv
SC_PY      := $(PYTHON_EXE) $(TOP)/benches/selfcheck/selfcheck.py
SC_RET     := $(PYTHON_EXE) $(TOP)/benches/selfcheck/retention.py
# netlists (override SC_NETLIST / SC_FAULT_NETLIST to run another one, e.g. the schematic)
sc_good  = $(or $(SC_NETLIST),$(BUILD)/cells/$(1)/extract/$(1)_rc.spice)
sc_fault = $(or $(SC_FAULT_NETLIST),$(BUILD)/fault/$(1)/extract/$(1)_rc.spice)

# rules of one cell $(1) at one corner $(2)
define SC_RULES
.PHONY: sc-good.$(1).$(2) sc-hold.$(1).$(2) sc-fault.$(1).$(2) sc-leak.$(1).$(2)
sc-good.$(1).$(2): $(call sc_good,$(1))
	@$(SC_PY) --cell $(1) --corner $(2) --netlist $$< --hold $(SC_HOLD) --label good \
	  --run-dir $(SC_RUN)/$(1)/$(2)/good --unmet $(SC_UNMET)
sc-hold.$(1).$(2): $(call sc_good,$(1))
	@$(SC_RET) --cell $(1) --corner $(2) --netlist $$< --hold $(SC_HOLD) --expect good \
	  --run-dir $(SC_RUN)/$(1)/$(2)/hold-good
sc-fault.$(1).$(2): $(call sc_fault,$(1))
	@$(SC_PY) --cell $(1) --corner $(2) --netlist $$< --hold $(SC_HOLD) --label fault \
	  --expect-fail --run-dir $(SC_RUN)/$(1)/$(2)/fault
sc-leak.$(1).$(2): $(call sc_fault,$(1))
	@$(SC_RET) --cell $(1) --corner $(2) --netlist $$< --hold $(SC_HOLD) --margin $(SC_MARGIN) \
	  --expect fault --run-dir $(SC_RUN)/$(1)/$(2)/hold-fault
endef
$(foreach c,$(KNOWN_CELLS),$(foreach k,$(sort $(SC_CORNERS) $(SC_CORNER)),$(eval $(call SC_RULES,$(c),$(k)))))

# one cell's gates (recorded when passed, and only on the cell's own extracted netlists): $(1) = cell name
define SC_CELL
.PHONY: selfcheck-$(1) selfcheck-fault-$(1)
selfcheck-$(1): $(foreach k,$(SC_CORNERS),sc-good.$(1).$(k) sc-hold.$(1).$(k))
	$(if $(SC_NETLIST),@echo "selfcheck $(1): SC_NETLIST given: no gate record",$(call gate_ok,selfcheck,$(1)))
selfcheck-fault-$(1): sc-fault.$(1).$(SC_CORNER) sc-leak.$(1).$(SC_CORNER)
	$(if $(SC_FAULT_NETLIST),@echo "selfcheck-fault $(1): SC_FAULT_NETLIST given: no gate record",$(call gate_ok,selfcheck-fault,$(1)))
endef
$(foreach c,$(KNOWN_CELLS),$(eval $(call SC_CELL,$(c))))

selfcheck: $(foreach c,$(CELLS),selfcheck-$(c))
selfcheck-fault: $(foreach c,$(CELLS),selfcheck-fault-$(c))
