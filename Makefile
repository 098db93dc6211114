# invslope: build and test.
#   make            builds what the benches need (the d_cosim binary of the control)
#   make test       unit tests, then signoff run on every configuration in signoff/, then the pending list
#   make demo       one 8-bit conversion on transistors at typical; prints its code
SHELL := /bin/bash
BUILD := build
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

RTL := rtl/invslope_ctrl.sv

.PHONY: all cosim logic_tb unit test signoff demo clean

all: cosim

cosim: $(BUILD)/cosim/invslope_cosim.vvp

$(BUILD)/cosim/invslope_cosim.vvp: $(RTL) tb/invslope_cosim.sv
	@mkdir -p $(@D); rm -f $@
	@# Icarus notes that it ignores 'unique' on a case; that line is dropped, any other is shown,
	@# and a failed compile fails the target.
	iverilog -g2012 -o $@ tb/invslope_cosim.sv $(RTL) 2> $(@D)/iverilog.log; st=$$?; \
	  grep -v 'sorry: Case unique' $(@D)/iverilog.log; exit $$st

$(BUILD)/tb/ctrl_tb.vvp: $(RTL) tb/invslope_ctrl_tb.sv
	@mkdir -p $(@D); rm -f $@
	iverilog -g2012 -o $@ $(RTL) tb/invslope_ctrl_tb.sv 2> $(@D)/iverilog.log; st=$$?; \
	  grep -v 'sorry: Case unique' $(@D)/iverilog.log; exit $$st

# The control's self-checking bench (signoff bench logic_tb). Prints failures and x_outputs.
logic_tb: $(BUILD)/tb/ctrl_tb.vvp
	@vvp -n $(BUILD)/tb/ctrl_tb.vvp | grep -v '\$$finish called'

unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@set -e; for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: cosim unit signoff
	@echo "== signoff/pending (open items, printed by make test)"
	@cat signoff/pending

demo: cosim
	@bash scripts/demo.sh

clean:
	rm -rf $(BUILD)
