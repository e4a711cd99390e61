# ==============================================================================
#  Makefile    Layouts, netlists, tests and sign-off
# ==============================================================================

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/integrator_1v8.toml
BENCHES     := $(basename $(notdir $(wildcard benches/*.sp)))
CORNERS     := tt,ss,ff,sf,fs
TEMPS       := -40,27,125
CORES       ?= $(shell nproc)
PDK_ROOT    ?= /opt/pdk
KIT_MODELS  := $(PDK_ROOT)/sky130A/libs.tech/combined

# the sources of this folder, never those of another copy that installed the
# package, so a planted fault in a copy of the project is what runs
export PYTHONPATH := $(CURDIR)

.PHONY: all gmid cells flf sizing ota stage check-geometry test signoff values corners-schematic mc500 stacked picture clean

all: gmid cells flf sizing ota stage

# python environment
$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e .
	touch $@

# gm/ID tables, swept again only when the sweep or the kit's FET models change
gmid: build/gmid/.done

build/gmid/.done: glelayout/design/gmid.py $(KIT_MODELS)/sky130.lib.spice \
                  $(KIT_MODELS)/continuous/models_fet.spice \
                  $(wildcard $(KIT_MODELS)/continuous/parameters_fet_*.spice) | $(VENV)/.done
	$(PYTHON) -m glelayout.design.gmid --out build/gmid
	touch $@

# layouts and schematics
cells: $(VENV)/.done
	$(PYTHON) -m glelayout.primitives.cells --out build

# centroid, dummies and rings on the built GDS, cells and blocks
check-geometry: cells ota stage
	$(PYTHON) -m glelayout.checks.geometry

# filter record
flf: $(VENV)/.done
	$(PYTHON) -m glelayout.design.flf --out build

# OTA sizing from the tables, the limits and the filter record, run every time
# and skipped inside when the digest of everything it reads is unchanged; the
# cells are drawn from the committed copy under design/
sizing: gmid flf
	$(PYTHON) -m glelayout.design.sizing --out build/sizing

ota: $(VENV)/.done
	$(PYTHON) -m glelayout.blocks.ota --out build

# integrator stage schematic from the filter and OTA records
stage: $(VENV)/.done
	$(PYTHON) -m glelayout.blocks.stage --out build

test: all
	$(PYTHON) -m pytest -q
	$(PYTHON) -m glelayout.checks.geometry
	signoff run $(CONFIG)
	$(PYTHON) -m glelayout.measure.balance
	$(PYTHON) -m glelayout.measure.balance --block flf_stage1
	$(PYTHON) -m glelayout.measure.values

# array values against the netlists of the last signoff run
values:
	$(PYTHON) -m glelayout.measure.values

signoff: all
	signoff run $(CONFIG)

# every bench on the schematics at five corners and three temperatures
corners-schematic: all
	signoff sim $(CONFIG) $(BENCHES) --schematic --corner $(CORNERS) \
	    --at temp=$(TEMPS) --samples 0 -j $(CORES) \
	    --out build/signoff/corners-schematic

# 500 mismatch samples of op and hd3 at tt on the extracted netlists, and the
# yield of every binding row they read
mc500: all
	signoff sim $(CONFIG) op hd3 --corner tt --at temp=27 --samples 500 -j $(CORES) \
	    --out build/signoff/mc500
	$(PYTHON) -m glelayout.measure.yields build/signoff/mc500

# The area study's second drawing, the resistor bank under the integrating
# array: drawn, checked for DRC, LVS and extraction, and its hd3 and noise
# benches run after extraction at every corner point, in runs of their own.
STACKED := -D stage_layout=build/stacked/gds/flf_stage1.gds

stacked: all
	$(PYTHON) -m glelayout.blocks.stage --drawing stacked --out build/stacked
	signoff run $(CONFIG) $(STACKED) --only drc,lvs,pex --out build/signoff/stacked
	signoff sim $(CONFIG) $(STACKED) hd3 noise --samples 0 -j $(CORES) \
	    --out build/signoff/stacked-sim

# a picture of the OTA's layout, never committed
picture: ota
	$(PYTHON) -m glelayout.measure.picture build/gds/ota_miller.gds build/pictures/ota_miller.png

clean:
	rm -rf build
