# Layout: build each cell from its Tcl source in Magic, extract it (LVS and R+C), LVS with
# netgen, the planted-fault copy, and the committed-LEF install.
# Outputs: $(BUILD)/cells/<cell>/ (good) and $(BUILD)/fault/<cell>/ (planted fault).
# Per cell of CELLS: build-<cell> extract-<cell> lvs-<cell> fault-<cell> damage-lvs-<cell>; each records
# its gate (build extract lvs fault damage-lvs) in $(GATE_DIR) when it passed.
.PHONY: build extract lvs fault lef-install layout

RUN_MAGIC  := $(TOP)/layout/run_magic.sh
LAYOUT_SRC := $(TOP)/layout/ardef.tcl $(TOP)/layout/dblcell.tcl $(TOP)/layout/tgbit.tcl $(TOP)/layout/build.tcl $(TOP)/tech/$(PDK)/rules.tcl

# rules of one cell ($1) in one variant ($2: good/fault) under folder $3
define cell_layout
$3/$1/$1.gds: $(LAYOUT_SRC) $(TOP)/cells/$1/$1.tcl
	@ARDEF_ROOT=$(TOP) ARDEF_CELL=$1 ARDEF_OUT=$3/$1 ARDEF_VARIANT=$2 \
	  $(RUN_MAGIC) $(TOP)/layout/build.tcl $3/$1/build.log ARDEF-BUILD-OK && echo "built $1 ($2)"
$3/$1/$1.lef $3/$1/$1.mag: $3/$1/$1.gds
# extraction reads the GDS, the layout as it is made: a contact Magic holds but writes no cut for
# (an L-shaped contact region) is an open there, not in the .mag
$3/$1/extract/$1_rc.spice: $3/$1/$1.gds $(TOP)/layout/extract.tcl
	@ARDEF_CELL=$1 ARDEF_IN=$3/$1/$1.gds ARDEF_OUT=$3/$1/extract \
	  $(RUN_MAGIC) $(TOP)/layout/extract.tcl $3/$1/extract.log ARDEF-EXTRACT-OK && echo "extracted $1 ($2)"
endef

# LVS of one cell
define cell_lvs
$(BUILD)/cells/$1/lvs/lvs.ok: $(BUILD)/cells/$1/extract/$1_rc.spice $(TOP)/cells/$1/$1.spice $(TOP)/checks/lvs.sh
	@$(TOP)/checks/lvs.sh $(BUILD)/cells/$1/extract/$1_lvs.spice $(TOP)/cells/$1/$1.spice $1 $(BUILD)/cells/$1/lvs && touch $$@
endef

# per-cell gate targets (each records its gate as the last line): build-, extract-, lvs-, fault-<cell>
define cell_gates
.PHONY: build-$1 extract-$1 lvs-$1 fault-$1 damage-lvs-$1
build-$1: $(BUILD)/cells/$1/$1.gds
	$(call gate_ok,build,$1)
extract-$1: $(BUILD)/cells/$1/extract/$1_rc.spice
	$(call gate_ok,extract,$1)
lvs-$1: $(BUILD)/cells/$1/lvs/lvs.ok
	$(call gate_ok,lvs,$1)
fault-$1: $(BUILD)/fault/$1/extract/$1_rc.spice
	$(call gate_ok,fault,$1)
damage-lvs-$1: lvs-$1
	@$(PYTHON_EXE) $(TOP)/checks/damage_lvs.py $1 $(BUILD)/cells/$1 $(BUILD)/damage/lvs/$1
	$(call gate_ok,damage-lvs,$1)
endef

$(foreach c,$(KNOWN_CELLS),$(eval $(call cell_layout,$(c),good,$(BUILD)/cells)))
$(foreach c,$(KNOWN_CELLS),$(eval $(call cell_layout,$(c),fault,$(BUILD)/fault)))
$(foreach c,$(KNOWN_CELLS),$(eval $(call cell_lvs,$(c))))
$(foreach c,$(KNOWN_CELLS),$(eval $(call cell_gates,$(c))))

build:   $(foreach c,$(CELLS),build-$(c))
extract: $(foreach c,$(CELLS),extract-$(c))
lvs:     $(foreach c,$(CELLS),lvs-$(c))
fault:   $(foreach c,$(CELLS),fault-$(c))
layout:  build extract lvs fault

# copy the regenerated LEF over the committed one (a deliberate act; CI only compares)
lef-install: build
	@for c in $(CELLS); do cp $(BUILD)/cells/$$c/$$c.lef $(TOP)/cells/$$c/$$c.lef; echo "installed $$c.lef"; done

# damaged copies for the LVS gate: each kind of the cell's damage table must fail LVS (damage-lvs-<cell>)
.PHONY: damage-lvs
damage-lvs: $(foreach c,$(CELLS),damage-lvs-$(c))
