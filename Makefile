# ==============================================================================
# Makefile                      Etaram build, benches and tests
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODELS  := signoff/etaram.toml
DRAWN   := $(filter-out $(MODELS),$(CONFIGS))
# An array-size ngspice run holds about 4 GB with the kit's per-instance
# models, so at most five run at once on a 24 GB machine.
JOBS    ?= 5
STAMP   := build/.deps

.PHONY: all deps netlists cosim tables layout pictures array dr8 retention plots test signoff pending crossings clean

all: test

# Python packages
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

# Generated netlists and benches, checked against the committed copies; the
# tile loads against a fresh extraction of the drawn cell
netlists: deps layout
	$(PYTHON) tools/cell_loads.py --check
	$(PYTHON) tools/gen_netlists.py --check

cosim:
	tools/build_cosim.sh build/cosim

tables: deps
	$(PYTHON) tools/device_tables.py

# Drawn core, bit cell, array and the 4 x 4 block of tiles, build/gds/{cell}.gds
layout: deps
	$(PYTHON) layout/draw_core.py
	$(PYTHON) layout/draw_array.py
	$(PYTHON) layout/draw_array.py --rows 4 --columns 4 --name etaram_tiles

# Pictures of the drawn blocks in doc/
pictures: deps
	$(PYTHON) layout/draw_core.py --png doc
	$(PYTHON) layout/draw_array.py --png doc

# The array bench at the typical corner
array: deps netlists cosim layout
	signoff sim signoff/etaram.toml array --corner tt --samples 0

# The wake bench at sf_hot with WAKE two cycles ahead of the rail step, at
# 20 pF and 100 pF of decoupling, outside CI
DR8_RUN := signoff sim signoff/etaram.toml wake --corner sf_hot --samples 0
dr8: deps netlists cosim layout
	$(DR8_RUN) --out build/dr8_20p -D "wake_settings=--set wake_lead=2 --set decap=20p"
	$(DR8_RUN) --out build/dr8_100p -D "wake_settings=--set wake_lead=2 --set decap=100p"

# Retention current at typical process and 50 and 70 C, outside CI, for the
# datasheet's plot; 0 C does not settle (doc/failures.rst, note 21)
RETENTION_RUN := signoff sim signoff/etaram.toml leakage --corner tt --samples 0
retention: deps netlists cosim layout
	$(RETENTION_RUN) --at temp=50 --out build/retention_50
	$(RETENTION_RUN) --at temp=70 --out build/retention_70

# Datasheet plots and corner table from a sign-off run (RUN names it)
SIGNOFF_OUT ?= build/signoff
plots: deps
	$(PYTHON) tools/datasheet_plots.py $(SIGNOFF_OUT)/etaram --retention build/retention_50 build/retention_70
	$(PYTHON) tools/datasheet_table.py --run "$(RUN)" $(SIGNOFF_OUT)/etaram $(SIGNOFF_OUT)/etaram_precharge \
	    $(SIGNOFF_OUT)/etaram_cell $(SIGNOFF_OUT)/etaram_rbuf $(SIGNOFF_OUT)/etaram_vgnd

# CI: unit tests, every sign-off configuration, the pending list. The drawn
# blocks' configurations need under 1 GB and a few minutes, so they run one
# after another beside the models configuration, and their reports follow
# its own.
test: deps netlists cosim layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; status=0; \
	( for config in $(DRAWN); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j 1 $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status; \
	done ) & drawn=$$!; \
	signoff run -j $(JOBS) $(MODELS) || status=1; \
	wait $$drawn; \
	for config in $(DRAWN); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

signoff: deps netlists cosim layout
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

pending:
	@cat signoff/pending

# Crossing corners, once and outside CI; doc/crossings.rst records the results
crossings: deps netlists cosim layout
	signoff run -j $(JOBS) --only spec --out build/crossings crossings/etaram_crossings.toml

clean:
	rm -rf build
