# Ridcav build, demonstration and sign-off

PYTHON ?= python3
BUILD := build

.PHONY: all rtl layout lef vss wires mim extract figures run test unit signoff results vr2-first crossings flow records records-from-signoff curves clean

all: rtl layout lef

rtl: $(BUILD)/rtl/ridcav_trim.vvp $(BUILD)/rtl/ridcav_trim_synth.v $(BUILD)/rtl/model_tb.vvp

$(BUILD)/rtl/ridcav_trim.vvp: rtl/ridcav_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the real-number model with the logic, as the model bench compiles them
$(BUILD)/rtl/model_tb.vvp: rtl/ridcav_model.sv rtl/ridcav_trim.sv benches/model_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# generic synthesis, to keep the logic synthesisable
$(BUILD)/rtl/ridcav_trim_synth.v: rtl/ridcav_trim.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top ridcav_trim; check -assert; write_verilog -noattr $@"

# the drawn blocks, one script a block on the shared module
BLOCKS := $(BUILD)/gds/ridcav_bias.gds $(BUILD)/gds/ridcav_opamp.gds $(BUILD)/gds/ridcav_switches.gds \
	$(BUILD)/gds/ridcav_trim_array.gds $(BUILD)/gds/ridcav_comparator.gds
LAYOUT := $(BLOCKS) $(BUILD)/gds/ridcav.gds $(BUILD)/lvs/ridcav.spice
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout: $(LAYOUT)

$(BUILD)/gds/%.gds: layout/%.py layout/ridcav_layout.py
	$(PYTHON_KLAYOUT) $< --out $(BUILD)/gds

# the top cell places the blocks' GDS, and writes its own wiring apart as ridcav_wiring.gds
$(BUILD)/gds/ridcav.gds: $(BLOCKS)

