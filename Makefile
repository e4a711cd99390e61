# ==============================================================================
#  Makefile    Layouts, netlists, tests and sign-off
# ==============================================================================

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/integrator_1v8.toml

.PHONY: all cells flf test signoff clean

all: cells flf

# python environment
$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e .
	touch $@

# layouts and schematics
cells: $(VENV)/.done
	$(PYTHON) -m glelayout.cells --out build

# filter record
flf: $(VENV)/.done
	$(PYTHON) -m glelayout.flf --out build

test: all
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
