# What the release claims: the brief's scope against the tree, README blocks from the reports, the tag.
#   make scope-check   every item of docs/scope.tsv is built or has its row in reports/unmet.tsv
#   make unmet-scope   rewrite the 'scope ...' rows of reports/unmet.tsv from docs/scope.tsv and the tree
#   make readme        rewrite README's generated blocks (cell table, results) from cells/ and reports/
#   make readme-check  README's generated blocks equal what the generator writes now
#   make release TAG=<name>   tag HEAD, refused while reports/unmet.tsv holds a row (tools/release.py)
.PHONY: scope-check unmet-scope readme readme-check release

scope-check:
	@$(PYTHON_EXE) $(TOP)/tools/scope.py check
unmet-scope:
	@$(PYTHON_EXE) $(TOP)/tools/scope.py update
readme:
	@$(PYTHON_EXE) $(TOP)/tools/readme.py
readme-check:
	@$(PYTHON_EXE) $(TOP)/tools/readme.py --check
release:
	@$(if $(TAG),,echo "release: give the tag, make release TAG=<name>" >&2; exit 2)
	@$(PYTHON_EXE) $(TOP)/tools/release.py --tag $(TAG)
