# Snorel build, benches and sign-off

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
CONFIG   := signoff/snorel.toml
CORNER   ?= tt
SIM      := signoff sim $(CONFIG)

export PYTHONPATH := $(CURDIR)/model

# Keep numpy's BLAS to the one core that each bench and test is given
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

BLOCK_BENCHES := vco vco_dac detector bias divider_count pfd charge_pump filter outbuf
TEMP_BENCHES  := vco_temp vco_swing_temp detector
LOOP_BENCHES  := settle divider lock blocks loop pump
WHOLE_BENCHES := force

.PHONY: all venv test signoff layout layout-picture bank benches filter-sizing icp-limits logic flow temperature-ends $(BLOCK_BENCHES) $(LOOP_BENCHES) $(WHOLE_BENCHES) clean

all: test

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Project tests
test: venv
	$(PY) -m pytest -v tests

# Whole sign-off run
signoff: layout
	signoff run signoff/cap_bank.toml
	signoff run $(CONFIG)

# One bench at one corner: make vco CORNER=ss
$(BLOCK_BENCHES) $(LOOP_BENCHES) $(WHOLE_BENCHES): layout
	$(SIM) $@ --corner $(CORNER) -j 1

benches: $(BLOCK_BENCHES)

# The logic bench and the reset test, which simulate RTL and no corner
logic: venv
	$(PY) bench/logic.py

# The logic through the kit's stock OpenROAD flow, into build/flow
flow: venv
	$(PY) bench/flow.py

# Temperature ends at the typical process, one run after the other
temperature-ends: venv
	for bench in $(TEMP_BENCHES); do \
	    for temp in -40 125; do \
	        $(SIM) $$bench --corner tt --at temp=$$temp -j 1 --out build/signoff/ends.$$bench.$$temp || exit 1; \
	    done; \
	done

# ICP count limits from the corner records of the last runs of bench blocks
BLOCK_RECORDS := $(foreach corner,tt ss ff,build/signoff/snorel/spec/blocks/$(corner)/corner.json)
icp-limits: venv
	$(PY) -m snorel.icp $(BLOCK_RECORDS)

# Loop filter sizing from the plan's loop figures
filter-sizing: venv
	$(PY) -m snorel.filter

# Drawn switched bank, and its picture in the documentation
layout: venv
	$(PY) layout/cap_bank.py --gds build/layout/cap_bank.gds

# Bank capacitance of every code, on the extracted layout: make bank CORNER=ss
bank: layout
	signoff sim signoff/cap_bank.toml bank --corner $(CORNER) -j 1

layout-picture: venv
	$(PY) layout/cap_bank.py --gds build/layout/cap_bank.gds --png doc/cap_bank_layout.png

clean:
	rm -rf build
