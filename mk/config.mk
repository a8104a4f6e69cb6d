# ARDEF shared make settings: kit, tools, cells, corners, build folders.
# Every entry point includes this file first; an unknown kit stops here (nokit).
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME  ?= /opt/orfs/flow
KNOWN_KITS := sky130A
ifeq ($(filter $(PDK),$(KNOWN_KITS)),)
$(error nokit: kit '$(PDK)' is not known to ARDEF (known: $(KNOWN_KITS)))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc),)
$(error nokit: kit '$(PDK)' has no set-up under PDK_ROOT=$(PDK_ROOT))
endif
export PDK_ROOT PDK PYTHON_EXE FLOW_HOME

TOP     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   ?= $(TOP)/build
# the one list of cells (cells/cells.tsv); CELLS=<names> narrows a run to some of them
KNOWN_CELLS := $(shell awk -F'\t' '!/^\#/ && NF && $$1 != "cell" {print $$1}' $(TOP)/cells/cells.tsv)
CELLS   ?= $(KNOWN_CELLS)
# the pulsed cells of the list (their `pulse` column names the latch's clock node)
PULSED_CELLS := $(shell awk -F'\t' '!/^\#/ && NF && $$1 != "cell" && $$3 != "-" {print $$1}' $(TOP)/cells/cells.tsv)
CI_CORNERS  := $(shell awk '!/^\#/ && $$6==1 {print $$1}' $(TOP)/tech/corners.tsv)
ALL_CORNERS := $(shell awk '!/^\#/ && NF>=5 {print $$1}' $(TOP)/tech/corners.tsv)
CORNERS ?= $(CI_CORNERS)
NPROC   := $(shell nproc)
# the kit's reference flip-flop, R+C-extracted from the kit's own layout (make ref)
REF_CELL     := sky130_fd_sc_hd__dfbbp_1
REF_DIR      := $(BUILD)/ref/$(REF_CELL)
REF_NETLIST  := $(REF_DIR)/$(REF_CELL)_rc.spice

# gate records: a per-cell gate that passed on a cell says so with $(call gate_ok,<gate>,<cell>) as the
# last line of its recipe; tools/gates.py (and the last test) checks every gate ran on every listed cell
GATE_DIR := $(BUILD)/gates
gate_ok   = @mkdir -p $(GATE_DIR)/$(1) && touch $(GATE_DIR)/$(1)/$(2).ok

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
NETGEN_SETUP := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl
KLAYOUT_DRC  := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc

$(if $(KNOWN_CELLS),,$(error cell list $(TOP)/cells/cells.tsv names no cell))
$(foreach c,$(KNOWN_CELLS),$(if $(wildcard $(TOP)/cells/$(c)/$(c).tcl),,$(error cell '$(c)' of cells/cells.tsv has no cells/$(c)/$(c).tcl)))
# unknown cells or corners named on the command line stop with the name
$(foreach c,$(CELLS),$(if $(filter $(c),$(KNOWN_CELLS)),,$(error unknown cell '$(c)' (known: $(KNOWN_CELLS)))))
$(foreach c,$(CORNERS),$(if $(filter $(c),$(ALL_CORNERS)),,$(error unknown corner '$(c)' (known: $(ALL_CORNERS)))))
