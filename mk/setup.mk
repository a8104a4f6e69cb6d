# Set-up: the Debian and PyPI packages the project uses, installed when missing. The EDA tools
# (Magic, netgen, ngspice, OpenROAD, OpenSTA, KLayout, Icarus, Yosys) and the kit come with the
# machine (see README); `make setup` stops with a clear error when one is missing.
.PHONY: setup
APT_PKGS  := make gawk coreutils
EDA_TOOLS := magic netgen ngspice openroad sta klayout iverilog yosys
setup:
	@missing=""; for p in $(APT_PKGS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "setup: apt-get install$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; fi
	@$(PYTHON_EXE) -c "import pytest, klayout.db, numpy" 2>/dev/null || $(PYTHON_EXE) -m pip install -q -r $(TOP)/requirements.txt
	@for t in $(EDA_TOOLS); do command -v $$t >/dev/null || { echo "setup: missing tool '$$t' (see README)" >&2; exit 2; }; done
	@[ -d $(FLOW_HOME) ] || { echo "setup: missing OpenROAD-flow-scripts at FLOW_HOME=$(FLOW_HOME)" >&2; exit 2; }
	@echo "setup: ok"
