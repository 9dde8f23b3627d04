# aitsizer

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/ota_mmzcc.toml

.PHONY: ota test tables layout netlist cells rebuilt-views guard-ring pending pytest sweep signoff charts clean

ota: tables layout netlist rebuilt-views signoff

test: tables pytest layout netlist rebuilt-views guard-ring pending sweep signoff

# gm/ID tables into build/tables/; an unchanged table is kept
tables:
	$(PYTHON) -m aitsizer tables

# schematics from sizes; the committed copies live under designs/
cells:
	$(PYTHON) -m aitsizer cells

# a fresh copy under build/, which signoff compares with the committed one
rebuilt-views:
	$(PYTHON) -m aitsizer cells --out build/designs

layout:
	$(PYTHON) -m aitsizer layout

netlist:
	$(PYTHON) -m aitsizer netlist

guard-ring: layout
	$(PYTHON) -m aitsizer guard-ring

pending:
	$(PYTHON) -m aitsizer pending

pytest: tables
	$(PYTHON) -m pytest -q

# primitives at the sizes that the sizer may pick, through drc, lvs and pex
sweep:
	bash tests/sweep_sizes.sh

# gm/ID charts into doc/tables/ from the tables in build/tables/
charts:
	$(PYTHON) -m aitsizer charts

signoff:
	$(SIGNOFF) run $(CONFIG) -j $$(nproc)

clean:
	rm -rf build
