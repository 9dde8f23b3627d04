# aitsizer

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/ota_mmzcc.toml
TABLES ?= build/tables
LOOKUP_CORNERS ?= tt_0c tt_70c ss_0c ss_70c ff_0c ff_70c sf_0c sf_70c fs_0c fs_70c

.PHONY: ota test tables layout netlist benches bode plots cells rebuilt-views guard-ring pending pytest sweep lookups-check model-check signoff charts size size-benchmark mc clean

ota: tables layout netlist rebuilt-views benches signoff

test: tables pytest lookups-check model-check layout netlist rebuilt-views guard-ring pending sweep benches signoff

# gm/ID tables; an unchanged table is kept
tables:
	$(PYTHON) -m aitsizer tables --out $(TABLES)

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

# testbenches as top-level decks
BENCHES = openloop loop step noise rejection swing offset

benches:
	for bench in $(BENCHES); do \
		$(PYTHON) -m aitsizer.views.xschem --bench benches/$$bench.sch build/benches/$$bench.spice || exit 1; \
	done

# Bode plots of the open loop into doc/bode/, from the netlisted openloop bench
bode: benches
	$(PYTHON) -m aitsizer bode

# Bode, step and noise plots into doc/, from the netlisted benches
plots: bode
	$(PYTHON) -m aitsizer.views.step_plot
	$(PYTHON) -m aitsizer.views.noise_plot

guard-ring: layout
	$(PYTHON) -m aitsizer guard-ring

pending:
	$(PYTHON) -m aitsizer pending

# tests/test_mismatch.py runs signoff sim on the netlisted cell and benches
pytest: tables netlist benches
	$(PYTHON) -m pytest -q

# primitives at the sizes that the sizer may pick, through drc, lvs and pex
sweep:
	bash tests/sweep_sizes.sh

# gm/ID charts into doc/tables/ from the tables in build/tables/
charts:
	$(PYTHON) -m aitsizer charts

# table lookups of the test stage against a direct .op, at every corner
lookups-check: tables
	$(PYTHON) tests/lookups_check.py --tables $(TABLES) $(LOOKUP_CORNERS)

# small-signal models against ngspice .ac and .pz on the netlists in tests/cases/model
model-check:
	$(PYTHON) -m aitsizer model-check

# area-minimal sizing of ota_mmzcc; not in make test until a sizing meets every row
size: tables
	$(PYTHON) -m aitsizer size

# the sizing's wall time against ngspice .op and .ac of its result at every corner
size-benchmark: tables
	$(PYTHON) -m aitsizer size-benchmark

# input offset and CMRR over 200 fixed-seed mismatch samples, outside make test
mc: netlist benches
	$(PYTHON) -m aitsizer.views.mc

signoff:
	$(SIGNOFF) run $(CONFIG) -j $$(nproc)

clean:
	rm -rf build
