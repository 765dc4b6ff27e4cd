# Mictra: make runs the default chip, make test builds and signs off everything
CHIP ?= rf100k
SPEC := specs/$(CHIP).toml
BUILD := build/$(CHIP)
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZES := $(BUILD)/tia.json
CELLS := tia_pair tia_rnet
GDS := $(CELLS:%=$(BUILD)/%.gds)
NETLISTS := $(CELLS:%=$(BUILD)/%.spice) $(BUILD)/tia.spice

CORNERS := tt ss ff sf fs
GMID := build/gmid
TABLES := $(CORNERS:%=$(GMID)/%.npz)
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
MOS_MODELS := $(wildcard $(KIT_MODELS)/cornerMOShv.lib $(KIT_MODELS)/sg13g2_moshv_*.lib)

.PHONY: all cells netlists sizing tables gmid-check charts compare test pytest signoff clean
.DELETE_ON_ERROR:

all: sizing netlists cells

cells: $(GDS)

netlists: $(NETLISTS)

# The kit's PCell library writes its modules into TMPDIR under fixed names, so two KLayout
# runs that start together clash unless each has a TMPDIR of its own.
$(BUILD)/%.gds: layout/%.py layout/common.py layout/router.py mictra/record.py $(SIZES)
	@mkdir -p $(BUILD)/tmp-$*
	TMPDIR=$(CURDIR)/$(BUILD)/tmp-$* $(KLAYOUT) -zz -rd spec=$(SIZES) -rd out=$@ -r $<

# gm/ID tables, one target per corner
tables: $(TABLES)

$(GMID)/%.npz: mictra/gmid.py $(MOS_MODELS)
	$(PYTHON) -m mictra gmid --corner $* --out $(GMID)

# the sizing reads tt, ss and ff
gmid-check: $(GMID)/tt.npz $(GMID)/ss.npz $(GMID)/ff.npz
	for corner in tt ss ff; do \
	    $(PYTHON) -m mictra gmid-check --table $(GMID)/$$corner.npz --runs $(GMID)/check-$$corner || exit 1; \
	done

charts: $(GMID)/tt.npz
	$(PYTHON) -m mictra charts --table $< --out $(GMID)

# sizing from the spec's rows and the tt, ss and ff tables; every schematic and layout of the
# chip is drawn from its output
sizing: $(SIZES)

SIZING_SOURCES := mictra/tia.py mictra/sizing_model.py mictra/sizing_kit.py mictra/lookup.py mictra/record.py \
	mictra/electrode.py benches/loads/constants.toml signoff/tia.limits.toml

$(SIZES): $(SPEC) $(SIZING_SOURCES) $(GMID)/tt.npz $(GMID)/ss.npz $(GMID)/ff.npz
	@mkdir -p $(BUILD)
	$(PYTHON) -m mictra size $(SPEC) --out $@

$(NETLISTS) &: $(SIZES) templates/tia.spice.j2 templates/tia_pair.spice.j2 templates/tia_rnet.spice.j2 \
		mictra/netlist.py mictra/record.py
	$(PYTHON) -m mictra netlist $< --out $(BUILD)

# predicted figures beside the schematic's simulated ones at tt
compare: all
	$(PYTHON) -m mictra compare --sizes $(SIZES) --out $(BUILD)/compare

# electrode loads, generated into benches/loads and doc, committed
.PHONY: loads loads-check

loads:
	$(PYTHON) -m mictra electrode

loads-check:
	$(PYTHON) -m mictra electrode-check --runs build/loads/check

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/tia.toml -D chip=$(CHIP)

test: pytest gmid-check loads-check compare signoff

clean:
	rm -rf build
