# Glacol: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= column_full
CORNER ?= tt

.PHONY: setup column bench seq flow stim layout plots crossings sweep datasheet datasheet_table unit signoff test clean

# Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy scipy matplotlib
	$(PYTHON) -c 'import pytest, numpy, scipy, matplotlib'

# main job: the sixteen-row walk at the typical corner
column: setup layout
	signoff sim signoff/glacol.toml column_full --corner tt

# one bench at one corner while designing
bench: layout
	signoff sim signoff/glacol.toml $(BENCH) --corner $(CORNER)

# sequencer benches in Icarus
seq:
	bash tb/run.sh

# the sequencer through the stock OpenROAD flow, routed and timed (under build/flow)
flow:
	bash flow/run.sh

# input walks of the column benches (generated, committed)
stim:
	$(PYTHON) benches/stimulus.py

# read core GDS under build/layout (never committed)
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/readcore.py

# layout pictures in doc/ (committed)
plots: layout
	klayout -zz -r layout/plot.py

# block benches at the crossings of the supply, temperature and process ranges (outside CI)
crossings:
	benches/crossings.sh

# detection against short resistance: the model bench at every corner, then the sweep at the
# typical and the worst corner with column points on transistors (outside CI, output committed)
SWEEP_CORNERS := tt ss_cold ff_hot sf fs
sweep: setup layout
	rm -rf build/sweep
	mkdir -p build/sweep
	for corner in $(SWEEP_CORNERS); do \
		signoff sim signoff/glacol.toml model --corner $$corner || echo "model bench at $$corner did not pass"; \
		cp -r build/signoff/glacol.sim.model/spec/model/$$corner build/sweep/ || exit 1; \
	done
	$(PYTHON) -m model.sweep doc/detection_sweep.csv doc/detection_sweep.png $(addprefix build/sweep/,$(SWEEP_CORNERS))

# datasheet plots: both reads at tt over supply and temperature and the clamp loop, one run after
# the other on two cores, then the PNGs in doc/ (outside CI, output committed)
DATASHEET_AT := --at vdd=1.08,1.2,1.32 --at temp=-40,25,85
datasheet: setup layout
	signoff sim signoff/glacol.toml read_fast --corner tt $(DATASHEET_AT) -j 2 --out build/signoff/datasheet.read_fast
	signoff sim signoff/glacol.toml read_lp --corner tt $(DATASHEET_AT) -j 2 --out build/signoff/datasheet.read_lp
	signoff sim signoff/glacol.toml clamp_loop --corner tt -j 2 --out build/signoff/datasheet.clamp_loop
	$(PYTHON) doc/datasheet_plots.py build/signoff doc

# corner table of the datasheet from the last whole sign-off run, named by RUN (RUN="CI run on abc1234")
datasheet_table:
	$(PYTHON) doc/datasheet_table.py "$(RUN)" build/signoff/glacol/spec/values.csv signoff/glacol.toml doc/datasheet_table.rst

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
