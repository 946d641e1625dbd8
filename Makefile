# ---------------------------------------------------------------------------
# Makefile  Build, merge, test and sign off the jeage libraries
# ---------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
# The tree's own source comes first on the path, so that a copy of the project
# (a planted fault) runs its own code and writes its own build
JEAGE    := PYTHONPATH=src $(VENV)/bin/python -m jeage
CONFIG   ?= signoff/jeage-ci.toml
AGED_CI  := signoff/jeage-ci-aged.toml
MAP_CI   := signoff/jeage-ci-map.toml
FLOP     := signoff/sdfxtp_1.toml
CONSTRAINTS ?= ci
RELEASE  := signoff/jeage.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)

.PHONY: all library test merge map signoff gates three-state-arcs release clean extraction-study \
        histograms aged-netlists idvg shifts nbti-tables eol-worst stress-check \
        age-check fault-impact cell-medians step-control kit-consistency three-state-load flop \
        flop-report trial-time ageing-report constraint-grid

# Everything the tests read: the CI sample at tt, its aged corners, the cells
# mapped at eol_idle, eol_worst, and sdfxtp_1 at tt with the CI subset of its
# constraints
all:
	$(MAKE) library
	$(MAKE) library CONFIG=$(AGED_CI)
	$(MAKE) library CONFIG=$(MAP_CI)
	$(MAKE) eol-worst CONFIG=$(AGED_CI)
	$(MAKE) flop

# CI sample: extract, characterise, write and merge
library: $(VENV)/ready
	$(JEAGE) -j $(JOBS) build --config $(CONFIG)

test: $(VENV)/ready
	PYTHONPATH=src $(VENV)/bin/python -m pytest -q

# sdfxtp_1 at tt: CLK to Q, pins, power, leakage and the constraint searches of
# CONSTRAINTS on the committed grid, the CI subset (ci) or every search (all)
flop: $(VENV)/ready
	$(JEAGE) -j $(JOBS) build --config $(FLOP) --constraints $(CONSTRAINTS)

# The committed constraint grid of sdfxtp_1 (tech/constraint_grid.toml), from the
# rounds of added points at tt and eol_idle
constraint-grid: aged-netlists
	$(JEAGE) -j $(JOBS) constraint-grid

# Wall time of one setup and one hold trial of sdfxtp_1, and of the model parse
trial-time: $(VENV)/ready
	$(JEAGE) trial-time

# reports/sdfxtp_1.md from the release's constraint data at every corner,
# signoff's reference table at tt and direct searches at the points of finding P2
flop-report: $(VENV)/ready
	rm -rf build/signoff/sdfxtp_1
	signoff run $(FLOP) --only reference
	$(JEAGE) -j $(JOBS) flop-report

# Stress tables, shift tables and aged netlists of every release cell and aged corner
aged-netlists: $(VENV)/ready
	$(JEAGE) -j $(JOBS) age-all --config $(RELEASE)

# Threshold shift of each device geometry against its applied shift (5 %)
idvg: aged-netlists
	$(JEAGE) -j $(JOBS) idvg --config $(RELEASE)

# reports/shifts.md, from the tables that make aged-netlists writes
shifts: $(VENV)/ready
	$(JEAGE) shifts --config $(RELEASE)

# reports/ageing.md from the built release: aged against fresh tables per arc
# class and cell, eol_worst against each eol netlist, and the flip-flop's
# CLK to Q, setup, hold and pulse width per corner
ageing-report: $(VENV)/ready
	$(JEAGE) ageing-report --config $(RELEASE)

# Tables of doc/nbti_model.rst
nbti-tables: $(VENV)/ready
	$(JEAGE) -j $(JOBS) nbti-tables

# Per-point maximum of the end-of-life corners of CONFIG
eol-worst: $(VENV)/ready
	$(JEAGE) worst --config $(CONFIG)

# Every timing table of one cell per fault, with it and without, at the corner
# where it acts most; the clean corners are built first for the cross-check
fault-impact: aged-netlists
	$(JEAGE) -j $(JOBS) build --config $(RELEASE) --cells nor3_4 --corners eol_idle
	$(JEAGE) -j $(JOBS) build --config $(RELEASE) --cells a221oi_1 --corners eol_skewed
	$(JEAGE) -j $(JOBS) fault-impact

