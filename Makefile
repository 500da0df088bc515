# oliphase: build, tests and benches

PYTHON ?= python3
CONFIG := signoff/oliphase.toml
CORNER ?= tt
BUILD := build
COSIM := $(BUILD)/cosim/loop_cosim.so
RTL := rtl/loop_filter.sv benches/loop_cosim.sv
BENCHES := loop bias dac startup startup_latched divider tdc

.PHONY: all setup cosim test signoff pending plots clean $(BENCHES)

all: cosim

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
	  && ngspice vlnggen -- --top-module loop_cosim ../../rtl/loop_filter.sv loop_cosim.v > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; exit 1)
	test -f $@

test: setup cosim
	$(PYTHON) -m pytest -q tests

$(BENCHES): setup cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# PNG plots in doc/ from the loop bench's run at tt (make loop first)
plots: setup
	$(PYTHON) benches/plots.py $(BUILD)/signoff/oliphase.sim.loop/spec/loop/tt doc

# the TDC bench deck is generated
benches/tdc.sp: benches/tdc_deck.py
	$(PYTHON) benches/tdc_deck.py $@

clean:
	rm -rf $(BUILD)
