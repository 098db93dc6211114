# invslope: build and test.
#   make            builds what the benches need (the d_cosim binary of the control, the layouts)
#   make test       unit tests, then signoff run on every configuration in signoff/, then the pending list
#   make demo       one 8-bit conversion on transistors at typical; prints its code
#   make mismatch   the converter under mismatch (adc8_three; 10 bits near the bottom without and
#                   with AZ; 8 samples each, tt), recorded in runs/
#   make split      one conversion with VDDA and VDDD apart, both ways, recorded in runs/
#   make ramp       the model's 10-bit ramp and its INL at typical, recorded in runs/
#   make plots      renews the datasheet's PNGs in doc/ (needs matplotlib)
#   make layout-png renders the drawn blocks to doc/layout_*.png
SHELL := /bin/bash
BUILD := build
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

RTL := rtl/invslope_ctrl.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS ?= invslope_ota invslope_cmp invslope_bias invslope_sw invslope_rint invslope_cint
LAYOUTS := $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS))
RINT_PEX := $(BUILD)/layout/invslope_rint_pex.spice

.PHONY: all cosim layout layout-png logic_tb unit test signoff mismatch split ramp plots demo clean

all: cosim layout

cosim: $(BUILD)/cosim/invslope_cosim.vvp

$(BUILD)/cosim/invslope_cosim.vvp: $(RTL) tb/invslope_cosim.sv
	@mkdir -p $(@D); rm -f $@
	@# Icarus notes that it ignores 'unique' on a case; that line is dropped, any other is shown,
	@# and a failed compile fails the target.
	@# The kit's cell models are read with their timescale set to the wrapper's 10 ns tick: a run's
	@# precision is the finest of any module's, and at the kit's 1 ps the shim reports ngspice's
	@# sub-nanosecond step backs as time reversals.
	sed 's|^`timescale .*|`timescale 10ns / 10ns|' $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
	  > $(@D)/kit_cells.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s invslope_cosim -o $@ tb/invslope_cosim.sv $(RTL) \
	  $(@D)/kit_cells.v 2> $(@D)/iverilog.log; st=$$?; \
	  grep -v 'sorry: Case unique' $(@D)/iverilog.log; exit $$st

# LAYOUT
# Each script draws its cell from the kit's generators and writes CELL.gds in the current folder.
# Magic's batch mode exits 0 after a Tcl error, so the target also fails on an error line in the log.
layout: $(LAYOUTS) $(RINT_PEX)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D); rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1; \
	  st=$$?; if [ $$st -ne 0 ] || grep -n -i -E '^error|error while|invalid command|can.t read' $*.log; then \
	  echo "layout $* failed: see $(@D)/$*.log" >&2; rm -f $*.gds; exit 1; fi
	@test -s $@ || { echo "layout $* wrote no GDS: see $(@D)/$*.log" >&2; exit 1; }

# Magic gives the resistor bodies no capacitance: the netlist simulated for the drawn resistors is
# signoff's extraction with each strip's sidewall added by the kit's formula.
$(RINT_PEX): $(BUILD)/layout/invslope_rint.gds scripts/rint_netlist.tcl signoff/extract/invslope_rint.toml
	signoff extract signoff/extract/invslope_rint.toml invslope_rint > $(BUILD)/layout/invslope_rint_extract.log 2>&1 || \
	  { cat $(BUILD)/layout/invslope_rint_extract.log >&2; exit 1; }
	tclsh scripts/rint_netlist.tcl $(BUILD)/extracted/invslope_rint.spice $@

# The control's self-checking bench around the model (signoff bench logic_tb). Prints failures
# and x_outputs. It compiles each time, so a patched copy of the RTL is never run from an old binary.
logic_tb:
	@mkdir -p $(BUILD)/tb; rm -f $(BUILD)/tb/ctrl_tb.vvp
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s invslope_ctrl_tb -o $(BUILD)/tb/ctrl_tb.vvp \
	  $(RTL) model/invslope_model.sv tb/invslope_ctrl_tb.sv \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v \
	  2> $(BUILD)/tb/iverilog.log; st=$$?; grep -v 'sorry: Case unique' $(BUILD)/tb/iverilog.log >&2; \
	  [ $$st -eq 0 ] || { echo "logic_tb: compile failed" >&2; exit 1; }
	@vvp -n $(BUILD)/tb/ctrl_tb.vvp | grep -v '\$$finish called'

