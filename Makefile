# Ridcav build, demonstration and sign-off

PYTHON ?= python3
BUILD := build

.PHONY: all rtl run test unit signoff results vr2-first clean

all: rtl

rtl: $(BUILD)/rtl/ridcav_trim.vvp $(BUILD)/rtl/ridcav_trim_synth.v

$(BUILD)/rtl/ridcav_trim.vvp: rtl/ridcav_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# generic synthesis, to keep the logic synthesisable
$(BUILD)/rtl/ridcav_trim_synth.v: rtl/ridcav_trim.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top ridcav_trim; check -assert; write_verilog -noattr $@"

# one trim at typical, then the transfer over the Cx range
VENV := $(BUILD)/venv

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

run: rtl $(VENV)/bin/python
	$(VENV)/bin/python scripts/run_converter.py --out $(BUILD)/run

unit:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py" -v

signoff:
	signoff run signoff/ridcav.toml

test: all unit
	@status=0; signoff run signoff/ridcav.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# README tables from the last signoff run
results:
	$(PYTHON) scripts/results_table.py
	@echo
	$(PYTHON) scripts/cpu_time.py

# power-up with VR2 ahead of VDD, a listed case against the power-up rule
vr2-first:
	signoff sim signoff/ridcav.toml vr2first --corner tt,ss_cold,ff_hot

clean:
	rm -rf $(BUILD)
