# ARDEF sign-off checks (checks/): DRC in context (gate 2), XOR against the kit (gate 9),
# LEF checks (gate 5), damaged copies (gate 13). Per cell of CELLS; run folders under build/checks/.
# Inputs: $(BUILD)/cells/<cell>/<cell>.gds (its rule, in mk/layout.mk, writes the .lef beside it)
# and the committed cells/<cell>/<cell>.lef (CHK_LEF_DIR overrides the folder).
#   make drc          Magic + KLayout DRC of each cell between taps and in a 2 x 2 array
#   make drc-mixed    Magic + KLayout DRC of the mixed abutment array: every cell of CELLS next to every
#                     cell (itself too) in every orientation, sideways and stacked, between taps
#   make xor          no kit cell equals ours on diff/tap/poly/li1/met1 (up to mirroring)
#   make lef-check    regenerated LEF = committed LEF (dates aside), pins on labelled shapes, site/size
#   make damage-drc   both engines catch a spacing cut 0.01 um under the rule in a damaged copy
#   make damage-lef   the LEF check fails a moved pin and names a truncated LEF
#   make lef-read     OpenROAD reads the site LEF and each committed cell LEF without a warning
# Each gate has a per-cell target <gate>-<cell> that records the gate (mk/config.mk gate_ok) when it
# passed. DRC runs leave a stamp (.ok) only when clean, so a later make (or test) reuses a clean run.
.PHONY: drc drc-mixed xor lef-check damage-drc damage-lef lef-read

CHK_RUN   := $(BUILD)/checks
CHK_PY    := $(PYTHON_EXE) $(TOP)/checks
CHK_LEF_DIR ?= $(TOP)/cells
cell_gds   = $(BUILD)/cells/$(1)/$(1).gds
cell_lef   = $(BUILD)/cells/$(1)/$(1).lef

# both DRC engines on top cell $(2) of GDS $(1) in folder $(3): stamps $(3)/$(2).magic.ok, .klayout.ok
define DRC_RUN
$(3)/$(2).magic.ok: $(1) $(TOP)/checks/drc_magic.tcl
	@rm -f $$@; cd $(3) && ARDEF_IN=$(1) ARDEF_CELL=$(2) ARDEF_REPORT=$(3)/$(2).magic.txt \
	  $(MAGIC) $(TOP)/checks/drc_magic.tcl </dev/null >$(2).magic.log 2>&1; rc=$$$$?; \
	  grep -E '^(magic_drc|rule|error)' $(2).magic.log; test $$$$rc -eq 0 && touch $$@
$(3)/$(2).klayout.ok: $(1) $(TOP)/checks/drc_klayout.py
	@rm -f $$@; $(CHK_PY)/drc_klayout.py --gds $(1) --cell $(2) --report $(3)/$(2).lyrdb && touch $$@
endef

# one cell's rules: $(1) = cell name
define CHECKS_CELL
$(CHK_RUN)/drc/$(1)/$(1)__taps.gds: $(call cell_gds,$(1)) $(TOP)/checks/wrap.py
	$(CHK_PY)/wrap.py taps --gds $$< --cell $(1) --lef $(call cell_lef,$(1)) --out $$@
$(CHK_RUN)/drc/$(1)/$(1)__array.gds: $(call cell_gds,$(1)) $(TOP)/checks/wrap.py
	$(CHK_PY)/wrap.py array --cols 2 --rows 2 --gds $$< --cell $(1) --lef $(call cell_lef,$(1)) --out $$@
$(foreach w,taps array,$(eval $(call DRC_RUN,$(CHK_RUN)/drc/$(1)/$(1)__$(w).gds,$(1)__$(w),$(CHK_RUN)/drc/$(1))))

.PHONY: drc-$(1) drc-taps-$(1) xor-$(1) lef-check-$(1) damage-drc-$(1) damage-lef-$(1) lef-read-$(1)
drc-taps-$(1): $(foreach e,magic klayout,$(CHK_RUN)/drc/$(1)/$(1)__taps.$(e).ok)
drc-$(1): $(foreach w,taps array,$(foreach e,magic klayout,$(CHK_RUN)/drc/$(1)/$(1)__$(w).$(e).ok))
	$(call gate_ok,drc,$(1))
xor-$(1): $(call cell_gds,$(1))
	$(CHK_PY)/xor_kit.py --gds $$< --cell $(1) --report $(CHK_RUN)/xor/$(1).txt
	$(call gate_ok,xor,$(1))
