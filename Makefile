CONFIG := signoff/batten_ladder.toml
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl venv test system signoff clean

all: rtl venv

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
