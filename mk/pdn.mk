# Power-grid zones (checks/pdn_zones.py): no cell shape on met2/met3 where the platform's
# via stacks land on the cell's rails. The zones are derived from the platform's own grid
# (OpenROAD: tech LEF, site, pdn.tcl; under a second) on every run, never stored as constants.
#   make pdn-zones          every cell of CELLS passes (per cell: pdn-zones-<cell>)
#   make damage-pdn-zones   a copy with a met2 strap across the middle rail fails (damage-pdn-zones-<cell>)
# Each per-cell target records its gate (pdn-zones, damage-pdn-zones) when it passed.
.PHONY: pdn-zones damage-pdn-zones pdn-zones-derive

PDN_RUN   := $(BUILD)/checks/pdn_zones
PDN_ZONES := $(PDN_RUN)/zones.tsv
PDN_PY    := $(PYTHON_EXE) $(TOP)/checks/pdn_zones.py

pdn-zones-derive:
	@$(PDN_PY) derive --out $(PDN_ZONES)

# one cell's rules: $(1) = cell name
define PDN_CELL
.PHONY: pdn-zones-$(1) damage-pdn-zones-$(1)
pdn-zones-$(1): pdn-zones-derive $(BUILD)/cells/$(1)/$(1).gds
	@$(PDN_PY) check --cell $(1) --zones $(PDN_ZONES) --gds $(BUILD)/cells/$(1)/$(1).gds --lef $(BUILD)/cells/$(1)/$(1).lef
	$(call gate_ok,pdn-zones,$(1))
damage-pdn-zones-$(1): pdn-zones-derive $(BUILD)/cells/$(1)/$(1).gds
	@mkdir -p $(PDN_RUN)/damage && $(PDN_PY) damage --cell $(1) --zones $(PDN_ZONES) \
	  --gds $(BUILD)/cells/$(1)/$(1).gds --lef $(BUILD)/cells/$(1)/$(1).lef --out $(PDN_RUN)/damage/$(1).gds \
	  >$(PDN_RUN)/damage/$(1).strap && cat $(PDN_RUN)/damage/$(1).strap
	@$(PDN_PY) check --cell $(1) --zones $(PDN_ZONES) --gds $(PDN_RUN)/damage/$(1).gds \
	  --lef $(BUILD)/cells/$(1)/$(1).lef >$(PDN_RUN)/damage/$(1).txt; rc=$$$$?; \
	  strap=$$$$(sed -n 's/.*met2 strap //p' $(PDN_RUN)/damage/$(1).strap); \
	  if [ $$$$rc -eq 1 ] && grep -qF "shape $$$$strap in the PDN zone of rail" $(PDN_RUN)/damage/$(1).txt; then \
	    echo "damage-pdn-zones $(1): strap caught"; else cat $(PDN_RUN)/damage/$(1).txt; \
	    echo "error: pdn_zones did not name the met2 strap $$$$strap across the middle rail of $(1)"; exit 1; fi
	$(call gate_ok,damage-pdn-zones,$(1))
endef
$(foreach c,$(KNOWN_CELLS),$(eval $(call PDN_CELL,$(c))))

pdn-zones:        $(foreach c,$(CELLS),pdn-zones-$(c))
damage-pdn-zones: $(foreach c,$(CELLS),damage-pdn-zones-$(c))
