PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# the pins live in pyproject.toml
PINS = $(shell $(PYTHON_SYSTEM) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")

.PHONY: all views cells pictures test rings centroids extract mc signoff clean

all: views

$(PYTHON):
	$(PYTHON_SYSTEM) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "Python 3.11 is needed for the venv"; exit 1; }
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PINS)

# VIEWS
# every cell of crumbcap/cells.py, schematic and layout from one parameter set
views: $(PYTHON)
	$(PYTHON) -m crumbcap cells --out build/cells --gds build/gds

# refreshes the committed schematics from the generator
cells: views
	cp build/cells/*.spice cells/

# the layout pictures of doc/pair_mirror.md, rendered from the GDS with the kit's KLayout layer colours
pictures: views
	PYTHONPATH=. $(PYTHON) doc/pictures.py matchedpair_n mirror_p

# CHECKS
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# The ring check of the drawn rings. signoff runs no bench that reads only a layout, so this stands in for the
# ring_closed row (signoff/pending) and fails unless every ring is closed.
rings: views
	$(PYTHON) -m crumbcap.checks.rings build/gds/guardring_psub.gds build/gds/guardring_nwell.gds build/gds/matchedpair_n.gds \
		build/gds/mirror_p.gds build/gds/dac.gds > build/rings.txt || { cat build/rings.txt; exit 1; }
	@cat build/rings.txt
	@grep -qx "ring_closed = 1" build/rings.txt

# The common-centroid check of the pair and the mirror. The kit's mismatch has no term for a device's position, so
# a wrong finger order shows only here: it fails when the gate-area centroids of the two halves are over 5 nm apart.
centroids: views
	$(PYTHON) -m crumbcap.checks.centroid build/gds/matchedpair_n.gds build/gds/mirror_p.gds > build/centroids.txt || { cat build/centroids.txt; exit 1; }
	@cat build/centroids.txt
	@grep -qx "centroid_ok = 1" build/centroids.txt

# the extraction step of the dac command alone: the layout and signoff extract into build/extract/dac_tt.spice
extract: $(PYTHON)
	$(PYTHON) -m crumbcap dac --extract-only

# The DAC's linearity over N mismatch samples at tt, 3.3 V, 27 degC, into build/mc/summary.md; NETLIST may name
# another DAC netlist, such as cells/dac.spice
N ?=
NETLIST ?= build/extract/dac_tt.spice
JOBS ?= $(shell nproc)
mc: $(PYTHON)
	$(PYTHON) -m crumbcap.analysis.mc --samples "$(N)" --netlist "$(NETLIST)" --jobs "$(JOBS)"

signoff: views rings centroids
	signoff run signoff/prims.toml
	signoff run signoff/dac.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
