# Layout: build each cell from its Tcl source in Magic, extract it (LVS and R+C), LVS with
# netgen, the planted-fault copy, and the committed-LEF install.
# Outputs: $(BUILD)/cells/<cell>/ (good) and $(BUILD)/fault/<cell>/ (planted fault).
.PHONY: build extract lvs fault lef-install layout

RUN_MAGIC  := $(TOP)/layout/run_magic.sh
LAYOUT_SRC := $(TOP)/layout/ardef.tcl $(TOP)/layout/build.tcl $(TOP)/tech/$(PDK)/rules.tcl

# rules of one cell ($1) in one variant ($2: good/fault) under folder $3
define cell_layout
$3/$1/$1.gds: $(LAYOUT_SRC) $(TOP)/cells/$1/$1.tcl
	@ARDEF_ROOT=$(TOP) ARDEF_CELL=$1 ARDEF_OUT=$3/$1 ARDEF_VARIANT=$2 \
	  $(RUN_MAGIC) $(TOP)/layout/build.tcl $3/$1/build.log ARDEF-BUILD-OK && echo "built $1 ($2)"
$3/$1/$1.lef $3/$1/$1.mag: $3/$1/$1.gds
$3/$1/extract/$1_rc.spice: $3/$1/$1.gds $(TOP)/layout/extract.tcl
	@ARDEF_CELL=$1 ARDEF_IN=$3/$1 ARDEF_OUT=$3/$1/extract \
	  $(RUN_MAGIC) $(TOP)/layout/extract.tcl $3/$1/extract.log ARDEF-EXTRACT-OK && echo "extracted $1 ($2)"
endef

# LVS of one cell
define cell_lvs
$(BUILD)/cells/$1/lvs/lvs.ok: $(BUILD)/cells/$1/extract/$1_rc.spice $(TOP)/cells/$1/$1.spice $(TOP)/checks/lvs.sh
	@$(TOP)/checks/lvs.sh $(BUILD)/cells/$1/extract/$1_lvs.spice $(TOP)/cells/$1/$1.spice $1 $(BUILD)/cells/$1/lvs && touch $$@
endef

$(foreach c,$(KNOWN_CELLS),$(eval $(call cell_layout,$(c),good,$(BUILD)/cells)))
$(foreach c,$(KNOWN_CELLS),$(eval $(call cell_layout,$(c),fault,$(BUILD)/fault)))
$(foreach c,$(KNOWN_CELLS),$(eval $(call cell_lvs,$(c))))

build:   $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
extract: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/extract/$(c)_rc.spice)
lvs:     $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/lvs/lvs.ok)
fault:   $(foreach c,$(CELLS),$(BUILD)/fault/$(c)/extract/$(c)_rc.spice)
layout:  build extract lvs fault

# copy the regenerated LEF over the committed one (a deliberate act; CI only compares)
lef-install: build
	@for c in $(CELLS); do cp $(BUILD)/cells/$$c/$$c.lef $(TOP)/cells/$$c/$$c.lef; echo "installed $$c.lef"; done

# damaged copies for the LVS gate (each must fail LVS)
.PHONY: damage-lvs
damage-lvs: lvs
	@for c in $(CELLS); do $(PYTHON_EXE) $(TOP)/checks/damage_lvs.py $$c $(BUILD)/cells/$$c $(BUILD)/damage/lvs/$$c || exit 1; done
