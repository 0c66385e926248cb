PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
QUALIFIER := build/qualifier
QUALIFIER_PORTS := VDD VSS clk en bias_ok comp ota_rst ota_fast wake
CORNER ?= tt_025C_1v80

.PHONY: all layout lint unit signoff test demo pending clean qualifier_flow

all: $(QUALIFIER)/lesvane_qualifier.spice $(QUALIFIER)/qualifier_cosim.vvp layout

# QUALIFIER
$(QUALIFIER)/lesvane_qualifier.json: rtl/lesvane_qualifier.sv flow/synth.tcl
	mkdir -p $(QUALIFIER)
	TMPDIR=/tmp QUALIFIER_OUT=$(QUALIFIER) yosys -q -c flow/synth.tcl -l $(QUALIFIER)/synth.log

$(QUALIFIER)/lesvane_qualifier.spice: $(QUALIFIER)/lesvane_qualifier.json flow/netlist_to_spice.py
	$(PYTHON) flow/netlist_to_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@ \
	  --top lesvane_qualifier --ports "$(QUALIFIER_PORTS)"

$(QUALIFIER)/qualifier_cosim.vvp: tb/dlclkp_model.sv tb/qualifier_cosim.sv rtl/lesvane_qualifier.sv
	mkdir -p $(QUALIFIER)
	iverilog -g2012 -s qualifier_cosim -o $@ $^

qualifier_flow:
	flow/qualifier_flow.sh build/qualifier_flow

# LAYOUT
# The script takes under a second, so it always runs.
layout:
	$(PYTHON_EXE) layout/lesvane_detector.py build/layout/lesvane_detector.gds

lint:
	verilator --lint-only -Wall -Wno-TIMESCALEMOD --top-module lesvane_qualifier \
	  flow/lint.vlt rtl/lesvane_qualifier.sv $(KIT_HD)/verilog/sky130_fd_sc_hd__blackbox.v

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs whole. The small ones run beside the chain's
# own run on two cores each, so that their RF testbenches finish inside its time.
CONFIGS := $(filter-out %.limits.toml signoff/lesvane.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j 2 > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/lesvane.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all lint unit signoff pending

# PLOTS
# These read the run that `make signoff` leaves, and the PNGs are committed.
# threshold_3sigma keeps only its summary in values.csv, so the histogram reads a
# row on threshold.shift_db that has no statistic.
SIGNOFF_RUN ?= build/signoff/lesvane
THRESHOLD_ROW ?= threshold_samples
RUN_LABEL ?= the last whole run

.PHONY: plots
plots:
	mkdir -p build/plots
	$(PYTHON) model/wake_power.py $(SIGNOFF_RUN) build/plots/wake_power_model.csv build/plots/wake_power_transistor.csv
	$(PYTHON) doc/plot_wake_power.py build/plots/wake_power_model.csv build/plots/wake_power_transistor.csv doc/wake_power.png
	$(PYTHON) doc/plot_threshold.py $(SIGNOFF_RUN)/spec/values.csv doc/threshold_histogram.png --row $(THRESHOLD_ROW)
	$(PYTHON) doc/plot_wake.py $(SIGNOFF_RUN)/spec/wake_m56/tt_025C_1v80/wake_m56.csv doc/wake_m56.png
	$(PYTHON) doc/datasheet_table.py build/signoff doc/datasheet_table.rst --label "$(RUN_LABEL)"

# DEMO
# The committed doc/wake_m56.png comes from `make plots` on a whole run, never from here.
demo: all
	signoff sim signoff/lesvane.toml wake_m56 --corner $(CORNER)
	mkdir -p build/plots
	$(PYTHON) doc/plot_wake.py build/signoff/lesvane.sim.wake_m56/spec/wake_m56/$(CORNER)/wake_m56.csv build/plots/wake_m56_$(CORNER).png

clean:
	rm -rf build
