# invslope: build and test.
#   make            builds what the benches need (the d_cosim binary of the control, the layouts)
#   make test       unit tests, then signoff run on every configuration in signoff/, then the pending list
#   make demo       one 8-bit conversion on transistors at typical; prints its code
#   make mismatch   the converter under mismatch (adc8_three, 8 samples, tt), recorded in runs/
#   make ramp       the model's 10-bit ramp and its INL at typical, recorded in runs/
#   make plots      renews the datasheet's PNGs in doc/ (needs matplotlib)
#   make layout-png renders the drawn blocks to doc/layout_*.png
SHELL := /bin/bash
BUILD := build
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

RTL := rtl/invslope_ctrl.sv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS ?= invslope_ota invslope_cmp
LAYOUTS := $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS))

.PHONY: all cosim layout layout-png logic_tb unit test signoff mismatch ramp plots demo clean

all: cosim layout

cosim: $(BUILD)/cosim/invslope_cosim.vvp

$(BUILD)/cosim/invslope_cosim.vvp: $(RTL) tb/invslope_cosim.sv
	@mkdir -p $(@D); rm -f $@
	@# Icarus notes that it ignores 'unique' on a case; that line is dropped, any other is shown,
	@# and a failed compile fails the target.
	iverilog -g2012 -o $@ tb/invslope_cosim.sv $(RTL) 2> $(@D)/iverilog.log; st=$$?; \
	  grep -v 'sorry: Case unique' $(@D)/iverilog.log; exit $$st

# LAYOUT
# Each script draws its cell from the kit's generators and writes CELL.gds in the current folder.
# Magic's batch mode exits 0 after a Tcl error, so the target also fails on an error line in the log.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D); rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1; \
	  st=$$?; if [ $$st -ne 0 ] || grep -n -i -E '^error|error while|invalid command|can.t read' $*.log; then \
	  echo "layout $* failed: see $(@D)/$*.log" >&2; rm -f $*.gds; exit 1; fi
	@test -s $@ || { echo "layout $* wrote no GDS: see $(@D)/$*.log" >&2; exit 1; }

# The control's self-checking bench around the model (signoff bench logic_tb). Prints failures
# and x_outputs. It compiles each time, so a patched copy of the RTL is never run from an old binary.
logic_tb:
	@mkdir -p $(BUILD)/tb; rm -f $(BUILD)/tb/ctrl_tb.vvp
	@iverilog -g2012 -o $(BUILD)/tb/ctrl_tb.vvp $(RTL) model/invslope_model.sv tb/invslope_ctrl_tb.sv \
	  2> $(BUILD)/tb/iverilog.log; st=$$?; grep -v 'sorry: Case unique' $(BUILD)/tb/iverilog.log >&2; \
	  [ $$st -eq 0 ] || { echo "logic_tb: compile failed" >&2; exit 1; }
	@vvp -n $(BUILD)/tb/ctrl_tb.vvp | grep -v '\$$finish called'

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side so the long converter decks and the layout checks share the
# cores; each log is printed when all have ended, and any failure fails the target. The drawn
# blocks' configurations end within minutes, so the models configuration takes seven jobs.
SIGNOFF_JOBS_MODELS ?= 7
SIGNOFF_JOBS_DRAWN ?= 1
signoff: cosim layout
	@mkdir -p $(BUILD)/logs; pids=(); \
	for c in $(SIGNOFF_CONFIGS); do \
	  n=$$(basename $$c .toml); j=$(SIGNOFF_JOBS_DRAWN); \
	  grep -q '^kind = "models"' $$c signoff/$$n.limits.toml 2>/dev/null && j=$(SIGNOFF_JOBS_MODELS); \
	  signoff run -j $$j $$c > $(BUILD)/logs/$$n.log 2>&1 & pids+=($$!); \
	done; st=0; for p in $${pids[@]}; do wait $$p || st=1; done; \
	for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat $(BUILD)/logs/$$n.log; done; exit $$st

test: cosim layout unit signoff
	@echo "== signoff/pending (open items, printed by make test)"
	@cat signoff/pending

# The whole converter under mismatch at typical; the record is kept whether it passes or not.
mismatch: cosim layout
	@mkdir -p runs
	@{ echo "# make mismatch: signoff sim signoff/sweeps/adc8_mismatch.toml adc8_three --corner tt --samples 8"; \
	  echo "# run on $$(date -u +%Y-%m-%d), layouts from layout/*.tcl"; \
	  signoff sim signoff/sweeps/adc8_mismatch.toml adc8_three --corner tt --samples 8 \
	    --out $(BUILD)/mismatch 2>&1; echo "# exit status $$?"; \
	  echo "# each run's own log, voided runs too:"; \
	  for d in $(BUILD)/mismatch/spec/adc8_three/*/; do \
	    echo "$$(basename $$d): $$(grep -h -E '^codes|^Error|vos_reset_mv =' $$d/run.log | tr '\n' ' ')"; \
	  done; } | tee runs/adc8_mismatch.txt

# The model's 10-bit ramp at typical (block runs, then the model), recorded in runs/ whether it
# passes or not.
ramp: cosim layout
	@mkdir -p runs
	@{ echo "# make ramp: signoff sim signoff/invslope.toml model_ramp --corner tt"; \
	  echo "# run on $$(date -u +%Y-%m-%d); OTA and comparator extracted from layout/*.tcl, the rest schematic"; \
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
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(BUILD)/layout/invslope_ota.gds doc/layout_ota.png
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(BUILD)/layout/invslope_cmp.gds doc/layout_cmp.png

demo: cosim
	@bash scripts/demo.sh

clean:
	rm -rf $(BUILD)
