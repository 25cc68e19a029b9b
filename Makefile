# guidetrimsar: build, sign-off and tests

BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
SCENARIOS := adc cycle trim override trimdac converge model
COSIM := $(SCENARIOS:%=build/cosim/%.vvp)
COSIM_SOURCES := rtl/sar_sequencer.sv benches/cosim/bench_top.sv benches/cosim/tester.sv
BENCH ?= adc
CORNER ?= tt
CROSSED := crossed/guidetrimsar_crossed.toml
CROSSED_BENCHES := sampler bias pd comparator comparator_noise ladder
CROSSED_LONGEST_FIRST := comparator ladder pd sampler bias comparator_noise
CROSSED_CORNERS = $(shell $(BASE_PYTHON) tools/crossed_table.py --corners $(CROSSED))
CROSSED_RUNS = $(foreach bench,$(CROSSED_LONGEST_FIRST),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)/$(corner)/rc))

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all venv cosim layout picture signoff $(SIGNOFF_RUNS) sim flow test rtl-test logic model linearity datasheet tables levels convergence crossed crossed-runs clean

all: venv cosim

# the Python that the post scripts and tests run on
venv: $(PYTHON)

$(PYTHON): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# the sequencer and the tester, compiled once for each whole-converter bench
cosim: $(COSIM)

build/cosim/%.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DSCENARIO=\"$*\" -o $@ $(COSIM_SOURCES)

# the drawn blocks, from their gdstk scripts; the GDS is never committed
layout: build/gds/core.gds build/gds/capdac.gds build/gds/sampler.gds build/gds/bias.gds

build/gds/core.gds: layout/core.py $(PYTHON)
	$(PYTHON) layout/core.py $@

build/gds/capdac.gds: layout/capdac.py layout/core.py $(PYTHON)
	$(PYTHON) layout/capdac.py $@

# the sampler's and the bias's scripts take their device and wiring pieces from the core's
build/gds/sampler.gds: layout/sampler.py layout/core.py $(PYTHON)
	$(PYTHON) layout/sampler.py $@

build/gds/bias.gds: layout/bias.py layout/core.py $(PYTHON)
	$(PYTHON) layout/bias.py $@

# the pictures in doc/, from the built GDS, with a Python that has KLayout's module
picture: layout
	$(KLAYOUT_PYTHON) layout/render.py build/gds/core.gds doc/core_layout.png
	$(KLAYOUT_PYTHON) layout/render.py build/gds/capdac.gds doc/capdac_layout.png
	$(KLAYOUT_PYTHON) layout/render.py build/gds/sampler.gds doc/sampler_layout.png
	$(KLAYOUT_PYTHON) layout/render.py build/gds/bias.gds doc/bias_layout.png

# Every configuration in signoff/, whole and two at a time, then the open items and the benches' CPU.
# The converter's goes first because it takes longest, and the drawn blocks' follow one by one.
SIGNOFF_RUNS := signoff-guidetrimsar $(filter-out signoff-guidetrimsar,$(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(CONFIGS))))

signoff: venv cosim layout
	@$(MAKE) --no-print-directory -j 2 $(SIGNOFF_RUNS); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "CPU of the benches (ngspice's transient analysis time):"; \
	$(PYTHON) tools/bench_cpu.py build/signoff/guidetrimsar || status=1; \
	exit $$status

# the drawn blocks are small and take two cores each beside the converter's run
signoff-%:
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/$*.toml $(if $(filter core capdac sampler bias,$*),-j 2)

# one bench at one corner while designing
sim: venv cosim layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/guidetrimsar.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER) -j 1

# the sequencer through OpenROAD-flow-scripts alone, into build/flow
flow: venv
	$(PYTHON) flow/run_flow.py build/flow

test: venv cosim
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m pytest -q tests

rtl-test:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o build/rtl/sar_sequencer_tb.vvp rtl/sar_sequencer.sv tb/sar_sequencer_tb.sv
	vvp -n build/rtl/sar_sequencer_tb.vvp

