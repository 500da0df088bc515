# oliphase: build, tests and benches

PYTHON ?= python3
CONFIG := signoff/oliphase.toml
CORNER ?= tt
BUILD := build
COSIM := $(BUILD)/cosim/loop_cosim.so
FILTER_RTL := rtl/tdc_decode.sv rtl/arithmetic_unit.sv rtl/loop_filter.sv \
  benches/filter_alone.sv
RTL := $(FILTER_RTL) benches/loop_cosim.sv
BENCHES := loop bias dac startup startup_latched divider tdc ring

.PHONY: all setup cosim model model-filter model-cases test signoff pending plots clean $(BENCHES)

all: cosim model model-filter

setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM)

# vlnggen names the library after its first .v argument, hence the link
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ln -s ../../benches/loop_cosim.sv loop_cosim.v \
	  && ngspice vlnggen -- --top-module loop_cosim $(addprefix ../../,$(FILTER_RTL)) loop_cosim.v > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; exit 1)
	test -f $@

# Real-number model around the logic top, and around the loop filter alone for the loop bench
MODEL_BLOCKS := model/model_pkg.sv model/model_setup.sv model/bias_model.sv model/ring_model.sv \
  model/divider_model.sv model/tdc_model.sv
MODEL_FLAGS := --cc --exe --build -j 2 -O3 --x-assign fast --x-initial fast --top-module model_bench \
  -Wno-fatal -Wno-lint -Wno-style
MODEL := $(BUILD)/model/logic/Vmodel_bench
MODEL_FILTER := $(BUILD)/model/filter/Vmodel_bench

model: $(MODEL)

model-filter: $(MODEL_FILTER)

