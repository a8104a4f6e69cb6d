# Pictures: a PNG of each cell's layout, drawn by KLayout in batch (layout/picture.py, pya.LayoutView)
# with the kit's layer properties. Not committed.
#   make pictures   build/pictures/<cell>.png for every cell of CELLS (PICTURE_WIDTH pixels wide)
.PHONY: pictures

PICTURE_DIR   := $(BUILD)/pictures
PICTURE_WIDTH ?= 1600

# one cell's picture: $(1) = cell name
define PICTURE_CELL
$(PICTURE_DIR)/$(1).png: $(BUILD)/cells/$(1)/$(1).gds $(TOP)/layout/picture.py
	@klayout -zz -r $(TOP)/layout/picture.py -rd cell=$(1) -rd gds=$$< -rd out=$$@ -rd width=$(PICTURE_WIDTH)
endef
$(foreach c,$(KNOWN_CELLS),$(eval $(call PICTURE_CELL,$(c))))

pictures: $(foreach c,$(CELLS),$(PICTURE_DIR)/$(c).png)
