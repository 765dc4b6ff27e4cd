# Mictra: make runs the default chip, make test builds and signs off everything
CHIP ?= rf100k
SPEC := specs/$(CHIP).toml
BUILD := build/$(CHIP)
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := tia_pair tia_rnet
GDS := $(CELLS:%=$(BUILD)/%.gds)
NETLISTS := $(CELLS:%=$(BUILD)/%.spice)

CORNERS := tt ss ff sf fs
GMID := build/gmid
TABLES := $(CORNERS:%=$(GMID)/%.npz)
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
MOS_MODELS := $(wildcard $(KIT_MODELS)/cornerMOShv.lib $(KIT_MODELS)/sg13g2_moshv_*.lib)

.PHONY: all cells netlists tables gmid-check charts test pytest signoff clean
.DELETE_ON_ERROR:

all: cells netlists

cells: $(GDS)

netlists: $(NETLISTS)

# The kit's PCell library writes its modules into TMPDIR under fixed names, so two KLayout
# runs that start together clash unless each has a TMPDIR of its own.
$(BUILD)/%.gds: layout/%.py layout/common.py mictra/record.py $(SPEC)
	@mkdir -p $(BUILD)/tmp-$*
	TMPDIR=$(CURDIR)/$(BUILD)/tmp-$* $(KLAYOUT) -zz -rd spec=$(SPEC) -rd out=$@ -r $<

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

$(NETLISTS) &: templates/tia_pair.spice.j2 templates/tia_rnet.spice.j2 mictra/netlist.py mictra/record.py $(SPEC)
	$(PYTHON) -m mictra netlist $(SPEC) --out $(BUILD)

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

test: pytest gmid-check loads-check signoff

clean:
	rm -rf build
