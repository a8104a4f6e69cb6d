# ARDEF sign-off checks (checks/): DRC in context (gate 2), XOR against the kit (gate 9),
# LEF checks (gate 5), damaged copies (gate 13). Per cell of CELLS; run folders under build/checks/.
# Inputs: $(BUILD)/cells/<cell>/<cell>.gds (its rule, in mk/layout.mk, writes the .lef beside it)
# and the committed cells/<cell>/<cell>.lef (CHK_LEF_DIR overrides the folder).
#   make drc          Magic + KLayout DRC of each cell between taps and in a 2 x 2 array
#   make xor          no kit cell equals ours on diff/tap/poly/li1/met1 (up to mirroring)
#   make lef-check    regenerated LEF = committed LEF (dates aside), pins on labelled shapes, site/size
#   make damage-drc   both engines catch a spacing cut 0.01 um under the rule in a damaged copy
#   make damage-lef   the LEF check fails a moved pin and names a truncated LEF
#   make lef-read     OpenROAD reads the site LEF and every committed cell LEF without a warning
.PHONY: drc xor lef-check damage-drc damage-lef lef-read

CHK_RUN   := $(BUILD)/checks
CHK_PY    := $(PYTHON_EXE) $(TOP)/checks
CHK_LEF_DIR ?= $(TOP)/cells
cell_gds   = $(BUILD)/cells/$(1)/$(1).gds
cell_lef   = $(BUILD)/cells/$(1)/$(1).lef

# one cell's rules: $(1) = cell name
define CHECKS_CELL
$(CHK_RUN)/drc/$(1)/$(1)__taps.gds: $(call cell_gds,$(1)) $(TOP)/checks/wrap.py
	$(CHK_PY)/wrap.py taps --gds $$< --cell $(1) --lef $(call cell_lef,$(1)) --out $$@
$(CHK_RUN)/drc/$(1)/$(1)__array.gds: $(call cell_gds,$(1)) $(TOP)/checks/wrap.py
	$(CHK_PY)/wrap.py array --cols 2 --rows 2 --gds $$< --cell $(1) --lef $(call cell_lef,$(1)) --out $$@

.PHONY: drc-$(1) $(foreach w,taps array,drc-magic-$(1)__$(w) drc-klayout-$(1)__$(w))
drc-$(1): $(foreach w,taps array,drc-magic-$(1)__$(w) drc-klayout-$(1)__$(w))
$(foreach w,taps array,drc-magic-$(1)__$(w)): drc-magic-%: $(CHK_RUN)/drc/$(1)/%.gds
	cd $(CHK_RUN)/drc/$(1) && ARDEF_IN=$$< ARDEF_CELL=$$* ARDEF_REPORT=$(CHK_RUN)/drc/$(1)/$$*.magic.txt \
	  $(MAGIC) $(TOP)/checks/drc_magic.tcl </dev/null >$$*.magic.log 2>&1; rc=$$$$?; \
	  grep -E '^(magic_drc|rule|error)' $$*.magic.log; exit $$$$rc
$(foreach w,taps array,drc-klayout-$(1)__$(w)): drc-klayout-%: $(CHK_RUN)/drc/$(1)/%.gds
	$(CHK_PY)/drc_klayout.py --gds $$< --cell $$* --report $(CHK_RUN)/drc/$(1)/$$*.lyrdb

.PHONY: xor-$(1) lef-check-$(1) damage-drc-$(1) damage-lef-$(1)
xor-$(1): $(call cell_gds,$(1))
	$(CHK_PY)/xor_kit.py --gds $$< --cell $(1) --report $(CHK_RUN)/xor/$(1).txt
lef-check-$(1): $(call cell_gds,$(1))
	$(CHK_PY)/lef_check.py --cell $(1) --lef $(call cell_lef,$(1)) --committed $(CHK_LEF_DIR)/$(1)/$(1).lef --gds $$<
damage-drc-$(1): $(call cell_gds,$(1))
	rm -rf $(CHK_RUN)/damage/$(1)
	$(CHK_PY)/damage_drc.py --gds $$< --cell $(1) --lef $(call cell_lef,$(1)) --run $(CHK_RUN)/damage/$(1)
damage-lef-$(1): $(call cell_gds,$(1))
	rm -rf $(CHK_RUN)/damage-lef/$(1) && mkdir -p $(CHK_RUN)/damage-lef/$(1)
	$(CHK_PY)/damage_lef.py moved --lef $(call cell_lef,$(1)) --gds $$< --cell $(1) --out $(CHK_RUN)/damage-lef/$(1)/moved.lef
	$(CHK_PY)/lef_check.py --check pins --cell $(1) --lef $(CHK_RUN)/damage-lef/$(1)/moved.lef --gds $$<; \
	  test $$$$? -eq 1 || { echo "error: lef_check passed a LEF with a moved pin"; exit 1; }
	$(CHK_PY)/damage_lef.py truncate --lef $(call cell_lef,$(1)) --out $(CHK_RUN)/damage-lef/$(1)/truncated.lef
	$(CHK_PY)/lef_check.py --cell $(1) --lef $(CHK_RUN)/damage-lef/$(1)/truncated.lef --gds $$< \
	  2>$(CHK_RUN)/damage-lef/$(1)/truncated.err; test $$$$? -eq 2 && grep -F truncated.lef $(CHK_RUN)/damage-lef/$(1)/truncated.err \
	  || { echo "error: lef_check did not name the truncated LEF"; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call CHECKS_CELL,$(c))))

drc:        $(foreach c,$(CELLS),drc-$(c))
xor:        $(foreach c,$(CELLS),xor-$(c))
lef-check:  $(foreach c,$(CELLS),lef-check-$(c))
damage-drc: $(foreach c,$(CELLS),damage-drc-$(c))
damage-lef: $(foreach c,$(CELLS),damage-lef-$(c))

# OpenROAD (after the platform's tech LEF) reads our site LEF and the committed LEF of each cell
lef-read:
	$(CHK_PY)/lef_read.py $(TOP)/tech/ardef_sc__sites.lef $(foreach c,$(CELLS),$(CHK_LEF_DIR)/$(c)/$(c).lef)
