# The main job and the closing lists: `make all` = set-up, every sign-off gate, the figures.
#   make signoff   every gate of every cell (each fails the make on a miss)
#   make unmet     print reports/unmet.tsv, the one list of figures not yet met
.PHONY: signoff unmet print-figures

SIGNOFF_GATES := layout drc lef-check lef-read pdn-zones xor damage-lvs damage-drc damage-lef damage-pdn-zones liberty-check \
                 verilog-check vcompare indep selfcheck selfcheck-fault block block-check block-damage-lvs \
                 targets-check

signoff: setup
	@for g in $(SIGNOFF_GATES); do echo "== gate $$g"; $(MAKE) --no-print-directory $$g || { echo "gate $$g FAILED"; exit 1; }; done
	@echo "signoff: every gate passed for $(CELLS)"

print-figures:
	@cat $(TOP)/reports/figures.md

unmet:
	@echo "== unmet figures (reports/unmet.tsv)"
	@if [ -s $(TOP)/reports/unmet.tsv ]; then cat $(TOP)/reports/unmet.tsv; \
	  n=$$(grep -vc '^what' $(TOP)/reports/unmet.tsv); echo "$$n unmet"; else echo "no list"; fi
