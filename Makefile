PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# the pins live in pyproject.toml
PINS = $(shell $(PYTHON_SYSTEM) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")

.PHONY: all views cells test rings extract signoff clean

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

# CHECKS
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# The ring check of the drawn rings. signoff runs no bench that reads only a layout, so this stands in for the
# ring_closed row (signoff/pending) and fails unless every ring is closed.
rings: views
	$(PYTHON) -m crumbcap.checks.rings build/gds/guardring_psub.gds build/gds/guardring_nwell.gds build/gds/dac.gds > build/rings.txt || { cat build/rings.txt; exit 1; }
	@cat build/rings.txt
	@grep -qx "ring_closed = 1" build/rings.txt

# the extraction step of the dac command alone: the layout and signoff extract into build/extract/dac_tt.spice
extract: $(PYTHON)
	$(PYTHON) -m crumbcap dac --extract-only

signoff: views rings
	signoff run signoff/prims.toml
	signoff run signoff/dac.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
