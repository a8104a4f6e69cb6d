# ARDEF top-level Makefile. `make all` builds, signs off and characterizes every cell and
# prints the figures table; `make test` runs the test suite (what CI runs).
include mk/config.mk

.PHONY: all test help
all: setup signoff figures print-figures unmet
help:
	@echo "targets: all test build drc lvs extract lef liberty indep selfcheck block figures sweep unmet scope-check unmet-scope readme pictures release"

include $(filter-out mk/config.mk,$(sort $(wildcard mk/*.mk)))

test: setup
	cd $(TOP) && $(PYTHON_EXE) -m pytest -ra tests