unit:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations (kind analog) run first, one after another, then the models
# configuration; each takes every core that nproc reports. signoff's time-outs are wall-clock for
# each run, so no run may share a core: on two cores the configurations side by side timed out.
# Each log is printed as its run ends, and any failure fails the target after all have run.
SIGNOFF_JOBS ?= $(shell nproc)
SIGNOFF_DRAWN := $(shell grep -l '^kind = "analog"' $(SIGNOFF_CONFIGS))
SIGNOFF_MODELS := $(filter-out $(SIGNOFF_DRAWN),$(SIGNOFF_CONFIGS))
signoff: cosim layout
	@mkdir -p $(BUILD)/logs; st=0; \
	for c in $(SIGNOFF_DRAWN) $(SIGNOFF_MODELS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c (-j $(SIGNOFF_JOBS))"; \
	  signoff run -j $(SIGNOFF_JOBS) $$c > $(BUILD)/logs/$$n.log 2>&1 || st=1; \
	  cat $(BUILD)/logs/$$n.log; \
	done; exit $$st

test: cosim layout unit signoff
	@echo "== signoff/pending (open items, printed by make test)"
	@cat signoff/pending

# The whole converter under mismatch at typical; the record is kept whether it passes or not.
mismatch: cosim layout
	@mkdir -p runs
	@{ echo "# make mismatch: signoff sim signoff/sweeps/adc8_mismatch.toml adc8_three --corner tt --samples 8"; \
	  echo "# run on $$(date -u +%Y-%m-%d), layouts from layout/*.tcl"; \
	  signoff sim signoff/sweeps/adc8_mismatch.toml adc8_three --corner tt --samples 8 -j $(SIGNOFF_JOBS) \
	    --out $(BUILD)/mismatch 2>&1; echo "# exit status $$?"; \
	  echo "# each run's own log, voided runs too:"; \
	  for d in $(BUILD)/mismatch/spec/adc8_three/*/; do \
	    echo "$$(basename $$d): $$(grep -h -E '^codes|^Error|vos_reset_mv =' $$d/run.log | tr '\n' ' ')"; \
	  done; } | tee runs/adc8_mismatch.txt
	@{ echo "# make mismatch: signoff sim signoff/sweeps/adc10_mismatch.toml BENCH --corner tt --samples 8, BENCH adc10_bottom (AZ 0) and adc10_bottom_az (AZ 1)"; \
	  echo "# run on $$(date -u +%Y-%m-%d), layouts from layout/*.tcl"; \
	  for b in adc10_bottom adc10_bottom_az; do \
	    signoff sim signoff/sweeps/adc10_mismatch.toml $$b --corner tt --samples 8 -j $(SIGNOFF_JOBS) \
	      --out $(BUILD)/mismatch10_$$b 2>&1; echo "# $$b: exit status $$?"; \
	  done; \
	  echo "# each run's own log, voided runs too:"; \
	  for d in $(BUILD)/mismatch10_*/spec/*/*/; do \
	    echo "$$(basename $$(dirname $$d)) $$(basename $$d): $$(grep -h -E '^code |^trips|^Error' $$d/run.log | tr '\n' ' ')"; \
	  done; } | tee runs/adc10_mismatch.txt

# One conversion with VDDA and VDDD apart, both ways round, at typical; recorded whether it passes
# or not.
split: cosim layout
	@mkdir -p runs
	@{ echo "# make split: signoff sim signoff/invslope.toml adc8_split --corner tt --at vdd=1.7,1.9 (VDDD = 3.6 V - VDDA)"; \
	  echo "# run on $$(date -u +%Y-%m-%d), layouts from layout/*.tcl"; \
	  signoff sim signoff/invslope.toml adc8_split --corner tt --at vdd=1.7,1.9 -j 2 --out $(BUILD)/split 2>&1; \
	  echo "# exit status $$?"; } | tee runs/adc_split.txt

# The model's 10-bit ramp at typical (block runs, then the model), recorded in runs/ whether it
# passes or not.
ramp: cosim layout
	@mkdir -p runs
	@{ echo "# make ramp: signoff sim signoff/invslope.toml model_ramp --corner tt"; \
	  echo "# run on $$(date -u +%Y-%m-%d); every analog leaf extracted from layout/*.tcl, the parents schematic"; \
	  signoff sim signoff/invslope.toml model_ramp --corner tt --out $(BUILD)/ramp 2>&1; echo "# exit status $$?"; \
	  echo "# the model's parameters from this run's block runs:"; \
	  sed 's/^/#   /' $(BUILD)/ramp/spec/model_ramp/tt/model_params.txt 2>&1; } | tee runs/model_ramp.txt

# The datasheet's plots. Needs matplotlib (python3 -m pip install matplotlib); not run by CI.
plots: ramp layout-png
	signoff sim signoff/invslope.toml ota_noise --corner tt > /dev/null
	$(PYTHON) scripts/plot_noise.py
	bash scripts/demo.sh > /dev/null
	$(PYTHON) scripts/plot_conversion.py
	$(PYTHON) scripts/plot_ramp.py

layout-png: layout
	for cell in ota cmp bias sw rint cint; do \
	  $${PYTHON_EXE:-python3} scripts/plot_layout.py $(BUILD)/layout/invslope_$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

demo: cosim
	@bash scripts/demo.sh

clean:
	rm -rf $(BUILD)
