# ---------------------------------------------------------------------------
# Makefile  Build, merge, test and sign off the jeage libraries
# ---------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
JEAGE    := $(VENV)/bin/jeage
CONFIG   ?= signoff/jeage-ci.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)

.PHONY: library test merge signoff release clean extraction-study histograms

# CI sample: extract, characterise, write and merge
library: $(VENV)/ready
	$(JEAGE) -j $(JOBS) build --config $(CONFIG)

test: $(VENV)/ready
	$(VENV)/bin/pytest -q

merge: $(VENV)/ready
	$(JEAGE) merge --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

release: CONFIG = signoff/jeage.toml
release: library
	signoff run signoff/jeage.toml --release

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

clean:
	rm -rf build

# Supply treatment study (datasheet section 3)
extraction-study: $(VENV)/ready
	$(JEAGE) -j $(JOBS) study-build
	for mode in signal every c; do \
	    signoff run signoff/extraction.toml --only reference -D mode=$$mode || true; \
	done
	$(JEAGE) study-report

histograms: $(VENV)/ready
	$(JEAGE) histograms --config $(CONFIG)
