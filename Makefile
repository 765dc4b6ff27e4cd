# Mictra: make runs the default chip, make test builds and signs off everything
CHIP ?= rf100k
SPEC := specs/$(CHIP).toml
BUILD := build/$(CHIP)
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
STAMP := $(VENV)/installed
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# OpenBLAS kernels of one CPU family on every machine, so that a spec file sizes to the same bytes
export OPENBLAS_CORETYPE := Haswell

SIZES := $(BUILD)/tia.json
# the row cells, bottom to top of the block's stack
CELLS := tia_pair tia_prow tia_nrow tia_rnet tia_caps
GDS := $(CELLS:%=$(BUILD)/%.gds)
NETLISTS := $(CELLS:%=$(BUILD)/%.spice) $(BUILD)/tia.spice

CORNERS := tt ss ff sf fs
GMID := build/gmid
TABLES := $(CORNERS:%=$(GMID)/%.npz)

# the sizing reads tt, ss and ff at 27 C and at both ends of the operating range
SIZING_CORNERS := tt ss ff
SIZING_TABLES := $(foreach corner,$(SIZING_CORNERS),$(GMID)/$(corner).npz $(GMID)/$(corner)-0C.npz $(GMID)/$(corner)-60C.npz)
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
MOS_MODELS := $(wildcard $(KIT_MODELS)/cornerMOShv.lib $(KIT_MODELS)/sg13g2_moshv_*.lib)

.PHONY: all cells netlists sizing tables gmid-check charts compare points crossings test pytest signoff clean
.DELETE_ON_ERROR:

all: sizing netlists cells

cells: $(GDS)

netlists: $(NETLISTS)