# the logic bench alone, as signoff runs it: the sequencer around the model, and the reset test
logic:
	rm -rf build/logic
	SIGNOFF_DIR=build/logic sh tb/logic.sh

# The model bench alone at every corner, side by side, as CI runs it in the whole signoff run
model: venv cosim layout
	@mkdir -p build/model
	@for corner in tt ss_cold ff_hot; do \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/guidetrimsar.toml model --corner $$corner \
	    --out build/model/$$corner -j 1 > build/model/$$corner.log 2>&1 & \
	done; wait; status=0; for corner in tt ss_cold ff_hot; do \
	  grep -h "^model \|^row " build/model/$$corner.log || status=1; done; exit $$status

# The model's ramp over 1000 dies, each bit's capacitors drawn from the kit's unit mismatch about
# the array bench's weights at tt, outside CI: about 80 CPU minutes on eight workers.
DIES ?= 1000
linearity: venv layout
	rm -rf build/linearity
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/guidetrimsar.toml array --corner tt --samples 0 \
	  --out build/linearity/array -j 1
	$(PYTHON) tools/linearity_mc.py build/linearity/array/spec/array/tt/array_params.txt build/linearity/dies \
	  --dies $(DIES) --workers 8

# The datasheet's results table and plots, from a whole signoff run of the converter (RUN names it,
# for example RUN='the CI run of commit 1234abc') and a trace of the sequencer round the model.
DATASHEET_RUN ?= build/signoff/guidetrimsar

datasheet: venv
	@test -n "$(RUN)" || { echo "datasheet: give RUN, the run that made $(DATASHEET_RUN)"; exit 1; }
	@mkdir -p build/datasheet
	$(IVERILOG) -g2012 -o build/datasheet/model_run.vvp rtl/sar_sequencer.sv model/sar_analog_model.sv model/model_run.sv
	printf '0.3\n-0.3\n' > build/datasheet/levels.txt
	vvp -n build/datasheet/model_run.vvp +model_levels=build/datasheet/levels.txt +model_trace=110 > build/datasheet/trace.log
	$(PYTHON) tools/datasheet_table.py $(DATASHEET_RUN)/spec/values.csv --run "$(RUN)" --out doc/datasheet_results.rst
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUN) build/datasheet/trace.log doc

# The converge deck with the benches' integration setting and with the tighter reference, at every
# corner, outside CI. The reference runs take close to an hour of one core each.
convergence: venv cosim layout
	@mkdir -p build/convergence
	@for corner in tt ss_cold ff_hot; do for bench in converge converge_reference; do \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/convergence/convergence.toml $$bench --corner $$corner \
	    --out build/convergence/$${bench}_$$corner -j 1 > build/convergence/$${bench}_$$corner.log 2>&1 & \
	done; done; wait
	$(PYTHON) tools/convergence_table.py build/convergence

# generated files, committed with their generators
tables: venv
	$(PYTHON) tools/device_tables.py

levels: venv
	$(PYTHON) tools/sweep_levels.py

# block benches at the crossed corners, two runs at a time, then doc/crossed_corners.rst.
# Never part of signoff or test: it took 37 minutes of CPU at commit a52c28a.
crossed: venv layout
	rm -rf build/crossed
	@mkdir -p build/crossed
	git rev-parse --short HEAD | tr -d '\n' > build/crossed/commit
	@git diff --quiet HEAD || printf -- '-dirty' >> build/crossed/commit
	$(MAKE) -j 2 -k crossed-runs; times > build/crossed/times
	$(PYTHON) tools/crossed_table.py $(CROSSED) build/crossed doc/crossed_corners.rst --benches "$(CROSSED_BENCHES)"

crossed-runs: $(CROSSED_RUNS)

# signoff sim exits 1 when a row is missed, so its code is kept for the table rather than stopping make
build/crossed/%/rc:
	@mkdir -p $(@D)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CROSSED) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
	  --samples 0 --out $(@D)/signoff -j 1 > $(@D)/sim.log 2>&1; echo $$? > $@

clean:
	rm -rf build
