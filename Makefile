CONFIG := signoff/batten_ladder.toml
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl venv test system signoff clean layout

all: rtl venv layout

include rtl/rtl.mk

# PYTHON ENVIRONMENT
venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	cp requirements.txt $@

test: all
	python3 -m pytest

system: all
	signoff sim $(CONFIG) system --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec

# CORNER CROSSINGS
# Outside CI: the shortest bench of each block at the crossings of process, supply and temperature.
.PHONY: crossings
crossings: all
	python3 scripts/crossings.py

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ladder_core.gds

build/layout/ladder_core.gds: layout/ladder_core.tcl scripts/rhigh_marks.py
	rm -f $@
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ladder_core.tcl < /dev/null > magic.log 2>&1
	test -f $@ || (tail -20 build/layout/magic.log; false)
	$${PYTHON_EXE:-python3} scripts/rhigh_marks.py $@

# MODEL RECORDS
# Outside CI: the model bench at every corner, then the long sweeps on the Verilog-A model,
# written to doc/records.
.PHONY: model-records
model-records: all
	python3 scripts/model_records.py

# DATASHEET
# Outside CI: plots and tables of doc/datasheet.rst from a whole signoff run and the model records.
.PHONY: datasheet
DATASHEET_RUN ?= build/signoff/batten_ladder
datasheet: venv
	python3 scripts/datasheet.py $(DATASHEET_RUN)

# LOGIC FLOW
# The kit's stock OpenROAD flow on the controller, with every result under build/flow.
.PHONY: flow
flow:
	python3 flow/run_flow.py build/flow
