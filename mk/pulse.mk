# Pulse margin of the pulsed cells (benches/pulse): the pulse each makes at its latch's clock node (the
# `pulse` column of cells/cells.tsv) against the narrowest ideal pulse, applied at that node, with which
# the latch still captures both values. Numbers, and the gate's ratio_min, in benches/pulse/settings.tsv.
#   make pulse               every pulsed cell of CELLS at the CI corners; fails below ratio_min, or when the
#                            committed Liberty's CLK min_pulse_width (high, low) is not within [1, mpw_ratio_max]
#                            x the shortest CLK pulse with which the cell still captures
#   make pulse-sweep         every pulsed cell at every corner of tech/corners.tsv: reports/pulse.md and the
#                            'pulse ' rows of reports/unmet.tsv (a corner below the gate is a row, not a stop)
#   make pulse-report-check  reports/pulse.md agrees with the results measured now (within 1 % / 0.5 ps)
# Run folders: $(PULSE_RUN)/<cell>/<corner>/
.PHONY: pulse pulse-sweep pulse-report-check

PULSE_RUN   ?= $(BUILD)/pulse
override PULSE_RUN := $(abspath $(PULSE_RUN))
PULSE_CELLS := $(filter $(CELLS),$(PULSED_CELLS))
PULSE_PY    := $(PYTHON_EXE) $(TOP)/benches/pulse/pulse.py
PULSE_SRC   := $(TOP)/benches/pulse/pulse.py $(TOP)/benches/pulse/settings.tsv $(TOP)/benches/indep/spicerun.py
PULSE_COMMA := ,
PULSE_EMPTY :=
pulse_list   = $(subst $(PULSE_EMPTY) $(PULSE_EMPTY),$(PULSE_COMMA),$(strip $(1)))

# one cell $(1) at one corner $(2): the result file (exit 1 below the gate is kept in the result)
define PULSE_RULES
$(PULSE_RUN)/$(1)/$(2)/pulse.json: $(BUILD)/cells/$(1)/extract/$(1)_rc.spice $(PULSE_SRC) $(TOP)/cells/cells.tsv \
  $(wildcard $(TOP)/lib/ardef_sc__$(2).lib)
	@$(PULSE_PY) --cell $(1) --corner $(2) --run $(PULSE_RUN)/$(1)/$(2) \
	  $(if $(wildcard $(TOP)/lib/ardef_sc__$(2).lib),--lib $(TOP)/lib/ardef_sc__$(2).lib) || [ $$$$? -eq 1 ]
endef
# one cell's gate: every CI corner's result passes
define PULSE_GATE
.PHONY: pulse-$(1)
pulse-$(1): $(foreach k,$(CI_CORNERS),$(PULSE_RUN)/$(1)/$(k)/pulse.json)
	@$(PYTHON_EXE) -c "import json,sys; r=[json.load(open(f)) for f in sys.argv[1:]]; \
	  [print(f'error: pulse {x[\"cell\"]} {x[\"corner\"]}: {x[\"message\"]}') for x in r if not x['ok']]; \
	  sys.exit(any(not x['ok'] for x in r))" $$^
	$(call gate_ok,pulse,$(1))
endef
$(foreach c,$(PULSE_CELLS),$(foreach k,$(ALL_CORNERS),$(eval $(call PULSE_RULES,$(c),$(k)))))
$(foreach c,$(PULSE_CELLS),$(eval $(call PULSE_GATE,$(c))))

pulse: $(foreach c,$(PULSE_CELLS),pulse-$(c))

pulse-sweep: $(foreach c,$(PULSE_CELLS),$(foreach k,$(ALL_CORNERS),$(PULSE_RUN)/$(c)/$(k)/pulse.json))
	@$(PYTHON_EXE) $(TOP)/benches/pulse/pulse_report.py --results $(PULSE_RUN) --cells $(call pulse_list,$(PULSE_CELLS)) \
	  --corners $(call pulse_list,$(ALL_CORNERS)) --out $(TOP)/reports/pulse.md --unmet $(TOP)/reports/unmet.tsv

pulse-report-check: pulse
	@$(PYTHON_EXE) $(TOP)/benches/pulse/pulse_report.py --check $(TOP)/reports/pulse.md --results $(PULSE_RUN)