# Python packages into the virtual environment. Every rule that runs $(PYTHON) takes the stamp
# as an order-only prerequisite, so a reinstall after pyproject.toml changes rebuilds nothing.
$(STAMP): pyproject.toml
	$(or $(PYTHON_EXE),python3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --upgrade pip==23.2.1
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# The kit's PCell library writes its modules into TMPDIR under fixed names, so two KLayout
# runs that start together clash unless each has a TMPDIR of its own.
$(BUILD)/%.gds: layout/%.py layout/common.py layout/router.py mictra/record.py $(SIZES)
	@mkdir -p $(BUILD)/tmp-$*
	TMPDIR=$(CURDIR)/$(BUILD)/tmp-$* $(KLAYOUT) -zz -rd spec=$(SIZES) -rd out=$@ -r $<

# gm/ID tables, one target per corner
tables: $(TABLES)

$(GMID)/%.npz: mictra/gmid.py $(MOS_MODELS) | $(STAMP)
	$(PYTHON) -m mictra gmid --corner $* --out $(GMID)

$(GMID)/%-0C.npz: mictra/gmid.py $(MOS_MODELS) | $(STAMP)
	$(PYTHON) -m mictra gmid --corner $* --temp 0 --out $(GMID)

$(GMID)/%-60C.npz: mictra/gmid.py $(MOS_MODELS) | $(STAMP)
	$(PYTHON) -m mictra gmid --corner $* --temp 60 --out $(GMID)

# the sizing reads tt, ss and ff
gmid-check: $(SIZING_TABLES) | $(STAMP)
	for table in $(SIZING_TABLES); do \
	    name=$$(basename $$table .npz); \
	    $(PYTHON) -m mictra gmid-check --table $$table --runs $(GMID)/check-$$name || exit 1; \
	done

charts: $(GMID)/tt.npz | $(STAMP)
	$(PYTHON) -m mictra charts --table $< --out $(GMID)

# sizing from the spec's rows and the tt, ss and ff tables; every schematic and layout of the
# chip is drawn from its output
sizing: $(SIZES)

OPTIMUM := $(BUILD)/optimum.json
SIZING_SOURCES := mictra/tia.py mictra/sizing_model.py mictra/sizing_kit.py mictra/lookup.py \
	mictra/electrode.py benches/loads/constants.toml signoff/tia.limits.toml

$(OPTIMUM): $(SPEC) $(SIZING_SOURCES) $(SIZING_TABLES) | $(STAMP)
	@mkdir -p $(BUILD)
	$(PYTHON) -m mictra optimise $(SPEC) --out $@

# The drawn sizes come from the stored end point, so a change to how they are drawn or recorded
# (the planted circuit faults among them) takes seconds and no optimisation.
$(SIZES): $(OPTIMUM) mictra/sizes.py mictra/record.py | $(STAMP)
	$(PYTHON) -m mictra size $(SPEC) --optimum $(OPTIMUM) --out $@

$(NETLISTS) &: $(SIZES) templates/tia.spice.j2 templates/devices.j2 $(CELLS:%=templates/%.spice.j2) \
		mictra/netlist.py mictra/record.py | $(STAMP)
	$(PYTHON) -m mictra netlist $< --out $(BUILD)

# predicted figures beside the simulated and the drawn ones
compare: all | $(STAMP)
	$(PYTHON) -m mictra compare --sizes $(SIZES) --out $(BUILD)/compare

# both chips, each into its own folder
.PHONY: compare-chips
COMPARE_CHIPS := rf100k rf47k

compare-chips: $(COMPARE_CHIPS:%=compare-%)

compare-%: | $(STAMP)
	$(MAKE) CHIP=$* compare

# benches at points of our own that the TIA notes and the design review quote, both chips
points: | $(STAMP)
	$(MAKE) CHIP=rf100k netlists
	$(MAKE) CHIP=rf47k netlists
	$(PYTHON) -m mictra points --out build/points

# every bench at every vertex of the operating range, outside CI
CROSSINGS_DOC := doc/crossings$(if $(filter rf100k,$(CHIP)),,-$(CHIP)).md

crossings: netlists | $(STAMP)
	$(PYTHON) -m mictra crossings --chip $(CHIP) --out build/crossings/$(CHIP) --doc $(CROSSINGS_DOC)

# the offset over 400 mismatch samples at tt, outside CI
.PHONY: mc400

OFFSET_DOC := doc/offset$(if $(filter rf100k,$(CHIP)),,-$(CHIP)).md
OFFSET_WORKERS ?= 4

mc400: netlists | $(STAMP)
	$(PYTHON) -m mictra offset --chip $(CHIP) --out build/mc400/$(CHIP) --doc $(OFFSET_DOC) --workers $(OFFSET_WORKERS)

# every bench on variants of the sizing, each with one quantity scaled, outside CI
.PHONY: draws

draws: $(SIZES) | $(STAMP)
	$(PYTHON) -m mictra draws $(SIZES) --out build/draws/$(CHIP)

# the start-up bench on every one-step move of the sizing, outside CI
.PHONY: steps

STEPS_DOC := doc/steps$(if $(filter rf100k,$(CHIP)),,-$(CHIP)).md
STEPS_WORKERS ?= 3

steps: $(SIZES) | $(STAMP)
	$(PYTHON) -m mictra steps --chip $(CHIP) --out build/steps/$(CHIP) --doc $(STEPS_DOC) --workers $(STEPS_WORKERS)

# electrode loads, generated into benches/loads and doc, committed
.PHONY: loads loads-check

loads: | $(STAMP)
	$(PYTHON) -m mictra electrode

loads-check: | $(STAMP)
	$(PYTHON) -m mictra electrode-check --runs build/loads/check

pytest: all | $(STAMP)
	$(PYTHON) -m pytest -q

# both chips, one after the other; the 47 kOhm chip is the acceptance case
SIGNOFF_CHIPS := rf100k rf47k

signoff: $(SIGNOFF_CHIPS:%=signoff-%)

signoff-%: | $(STAMP)
	$(MAKE) CHIP=$* all
	signoff run signoff/tia.toml -D chip=$*

test: pytest gmid-check loads-check compare-chips signoff

clean:
	rm -rf build
