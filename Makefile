# every command runs with the clone's own environment, so another clone's install is never imported
VENV = .venv
PYTHON = $(VENV)/bin/python
KIT ?= sky130 sg13g2
CELL ?=
PACKAGES = klayout.db, gdstk, numpy, scipy, spicelib, jinja2, pytest
CONFIGS = sky130 sg13g2

# the specification's Python where the machine has it
BASE_PYTHON := $(or $(shell command -v python3.11),python3)

.PHONY: all setup deps cells check-layout lvs-klayout views test signoff characterise

all: cells check-layout
	$(if $(filter sg13g2,$(KIT)),$(MAKE) lvs-klayout KIT=sg13g2 $(if $(CELL),CELL='$(CELL)'))

# a .venv copied from another clone is made anew, so nothing of that clone stays on its path
setup:
	$(BASE_PYTHON) -m venv --clear $(VENV)
	@echo "setup: .venv made with $$($(PYTHON) --version) from $(BASE_PYTHON)"
	$(PYTHON) -m pip install -e '.[test]'

# the import is tried from / so that the working folder cannot stand in for the installed package
deps:
	@(cd / && $(CURDIR)/$(PYTHON) -c "import $(PACKAGES), divvy_cells, sys; \
	  sys.exit(divvy_cells.__file__ != '$(CURDIR)/divvy_cells/__init__.py')") 2>/dev/null || $(MAKE) setup

cells: deps
	$(PYTHON) -m divvy_cells.build $(addprefix --kit ,$(KIT)) $(addprefix --cell ,$(CELL))

check-layout: deps
	status=0; \
	$(PYTHON) -m divvy_cells.checks.layout $(addprefix --kit ,$(KIT)) $(addprefix --cell ,$(CELL)) || status=1; \
	$(PYTHON) -m divvy_cells.checks.ports $(addprefix --kit ,$(KIT)) $(addprefix --cell ,$(CELL)) || status=1; \
	$(if $(filter sg13g2,$(KIT)),$(PYTHON) -m divvy_cells.checks.ihp_rules --kit sg13g2 $(addprefix --cell ,$(CELL)) || status=1;) \
	exit $$status

lvs-klayout: deps
	$(PYTHON) -m divvy_cells.checks.klayout_lvs $(addprefix --kit ,$(KIT)) $(addprefix --cell ,$(CELL))

views: cells
	for kit in $(KIT); do \
	  mkdir -p views/$$kit/spice views/$$kit/lef; \
	  cp build/$$kit/spice/*.spice views/$$kit/spice/; \
	  cp build/$$kit/lef/*.lef views/$$kit/lef/; \
	  if [ -d build/$$kit/cdl ]; then mkdir -p views/$$kit/cdl; cp build/$$kit/cdl/*.cdl views/$$kit/cdl/; fi; \
	done

test: deps
	$(PYTHON) -m pytest -q

signoff:
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/divvy_$$config.toml || status=1; \
	done; \
	exit $$status

# the long form of each FDCCII bench on the schematic; the extracted block's long forms are not run yet
characterise: cells
	for config in $(CONFIGS); do \
	  for bench in dc zout ac settle; do \
	    signoff sim signoff/divvy_$$config.toml $$bench --schematic --at form=1 -j 2 \
	      --out build/characterise/$$config/$$bench || exit 1; \
	  done; \
	done
