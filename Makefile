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
LOOP_BENCHES  := settle divider lock blocks loop pump ampcal tracking
WHOLE_BENCHES := force powerdown

.PHONY: all venv test powerdown-release signoff results plots area layout layout-picture bank benches filter-sizing icp-limits logic flow temperature-ends crossings crossings-summary pushing $(BLOCK_BENCHES) $(LOOP_BENCHES) $(WHOLE_BENCHES) clean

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
	signoff run signoff/outbuf_crossing.toml

# Results tables and plots of the README and datasheet from a sign-off run:
# make results plots RUN=build/signoff DATE=2026-12-22 LABEL="clean-clone CI run"
RUN   ?= build/signoff
DATE  ?=
LABEL ?= sign-off run

results: venv
	$(PY) doc/results.py $(RUN) --date "$(DATE)" --label "$(LABEL)"

plots: layout
	$(PY) doc/plots.py $(RUN) --label "$(LABEL) of $(DATE)"

# MIM plate area by block and the area estimate of the undrawn blocks
area: venv
	$(PY) doc/area.py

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

# Each block's shortest bench once at each crossing of the specification's ranges, outside CI
CROSSINGS        := ss_cold ff_hot ss_passives_low ff_passives_high
CROSSING_BENCHES := blocks vco_dac detector bias divider pfd charge_pump filter outbuf force settle bank
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossings/$(bench).$(crossing).time))

crossings: $(CROSSING_RUNS)
	$(MAKE) crossings-summary

crossings-summary: venv
	$(PY) bench/crossings/summary.py build/crossings --out build/crossings/summary.rst --benches $(CROSSING_BENCHES) --crossings $(CROSSINGS)

# One bench at one crossing; a failed run is recorded in its .time file and judged by the summary
build/crossings/%.time: | layout
	@mkdir -p build/crossings
	bash -c 'TIMEFORMAT="cpu_s %3U %3S"; { time signoff sim bench/crossings/$(if $(filter bank,$(basename $*)),cap_bank,snorel).toml $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; echo "status $$?" >&2; } 2> $@.part'
	mv $@.part $@

# Power-down release of the bias and oscillator at tt, outside CI, and its plot
powerdown-release: layout
	signoff sim bench/release.toml powerdown_release --corner tt -j 1 --out build/release
	$(PY) bench/release_plot.py build/release/spec/powerdown_release/tt/powerdown_release.raw --out doc/powerdown_release.png

# Supply pushing of every band and the ripple spurs at each corner, outside CI; a failed run is kept in
# its .time file with its status
PUSHING_RUNS := $(foreach corner,tt ss ff,build/pushing/$(corner).time)

pushing: $(PUSHING_RUNS)

build/pushing/%.time: | layout
	@mkdir -p build/pushing
	bash -c 'TIMEFORMAT="cpu_s %3U %3S"; { time signoff sim bench/pushing.toml pushing --corner $* -j 1 --out build/pushing/$* > build/pushing/$*.log 2>&1; echo "status $$?" >&2; } 2> $@.part'
	mv $@.part $@

# ICP count limits from the corner records of the last runs of bench blocks
BLOCK_RECORDS := $(foreach corner,tt ss ff,build/signoff/snorel/spec/blocks/$(corner)/corner.json)
icp-limits: venv
	$(PY) -m snorel.icp $(BLOCK_RECORDS) --corners tt ss ff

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