$(MODEL): $(MODEL_BLOCKS) model/model_bench.sv model/main.cpp $(wildcard rtl/*.sv)
	mkdir -p $(BUILD)/model
	verilator $(MODEL_FLAGS) -Mdir $(BUILD)/model/logic $(MODEL_BLOCKS) $(wildcard rtl/*.sv) \
	  model/model_bench.sv model/main.cpp > $(BUILD)/model/logic.log 2>&1 \
	  || (tail -30 $(BUILD)/model/logic.log; exit 1)

$(MODEL_FILTER): $(MODEL_BLOCKS) model/model_bench.sv model/main.cpp $(FILTER_RTL)
	mkdir -p $(BUILD)/model
	verilator $(MODEL_FLAGS) -DFILTER_ONLY -Mdir $(BUILD)/model/filter $(MODEL_BLOCKS) \
	  $(FILTER_RTL) model/model_bench.sv model/main.cpp > $(BUILD)/model/filter.log 2>&1 \
	  || (tail -30 $(BUILD)/model/filter.log; exit 1)

# Model parameters of every corner for the logic bench, from the model bench's fits. The bench's
# later stages may fail without harm to the fits, so only the export's own check counts.
model-cases: setup model
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner; \
	  $(PYTHON) -m oliphase.model_run export \
	    $(BUILD)/signoff/oliphase.sim.model/spec/model/$$corner/model_parameters.json \
	    tests/cases/model_$$corner.json || exit 1; \
	done

# TDC words of the model's locked loop at every corner for the filter's cycle-exact test against
# release 0.4's filter (tests/cases/filter_words_*.json, generated)
.PHONY: filter-words
filter-words: setup model
	$(PYTHON) benches/filter_words.py

test: setup cosim model model-filter
	$(PYTHON) -m pytest -q tests

$(BENCHES): setup cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# At most four benches side by side, as in CI (note "CI: the same run costs 197 to 227 CPU minutes")
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
signoff: setup cosim
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

pending:
	@cat signoff/pending

# PNG plots in doc/ from the run folders that signoff sim leaves in build/signoff for the ring,
# model and loop benches at tt. Runs kept elsewhere are given by these three variables. The ring's
# doubled-wire run of make wire2 is drawn dashed over the bands when it is there.
RING_RUN ?= $(BUILD)/signoff/oliphase.sim.ring/spec/ring/tt_temp_125
RING_RUN_WIRE2 ?= $(BUILD)/wire2/ring_tt/spec/ring/tt_cwire_3e-16_temp_125
MODEL_RUN ?= $(BUILD)/signoff/oliphase.sim.model/spec/model/tt
LOOP_RUN ?= $(BUILD)/signoff/oliphase.sim.loop/spec/loop/tt
plots: setup
	$(PYTHON) benches/plot_tuning.py $(RING_RUN) doc/tuning_bands.png \
	  $(if $(wildcard $(RING_RUN_WIRE2)),--wire2 $(RING_RUN_WIRE2))
	$(PYTHON) benches/plot_cold_start.py $(MODEL_RUN) doc/cold_start.png
	$(PYTHON) benches/plot_noise.py $(MODEL_RUN) doc/phase_noise.png
	$(PYTHON) benches/plots.py $(LOOP_RUN) doc/lock_transient.png


# phases bench at one corner, and the same run with its sensitivity table, a design aid that CI
# does not run
.PHONY: phases phases-sensitivity
phases: setup
	signoff sim $(CONFIG) phases --corner $(CORNER)

phases-sensitivity: setup
	PHASES_SENSITIVITY=1 signoff sim $(CONFIG) phases --corner $(CORNER) --out $(BUILD)/phases_sensitivity
	cat $(BUILD)/phases_sensitivity/spec/phases/$(CORNER)/phases/sensitivity.md

clean:
	rm -rf $(BUILD)

# Ring edges at which the divider takes each modulus bit: one bit stepped at swept times after a
# divided edge, at tt, outside CI. DIVIDER_REV=<commit> runs the divider of that commit, and
# DIVIDER_READS_N="9 16" a few N only.
.PHONY: divider-reads
divider-reads: setup
	$(PYTHON) benches/divider.py reads

# Every block's shortest bench once at each crossing of the specification's ranges, outside CI;
# writes doc/crossings.rst. CROSSINGS_ARGS=--report rewrites it from the last runs. The ring bench
# reads every band here, where CI reads only the outer ones off the process corners.
.PHONY: crossings
crossings: setup
	OLIPHASE_RING_BANDS=all $(PYTHON) benches/crossings.py $(CROSSINGS_ARGS)

# Ring, phases, TDC, model and loop at doubled wire load at every corner, outside CI (doc/wire2.rst)
.PHONY: wire2 wire2-report
wire2: setup cosim model model-filter
	OLIPHASE_RING_BANDS=all $(PYTHON) benches/wire2.py run

wire2-report:
	$(PYTHON) benches/wire2.py report

# Results tables of doc/datasheet.rst from the last signoff run and the make wire2 runs
DATASHEET_RUN ?= $(BUILD)/signoff/oliphase
WIRE2_TREE ?= $(BUILD)/wire2
.PHONY: datasheet
datasheet: setup
	$(PYTHON) benches/datasheet.py $(DATASHEET_RUN) $(WIRE2_TREE) doc/datasheet_results.rst

# C driver against the model over DPI. The driver is compiled on its own as plain C99 first.
DRIVER_BUILD := $(BUILD)/driver
DRIVER := $(DRIVER_BUILD)/Vmodel_bench
.PHONY: driver
driver: $(DRIVER)

$(DRIVER_BUILD)/oliphase.o: driver/oliphase.c driver/oliphase.h
	mkdir -p $(DRIVER_BUILD)
	$(CC) -std=c99 -pedantic -Wall -Wextra -Werror -O2 -c $< -o $@

$(DRIVER): $(DRIVER_BUILD)/oliphase.o $(MODEL_BLOCKS) model/model_bench.sv model/driver_main.cpp \
  $(wildcard rtl/*.sv)
	verilator $(MODEL_FLAGS) -DDRIVER -Mdir $(DRIVER_BUILD) -CFLAGS -I$(CURDIR)/driver \
	  -LDFLAGS $(CURDIR)/$(DRIVER_BUILD)/oliphase.o $(MODEL_BLOCKS) $(wildcard rtl/*.sv) \
	  model/model_bench.sv model/driver_main.cpp > $(DRIVER_BUILD)/build.log 2>&1 \
	  || (tail -30 $(DRIVER_BUILD)/build.log; exit 1)

# Logic through the stock OpenROAD flow on ASAP7 into build/flow, and the PNG of its routed GDS
FLOW_WORK ?= $(BUILD)/flow
.PHONY: flow flow-estimate layout-plot
# FLOW_TARGET=grt stops after global routing, for make flow-estimate
FLOW_TARGET ?= finish
flow:
	flow/run.sh $(FLOW_WORK) $(FLOW_TARGET)

# Slack, size and power from the global-routed database of the last make flow
flow-estimate:
	$(PYTHON) benches/flow.py --global-route $(FLOW_WORK)

# The routed GDS when the flow has finished, else a DEF of the global-routed database
FLOW_RESULTS = $(FLOW_WORK)/results/asap7/oliphase_logic/base
layout-plot:
	if [ -f $(FLOW_RESULTS)/6_final.gds ]; then \
	  $(PYTHON_EXE) benches/plot_layout.py $(FLOW_RESULTS)/6_final.gds doc/layout.png; \
	else \
	  echo "read_db $(FLOW_RESULTS)/5_1_grt.odb; write_def $(FLOW_WORK)/5_1_grt.def" \
	    | openroad -exit -no_init > $(FLOW_WORK)/layout_def.log 2>&1 \
	    && $(PYTHON_EXE) benches/plot_layout.py $(FLOW_WORK)/5_1_grt.def doc/layout.png; \
	fi