lef-check-$(1): $(call cell_gds,$(1))
	$(CHK_PY)/lef_check.py --cell $(1) --lef $(call cell_lef,$(1)) --committed $(CHK_LEF_DIR)/$(1)/$(1).lef --gds $$<
	$(call gate_ok,lef-check,$(1))
damage-drc-$(1): $(call cell_gds,$(1))
	rm -rf $(CHK_RUN)/damage/$(1)
	$(CHK_PY)/damage_drc.py --gds $$< --cell $(1) --lef $(call cell_lef,$(1)) --run $(CHK_RUN)/damage/$(1)
	$(call gate_ok,damage-drc,$(1))
damage-lef-$(1): $(call cell_gds,$(1))
	rm -rf $(CHK_RUN)/damage-lef/$(1) && mkdir -p $(CHK_RUN)/damage-lef/$(1)
	$(CHK_PY)/damage_lef.py moved --lef $(call cell_lef,$(1)) --gds $$< --cell $(1) --out $(CHK_RUN)/damage-lef/$(1)/moved.lef
	$(CHK_PY)/lef_check.py --check pins --cell $(1) --lef $(CHK_RUN)/damage-lef/$(1)/moved.lef --gds $$<; \
	  test $$$$? -eq 1 || { echo "error: lef_check passed a LEF with a moved pin"; exit 1; }
	$(CHK_PY)/damage_lef.py truncate --lef $(call cell_lef,$(1)) --out $(CHK_RUN)/damage-lef/$(1)/truncated.lef
	$(CHK_PY)/lef_check.py --cell $(1) --lef $(CHK_RUN)/damage-lef/$(1)/truncated.lef --gds $$< \
	  2>$(CHK_RUN)/damage-lef/$(1)/truncated.err; test $$$$? -eq 2 && grep -F truncated.lef $(CHK_RUN)/damage-lef/$(1)/truncated.err \
	  || { echo "error: lef_check did not name the truncated LEF"; exit 1; }
	$(call gate_ok,damage-lef,$(1))
# OpenROAD (after the platform's tech LEF) reads our site LEF and the committed LEF of the cell
lef-read-$(1):
	$(CHK_PY)/lef_read.py $(TOP)/tech/ardef_sc__sites.lef $(CHK_LEF_DIR)/$(1)/$(1).lef
	$(call gate_ok,lef-read,$(1))
endef
$(foreach c,$(KNOWN_CELLS),$(eval $(call CHECKS_CELL,$(c))))

drc:        $(foreach c,$(CELLS),drc-$(c))
xor:        $(foreach c,$(CELLS),xor-$(c))
lef-check:  $(foreach c,$(CELLS),lef-check-$(c))
damage-drc: $(foreach c,$(CELLS),damage-drc-$(c))
damage-lef: $(foreach c,$(CELLS),damage-lef-$(c))
lef-read:   $(foreach c,$(CELLS),lef-read-$(c))

# Mixed abutment array of the cells of CELLS (checks/wrap.py mixed), in $(MIXED_RUN); cells.txt holds
# the cell list it was built from and changes (so the array is rebuilt) only when CELLS does.
MIXED_RUN  := $(CHK_RUN)/drc-mixed
MIXED_TOP  := ardef_sc__mixed
MIXED_GDS  := $(MIXED_RUN)/$(MIXED_TOP).gds
.PHONY: FORCE
FORCE:
$(MIXED_RUN)/cells.txt: FORCE
	@mkdir -p $(@D); echo '$(CELLS)' | cmp -s - $@ || echo '$(CELLS)' >$@
$(MIXED_GDS): $(MIXED_RUN)/cells.txt $(TOP)/checks/wrap.py $(foreach c,$(CELLS),$(call cell_gds,$(c)))
	$(CHK_PY)/wrap.py mixed $(foreach c,$(CELLS),--cell $(c) --gds $(call cell_gds,$(c)) --lef $(call cell_lef,$(c))) \
	  --name $(MIXED_TOP) --out $@ --report $(MIXED_RUN)/$(MIXED_TOP).pairs.txt
$(eval $(call DRC_RUN,$(MIXED_GDS),$(MIXED_TOP),$(MIXED_RUN)))

# one cell's record of the mixed array: $(1) = cell name
define MIXED_CELL
.PHONY: drc-mixed-$(1)
drc-mixed-$(1): $(MIXED_RUN)/$(MIXED_TOP).magic.ok $(MIXED_RUN)/$(MIXED_TOP).klayout.ok
	$(call gate_ok,drc-mixed,$(1))
endef
$(foreach c,$(KNOWN_CELLS),$(eval $(call MIXED_CELL,$(c))))
drc-mixed: $(foreach c,$(CELLS),drc-mixed-$(c))
