# The main job and the closing lists: `make all` = set-up, every sign-off gate, the figures.
#   make signoff   every gate of every cell (each fails the make on a miss)
#   make unmet     print reports/unmet.tsv, the one list of figures not yet met
#   make print-gates  the (gate, cell) pairs that must have a record (tools/gates.py reads them)
.PHONY: signoff unmet print-figures print-gates

# THE list of per-cell gates: each must leave its record $(GATE_DIR)/<gate>/<cell>.ok (mk/config.mk
# gate_ok) for every cell of the cell list; tools/gates.py and the last test check them.
PER_CELL_GATES := build extract lvs fault drc drc-mixed lef-check lef-read xor damage-lvs damage-drc damage-lef \
                  pdn-zones damage-pdn-zones selfcheck selfcheck-fault \
                  liberty-check verilog-check vcompare indep figures-check targets-check \
                  block block-rails block-stripes block-sta block-drc block-lvs block-damage-lvs \
                  pulse
# gates that apply only to the cells of the list whose `pulse` column is not '-' (pulsed cells)
PULSE_GATES := pulse
gate_cells   = $(if $(filter $(1),$(PULSE_GATES)),$(PULSED_CELLS),$(KNOWN_CELLS))

print-gates:
	@printf '%s\n' $(foreach g,$(PER_CELL_GATES),$(foreach c,$(call gate_cells,$(g)),$(g):$(c)))

SIGNOFF_GATES := layout drc drc-mixed lef-check lef-read pdn-zones xor damage-lvs damage-drc damage-lef damage-pdn-zones liberty-check \
                 verilog-check vcompare indep figures-check selfcheck selfcheck-fault block block-check block-damage-lvs \
                 targets-check pulse

signoff: setup
	@for g in $(SIGNOFF_GATES); do echo "== gate $$g"; $(MAKE) --no-print-directory $$g || { echo "gate $$g FAILED"; exit 1; }; done
	@echo "signoff: every gate passed for $(CELLS)"

print-figures:
	@cat $(TOP)/reports/figures.md

unmet:
	@echo "== unmet figures (reports/unmet.tsv)"
	@if [ -s $(TOP)/reports/unmet.tsv ]; then cat $(TOP)/reports/unmet.tsv; \
	  n=$$(grep -vc '^what' $(TOP)/reports/unmet.tsv); echo "$$n unmet"; else echo "no list"; fi
