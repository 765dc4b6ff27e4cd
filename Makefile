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

.PHONY: all cells netlists test pytest signoff clean
.DELETE_ON_ERROR:

all: cells netlists

cells: $(GDS)

netlists: $(NETLISTS)

$(BUILD)/%.gds: layout/%.py layout/common.py mictra/record.py $(SPEC)
	@mkdir -p $(BUILD)
	$(KLAYOUT) -zz -rd spec=$(SPEC) -rd out=$@ -r $<

$(NETLISTS) &: templates/tia_pair.spice.j2 templates/tia_rnet.spice.j2 mictra/netlist.py mictra/record.py $(SPEC)
	$(PYTHON) -m mictra netlist $(SPEC) --out $(BUILD)

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/tia.toml -D chip=$(CHIP)

test: pytest signoff

clean:
	rm -rf build