# the top's LVS schematic: the leaf blocks wired as in ip/ridcav.spice, with no wire load
$(BUILD)/lvs/ridcav.spice: scripts/lvs_netlist.py $(wildcard ip/*.spice)
	$(PYTHON) scripts/lvs_netlist.py --out $@

# the wiring between the blocks, extracted from the top cell's own shapes into
# ip/ridcav_wires.spice, which is committed with the layout
wires: $(BUILD)/gds/ridcav.gds
	$(PYTHON) scripts/wire_loads.py --run "make wires on commit $$(git rev-parse --short HEAD) ($$(date -u +%Y-%m-%d))"

# VSS as one net over metal and vias, which LVS cannot see through the substrate
vss: $(BUILD)/gds/ridcav.gds
	$(PYTHON_KLAYOUT) scripts/vss_continuity.py $< --cell ridcav

# the top cell's abstract for the integrator, written by Magic from the GDS
lef: $(BUILD)/lef/ridcav.lef

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the GDS cell's box in um, the macro's size
GDS_BOX = import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); \
	box = layout.cell(sys.argv[2]).dbbox(); print(*(round(edge, 4) for edge in (box.left, box.bottom, box.right, box.top)))

# Magic goes on past a failed command and still exits 0, so we judge it by the file it leaves.
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds scripts/lef.tcl
	mkdir -p $(@D)
	rm -f $@
	box=$$($(PYTHON_KLAYOUT) -c "$(GDS_BOX)" $< $*) && \
		CELL=$* GDS=$< LEF=$@ BBOX="$$box" magic -dnull -noconsole -rcfile $(MAGICRC) scripts/lef.tcl </dev/null
	test -s $@

# what Magic extracts between the plates of each MIM unit as the blocks draw it,
# beside the kit's model value
mim:
	$(PYTHON_KLAYOUT) scripts/mim_excess.py

# one trim at typical, then the transfer over the Cx range
VENV := $(BUILD)/venv

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

run: rtl extract $(VENV)/bin/python
	$(VENV)/bin/python scripts/run_converter.py --out $(BUILD)/run

# the drawn core's netlists with their capacitance, for make run
extract: layout
	signoff extract signoff/ridcav_core.toml

# the datasheet's curves, from signoff sim runs on the extracted core
curves: layout $(VENV)/bin/python
	$(VENV)/bin/python scripts/datasheet_curves.py

# the README's picture of the drawn core
figures: layout
	$(PYTHON_KLAYOUT) scripts/layout_png.py

unit:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py" -v

signoff: all
	signoff run signoff/ridcav_core.toml
	signoff run signoff/ridcav_macro.toml
	signoff run signoff/ridcav.toml

# the configurations side by side: the core's and the macro's short runs on two cores each,
# the converter on eight
test: all unit
	@status=0; \
	bash scripts/signoff_all.sh signoff/ridcav_core.toml:2 signoff/ridcav_macro.toml:2 signoff/ridcav.toml:8 || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# README tables from the last signoff run
results:
	$(PYTHON) scripts/results_table.py
	@echo
	$(PYTHON) scripts/results_table.py --config signoff/ridcav_core.toml --values build/signoff/ridcav_core/spec/values.csv
	@echo
	$(PYTHON) scripts/results_table.py --config signoff/ridcav_macro.toml --values build/signoff/ridcav_macro/spec/values.csv
	@echo
	$(PYTHON) scripts/results_table.py --datasheet
	@echo
	$(PYTHON) scripts/cpu_time.py
	@echo
	$(PYTHON) scripts/cpu_time.py --configs ridcav_core ridcav_macro ridcav

# power-up with VR2 ahead of VDD, a listed case against the power-up rule
vr2-first:
	signoff sim signoff/ridcav.toml vr2first --corner tt,ss_cold,ff_hot

# each block's shortest bench at the crossings of the supply, temperature and
# passive ranges, once and without mismatch; the table goes into the design notes
CROSSINGS := ss_hot_lowv,ff_hot_lowv,ff_cold_highv,ss_cold_lowrc,ff_hot_highrc
CROSSING_BENCHES := opamp loop cfswitch startup phases comparator bias_startup hold settle trim

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 --corner $(CROSSINGS) \
		|| echo "crossings: signoff sim ended with a failure, see its log; the table shows what it measured"
	$(PYTHON) scripts/crossings_table.py --run "make crossings on commit $$(git rev-parse --short HEAD) ($$(date -u +%Y-%m-%d))" \
		"build/signoff/crossings.sim.$$(echo $(CROSSING_BENCHES) | tr ' ' '+')"

# the trim logic through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) benches/flow.py --out $(BUILD)/flow

# records too long for the transistors, on the model with each corner's parameters
# from the model bench; the table goes to doc/model_records.rst, the settling curve to
# doc/curve_model_settling.png and the logic bench's corner cases to benches/logic_corners.svh
RECORDS_RUN = make records on commit $$(git rev-parse --short HEAD) ($$(date -u +%Y-%m-%d))

records: rtl $(VENV)/bin/python
	signoff sim signoff/ridcav.toml model --corner tt,ss_cold,ff_hot
	$(VENV)/bin/python scripts/model_records.py --work $(BUILD)/records --run "$(RECORDS_RUN)"
	$(PYTHON) scripts/logic_corners.py --run "$(RECORDS_RUN)"

# the same records from the model bench folders of the last whole signoff run
SIGNOFF_RUN = signoff run on commit $$(git rev-parse --short HEAD), records made $$(date -u +%Y-%m-%d)

records-from-signoff: rtl $(VENV)/bin/python
	$(VENV)/bin/python scripts/model_records.py --from-signoff --work $(BUILD)/records --run "$(SIGNOFF_RUN)"
	$(PYTHON) scripts/logic_corners.py --runs $(BUILD)/signoff/ridcav/spec/model --run "$(SIGNOFF_RUN)"

clean:
	rm -rf $(BUILD)
