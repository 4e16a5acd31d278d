# ==============================================================================
# Makefile                              Build, simulate and test lilvpp
# ==============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG  := signoff/lilvpp.toml
CORNER  ?= tt
BENCH   ?= system
export PYTHONPATH := $(CURDIR)/python

SYSTEM_RUN := build/signoff/lilvpp.sim.system/spec/system/$(CORNER)
SETUP      := build/setup.stamp
PIP        := -m pip install -q --disable-pip-version-check --root-user-action=ignore

.PHONY: all setup system figures tables sim test signoff trip-vref0 trip200 crossings charge stress layout picture model ctrl flow records records-load records-steps wmargin-sf datasheet-figures clean

# Whole circuit at one corner, then its plots
all: figures

# Python packages of the measurements and tests, and gdstk in the kit's
# Python, which runs the layout script
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) $(PIP) -r requirements.txt
	$(PYTHON_EXE) $(PIP) gdstk
	mkdir -p $(dir $@) && touch $@

# The benches that instantiate the pump take its extracted layout
system: layout
	signoff sim $(CONFIG) system --corner $(CORNER)

figures: system
	$(PYTHON) -m lilvpp.plots $(SYSTEM_RUN) doc/figures

# gm/ID and inverter delay tables
tables: $(SETUP)
	$(PYTHON) -m lilvpp.tables --out doc/tables

# Drawn pump; its picture in doc/figures has a target of its own
layout: $(SETUP)
	$(PYTHON_EXE) layout/pump.py build/gds/pump.gds

picture: layout
	$(PYTHON_EXE) layout/pump.py --picture build/gds/pump.gds doc/figures/pump_layout.png

# One bench at one corner while designing
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: $(SETUP)
	$(PYTHON) -m pytest -q tests
	signoff lock

signoff: layout
	signoff run $(CONFIG)

# R4 check outside CI: VREF through 0 ohm against the 1 kohm of the trip row
trip-vref0: layout
	signoff sim $(CONFIG) trip_vref0 --corner slow

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI
CROSSINGS := ss_hv_cold,ff_lv_hot,ss_rc_fast,ff_rc_slow
crossings: layout
	signoff sim benches/crossings/crossings.toml row wmargin trip timing startup \
	    --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# Trip spread on 200 samples at slow, outside CI. A failed run leaves the row
# without a value, so the statistics are read from the runs whatever signoff
# returns.
TRIP200 := build/signoff/trip200

trip200: layout
	-signoff sim $(CONFIG) trip --corner slow --samples 200 -j 2 --out $(TRIP200)
	$(PYTHON) -m lilvpp.tripstats $(TRIP200)

# Returned charge and refill on the pump's schematic at every corner, outside
# CI: the extracted pump names no device whose channel current could be read
charge: layout
	signoff sim $(CONFIG) charge --corner tt,slow,fast,sf,fs -j 5 --out build/signoff/charge

# Device stress on the pump's schematic at every corner
stress: layout
	signoff sim $(CONFIG) stress --corner tt,slow,fast,sf,fs -j 5 --out build/signoff/stress

# Model bench at typical and both extremes: block runs, fit, model and
# transistor wake
model: layout
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 2 --out build/signoff/model

# READY and FAULT logic: bench around the model and reset test, then the
# OpenROAD flow
ctrl:
	signoff sim $(CONFIG) ctrl --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# Long records of the model in Icarus, outside CI. PARAMS may name a
# model_params.txt of the model bench; without it the model takes its own
# defaults, the fit at tt. Each record exits 1 on a figure outside the band,
# after writing its outputs.
RECORDS := build/records
PARAMS  ?=
RECORD_PARAMS := $(if $(PARAMS),--params $(PARAMS))

records: records-load records-steps

records-load: $(SETUP)
	$(PYTHON) -m lilvpp.records load --out $(RECORDS)/load $(RECORD_PARAMS)

records-steps: $(SETUP)
	$(PYTHON) -m lilvpp.records steps --out $(RECORDS)/steps $(RECORD_PARAMS)

# Write margin at sf for the datasheet's margin curve, outside CI
WMARGIN_SF := build/signoff/wmargin_sf

wmargin-sf: layout
	signoff sim $(CONFIG) wmargin --corner sf --samples 50 -j 1 --out $(WMARGIN_SF)

# Datasheet curves from kept runs. CI_SPEC is the generator's spec folder of a
# whole sign-off run, and CI_SOURCE names that run in the captions.
CI_SPEC   ?= build/signoff/lilvpp/spec
CI_SOURCE ?= .ci/run on a clean clone of commit 3731ddb, extracted pump
MODEL_SOURCE ?= Model records, python3 -m lilvpp.records load, the model's defaults (fit at tt).

datasheet-figures: $(SETUP)
	$(PYTHON) -m lilvpp.datasheet wake doc/figures/wake_corners.png --run tt=$(CI_SPEC)/wake/tt \
	    --run slow=$(CI_SPEC)/wake/slow --run fast=$(CI_SPEC)/wake/fast --source "Wake bench in $(CI_SOURCE)."
	$(PYTHON) -m lilvpp.datasheet trip doc/figures/trip200.png $(TRIP200) \
	    --source "signoff sim $(CONFIG) trip --corner slow --samples 200 -j 2, schematic."
	$(PYTHON) -m lilvpp.datasheet wmargin doc/figures/wmargin_curve.png --run slow=$(CI_SPEC)/wmargin \
	    --run sf=$(WMARGIN_SF)/spec/wmargin --source "wmargin bench, slow in $(CI_SOURCE), sf by make wmargin-sf, schematic."
	$(PYTHON) -m lilvpp.datasheet load doc/figures/model_load.png tt=$(RECORDS)/load/load.csv --source "$(MODEL_SOURCE)"
	$(PYTHON) -m lilvpp.datasheet efficiency doc/figures/model_efficiency.png tt=$(RECORDS)/load/load.csv \
	    --mark 50u=29.272 --source "$(MODEL_SOURCE) Point: efficiency bench at tt in $(CI_SOURCE)."

clean:
	rm -rf build