# Bare schematic at the heaviest load and extraction at the lightest, against
# the kit, for the release cells and the support candidates of tech/kit.toml.
# It reads the full medians of 'make cell-medians', which must be made first,
# and stops with an error when that run is missing or did not judge the cells.
kit-consistency: $(VENV)/ready
	$(JEAGE) -j $(JOBS) kit-consistency

# Per-cell and per-class kit medians of every release cell at tt. The reference
# check fails on the cells that miss the median and exits 1 with a judged report;
# any other exit is a run that failed.
cell-medians: $(VENV)/ready
	$(JEAGE) -j $(JOBS) build --config $(RELEASE) --corners tt
	rm -rf build/signoff/cell_medians
	signoff run signoff/cell_medians.toml --only reference; \
	status=$$?; \
	if [ $$status -gt 1 ]; then echo "signoff failed on the tt cells ($$status)"; exit 1; fi
	$(JEAGE) cell-medians

# Maximum step of the decks against a 1 ps step, on a221oi_1 and the fastest
# cells; it exits 1 where an arc misses the 0.5 ps limit
step-control: $(VENV)/ready
	$(JEAGE) -j $(JOBS) stepcheck a221oi_1:A1 inv_1:A nand2_1:A

# Value checks of the planted faults
stress-check: $(VENV)/ready
	PYTHONPATH=src $(VENV)/bin/python -m pytest -q tests/test_stress.py -k hand

age-check: $(VENV)/ready
	PYTHONPATH=src $(VENV)/bin/python -m pytest -q tests/test_kit.py -k "age or eol"

merge: $(VENV)/ready
	$(JEAGE) merge --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# Yosys mapping of the small designs with a corner's merged library
map: $(VENV)/ready
	$(JEAGE) map --corner $(CORNER)

# Arcs of ebufn_4 alone, wherever its library stands
three-state-arcs: $(VENV)/ready
	signoff run signoff/ebufn_4.toml --only liberty,arcs -v

# ebufn_4 at tt, and OpenSTA's delay and slew of its Z tables at three loads
# against direct ngspice runs; it exits 1 where a point misses 5 % or 2 ps
three-state-load: $(VENV)/ready
	$(JEAGE) -j $(JOBS) build --config $(RELEASE) --cells ebufn_4 --corners tt
	$(JEAGE) -j $(JOBS) z-check --corner tt

# Parts of the disabled Z capacitance of ebufn_4 on the built tt netlist, with its
# Z-side junctions by hand (reports/z_capacitance.md); two ngspice processes at most
.PHONY: z-capacitance
z-capacitance: $(VENV)/ready
	$(JEAGE) -j $(JOBS) z-capacitance

# Per-cell kit median and pending accuracy rows, after signoff
gates: $(VENV)/ready
	$(JEAGE) gates --config $(CONFIG)

release: CONFIG = $(RELEASE)
release: library
	$(JEAGE) worst --config $(RELEASE)
	signoff run $(RELEASE) --release
	$(MAKE) flop CONSTRAINTS=all
	signoff run $(FLOP) --release

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

clean:
	rm -rf build

# Supply treatment study (datasheet section 3). The pooled median of a treatment
# may miss the bound, and signoff then exits 1 with a judged report; any other
# exit is a run that failed. Each run's folder is emptied first, so that no
# report of an earlier run can stand in for it.
extraction-study: library
	$(JEAGE) -j $(JOBS) light-load
	$(JEAGE) -j $(JOBS) study-build
	for mode in signal every c; do \
	    rm -rf build/signoff/extraction-$$mode; \
	    signoff run signoff/extraction.toml --only reference -D mode=$$mode; \
	    status=$$?; \
	    if [ $$status -gt 1 ]; then echo "signoff failed on mode $$mode ($$status)"; exit 1; fi; \
	done
	$(JEAGE) study-report

# Source and drain resistance counted once or twice, and the inv_1 first-point
# ladder of the extraction repairs (reports/extraction_repairs.md)
.PHONY: extraction-repairs
extraction-repairs: $(VENV)/ready
	$(JEAGE) -j $(JOBS) extraction-repairs

histograms: $(VENV)/ready
	$(JEAGE) histograms --config $(CONFIG)
