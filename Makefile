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

.PHONY: all gmid cells flf sizing ota stage views veriloga check-geometry test test-units test-signoff signoff values corners-schematic schematic-tt mc500 stacked stage-rc datasheet picture clean

all: gmid cells flf sizing ota stage views veriloga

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

# xschem symbols of every cell and block from their cell objects, and the
# blocks' LEF from their GDS, to build/xschem and build/lef; the committed
# copies under xschem/ and lef/ are held equal to these by signoff
views: cells ota stage
	$(PYTHON) -m glelayout.views --out build

# behavioural OTA model and its parameters from the committed fit
OSDI := build/veriloga/ota_miller.osdi

veriloga: $(OSDI) build/veriloga/ota_miller_model.spice

$(OSDI): veriloga/ota_miller.va
	mkdir -p $(@D)
	openvaf $< -o $@

build/veriloga/ota_miller_model.spice: design/ota_miller_model.toml glelayout/views/model.py | $(VENV)/.done
	$(PYTHON) -m glelayout.views.model include

# The tests and the sign-off run side by side: the tests are mostly one
# simulation at a time while the sign-off fills every core, so together they
# take little longer than the sign-off alone. Each one's output is held until
# it ends, so the two logs do not mix. After the sign-off, the measured record
# must equal the fresh run to its printed digit, the model must hold against
# the fresh extraction and the datasheet must equal a fresh one from the
# record.
test: all
	$(MAKE) --no-print-directory --output-sync=target -j 2 test-units test-signoff
	$(PYTHON) -m glelayout.measure.balance
	$(PYTHON) -m glelayout.measure.balance --block flf_stage1
	$(PYTHON) -m glelayout.measure.values
	$(SCHEMATIC_TT)
	$(PYTHON) -m glelayout.views.measured compare
	$(PYTHON) -m glelayout.views.model check
	$(PYTHON) -m glelayout.datasheet --check

test-units:
	$(PYTHON) -m pytest -q
	$(PYTHON) -m glelayout.checks.geometry

test-signoff:
	signoff run $(CONFIG)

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

# every bench on the schematics at tt and 27 C, the datasheet's figures
# before extraction; signoff sim exits 1 on a missed row, which
# dynamic_range is, so the run fails here only where it printed no figure
SCHEMATIC_TT := signoff sim $(CONFIG) $(BENCHES) --schematic --corner tt --at temp=27 \
                --samples 0 -j $(CORES) --out build/signoff/schematic-tt \
                > build/signoff/schematic-tt.txt 2>&1 || true; \
                cat build/signoff/schematic-tt.txt; \
                grep -q '^row .*, \(met\|missed\) on the schematic:' build/signoff/schematic-tt.txt && \
                ! grep -q 'not measured\|SIGNOFF ERROR' build/signoff/schematic-tt.txt

schematic-tt: all
	mkdir -p build/signoff
	$(SCHEMATIC_TT)

# The measured record from the last signoff run and the schematic run, the
# model's parameters fitted to it and the datasheet with its plots, all
# committed. Run after signoff run signoff/integrator_1v8.toml.
datasheet: schematic-tt
	$(PYTHON) -m glelayout.views.measured write
	$(PYTHON) -m glelayout.views.model fit
	$(PYTHON) -m glelayout.views.model include
	$(PYTHON) -m glelayout.datasheet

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

# flf_stage1 extracted with wire resistance, measured once beside the same runs
# with "c": hd3 and noise at tt, 27 C and at ff, 125 C, and hd3 at ff, 125 C
# with the input 100 mV over vcm. Not part of make test, because one hd3 run
# on the "rc" netlist takes over 20 minutes. Three runs go at a time.
STAGE_CONFIG_c       := $(CONFIG)
STAGE_CONFIG_rc      := signoff/integrator_1v8_rc.toml
STAGE_POINT_hd3_tt   := hd3 --corner tt --at temp=27 --at vin_cm_mv=0 --at idac_ua=0
STAGE_POINT_hd3_ff   := hd3 --corner ff --at temp=125 --at vin_cm_mv=0 --at idac_ua=0
STAGE_POINT_hd3_cm   := hd3 --corner ff --at temp=125 --at vin_cm_mv=100 --at idac_ua=0
STAGE_POINT_noise_tt := noise --corner tt --at temp=27
STAGE_POINT_noise_ff := noise --corner ff --at temp=125
STAGE_POINTS         := hd3_tt hd3_ff hd3_cm noise_tt noise_ff

stage-rc: all
	signoff extract $(STAGE_CONFIG_rc) flf_stage1 --out build/signoff/stage-rc \
	    --to build/signoff/stage-rc/netlist
	@echo "flf_stage1 rc: $$(grep -c '^R' build/signoff/stage-rc/netlist/flf_stage1.spice) wire resistors"
	$(MAKE) -k -j 3 $(addprefix stage-rc/rc/,$(STAGE_POINTS)) $(addprefix stage-rc/c/,$(STAGE_POINTS))

# signoff sim exits 1 on a missed row, which dynamic_range is at every point,
# so a run fails here only where it printed no figure
stage-rc/%:
	mkdir -p build/signoff/stage-rc-sim/$(*D)
	signoff sim $(STAGE_CONFIG_$(*D)) $(STAGE_POINT_$(*F)) --samples 0 -j 1 \
	    --out build/signoff/stage-rc-sim/$* > build/signoff/stage-rc-sim/$*.txt 2>&1 || true
	cat build/signoff/stage-rc-sim/$*.txt
	grep -q '^row .*, \(met\|missed\):' build/signoff/stage-rc-sim/$*.txt
	! grep -q 'not measured\|SIGNOFF ERROR' build/signoff/stage-rc-sim/$*.txt

# a picture of the OTA's layout, never committed
picture: ota
	$(PYTHON) -m glelayout.measure.picture build/gds/ota_miller.gds build/pictures/ota_miller.png

clean:
	rm -rf build
