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
CELLS   ?= ardef_sc__tgdetbb_1
KNOWN_CELLS := $(notdir $(wildcard $(TOP)/cells/ardef_sc__*))
CI_CORNERS  := $(shell awk '!/^\#/ && $$6==1 {print $$1}' $(TOP)/tech/corners.tsv)
ALL_CORNERS := $(shell awk '!/^\#/ && NF>=5 {print $$1}' $(TOP)/tech/corners.tsv)
CORNERS ?= $(CI_CORNERS)
NPROC   := $(shell nproc)

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
NETGEN_SETUP := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl
KLAYOUT_DRC  := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc

# unknown cells or corners named on the command line stop with the name
$(foreach c,$(CELLS),$(if $(filter $(c),$(KNOWN_CELLS)),,$(error unknown cell '$(c)' (known: $(KNOWN_CELLS)))))
$(foreach c,$(CORNERS),$(if $(filter $(c),$(ALL_CORNERS)),,$(error unknown corner '$(c)' (known: $(ALL_CORNERS)))))
