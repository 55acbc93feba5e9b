PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# the pins live in pyproject.toml
PINS = $(shell $(PYTHON_SYSTEM) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")

GDS := build/gds/unitarray.gds build/gds/unitarray_7x8.gds
SOURCES := $(shell find crumbcap -name '*.py')

.PHONY: all views cells schematics test signoff clean

all: views

$(PYTHON):
	$(PYTHON_SYSTEM) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "Python 3.11 is needed for the venv"; exit 1; }
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PINS)

# VIEWS
build/gds/unitarray.gds: $(PYTHON) $(SOURCES)
	$(PYTHON) -m crumbcap prim mimarray --rows 6 --cols 8 --dummies 1 --centroid --out build/gds/unitarray.gds

# an odd row count puts a spare row at the centre of the main band
build/gds/unitarray_7x8.gds: $(PYTHON) $(SOURCES)
	$(PYTHON) -m crumbcap prim mimarray --rows 7 --cols 8 --dummies 1 --centroid --out build/gds/unitarray_7x8.gds

schematics: $(PYTHON)
	$(PYTHON) -m crumbcap cells --out build/cells

views: $(GDS) schematics

# refreshes the committed schematics from the generator
cells: schematics
	cp build/cells/*.spice cells/

# CHECKS
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/prims.toml
	signoff run signoff/dac.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
