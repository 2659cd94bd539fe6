# maycurv build
SHELL := /bin/bash
PYTHON ?= python3
TEST_PYTHON := build/venv/bin/python
BUILD := build
CELLS := maycurv_core maycurv_ota maycurv_bias maycurv_startup maycurv_bank maycurv_ladder
BENCHES := trim codes tc tc_ends startup startup_1us startup_1ms func pins psrr loop \
    startup_cross loop_ss_hot loop_ss_res_low startup_ff_cold func_ff_cold model noise gradient logic reset flow
CONFIG := signoff/maycurv.toml
CORE_BENCHES := core_dvbe
BANK_BENCHES := bank_ratio
LADDER_BENCHES := ladder_step
OTA_BENCHES := ota_gain
CONFIGS := signoff/maycurv.toml signoff/maycurv_core.toml signoff/maycurv_bank.toml signoff/maycurv_ladder.toml \
    signoff/maycurv_ota.toml
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all views netlist decoder headers split model model-defaults model-records typical test offset split-slopes crossings layout layout-png counts \
    logic reset flow plots clean
all: typical

views: netlist decoder headers layout split model

# LEAF CELLS
netlist: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(BUILD)/xschem $${HOME:-/tmp}/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) -o $(BUILD)/xschem $<
	test -s $@

# TRIM DECODER
# The whole-circuit benches simulate the decoder as the flow routes it, port buffers included.
# Yosys's own netlist serves the gate-level Icarus benches.
decoder: $(BUILD)/trimdec/maycurv_trimdec.spice $(BUILD)/trimdec/maycurv_trimdec.v

$(BUILD)/trimdec/maycurv_trimdec.v: rtl/maycurv_trimdec.sv scripts/synth_trimdec.ys
	mkdir -p $(BUILD)/trimdec
	cp $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(BUILD)/trimdec/tt.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/trimdec/synth.log scripts/synth_trimdec.ys

$(BUILD)/trimdec/maycurv_trimdec.spice: rtl/maycurv_trimdec.sv flow/config.mk flow/maycurv_trimdec.sdc \
		flow/sta.tcl flow/routed_netlist.tcl scripts/flow_trimdec.sh tools/logic_bench.py tools/verilog_to_spice.py
	mkdir -p $(BUILD)/trimdec
	bash scripts/flow_trimdec.sh > $(BUILD)/trimdec/flow.log
	cp $(BUILD)/flow/maycurv_trimdec_routed.spice $@

# VERILOG-A MODEL
model: $(BUILD)/model/maycurv.osdi $(BUILD)/model/maycurv.va

$(BUILD)/model/maycurv.osdi: model/maycurv.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@
	test -s $@

# The model's ladder defaults are written again from the ladder's generator. Sign-off compares
# this copy with the committed model, so a ladder change that leaves the model behind fails.
$(BUILD)/model/maycurv.va: model/maycurv.va tools/model_defaults.py tools/gen_out.py
	mkdir -p $(BUILD)/model
	$(PYTHON) tools/model_defaults.py model/maycurv.va --out $@

# Every default again: the model bench at tt, then its fit written into the committed model.
# signoff exits 1 when a row misses, which the shipped model's own row does until this is run.
model-defaults: views
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(BUILD)/model/defaults \
	    2>&1 | tee $(BUILD)/model/defaults.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/model_defaults.py model/maycurv.va --fit $(BUILD)/model/defaults/spec/model/tt/model_parameters.json
	$(MAKE) model

# DESIGN-TIME CORNER HEADERS
headers: $(BUILD)/sim/tt.spice $(BUILD)/sim/slow.spice $(BUILD)/sim/fast.spice

$(BUILD)/sim/%.spice: tools/corner_header.py signoff/maycurv.limits.toml benches/crossings.toml
	mkdir -p $(BUILD)/sim
	$(PYTHON) tools/corner_header.py $* $@

# DRAWN CELLS
# Each cell is drawn in a folder of its own, because a second run in the same folder loads the
# first run's saved cells. The GDS and the unit table are copied up into build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)
DRAWN := maycurv_core maycurv_bank maycurv_ladder maycurv_ota

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf $(BUILD)/layout/$*
	mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
		< /dev/null > magic.log 2>&1
	test -s $(BUILD)/layout/$*/$*.gds
	test -s $(BUILD)/layout/$*/$*_units.txt
	cp $(BUILD)/layout/$*/$*.gds $(BUILD)/layout/$*/$*_units.txt $(BUILD)/layout/

# The ladder's strip lengths are read from its generated schematic.
$(BUILD)/layout/maycurv_ladder.gds: xschem/maycurv_ladder.sch

# UNIT COUNTS, LAYOUT AGAINST SCHEMATIC
# LVS merges series units and allows 1% on the merged length, so one unit of a long string can
# go missing unseen. The count of every string must agree exactly, in the core, the bank and the ladder.
BANK_NAMED := VDD,VSS,src_a,src_b,src_c1,src_c2,src_out,src_sense

counts: netlist layout
	signoff extract signoff/maycurv_core.toml
	$(PYTHON) tools/core_counts.py $(BUILD)/xschem/maycurv_core.spice > $(BUILD)/layout/counts_schematic.md
	$(PYTHON) tools/core_counts.py $(BUILD)/extracted/maycurv_core.spice > $(BUILD)/layout/counts_layout.md
	diff $(BUILD)/layout/counts_schematic.md $(BUILD)/layout/counts_layout.md
	cat $(BUILD)/layout/counts_layout.md
	signoff extract signoff/maycurv_bank.toml
	$(PYTHON) tools/core_counts.py --named $(BANK_NAMED) $(BUILD)/xschem/maycurv_bank.spice \
	    > $(BUILD)/layout/bank_counts_schematic.md
	$(PYTHON) tools/core_counts.py --named $(BANK_NAMED) $(BUILD)/extracted/maycurv_bank.spice \
	    > $(BUILD)/layout/bank_counts_layout.md
	diff $(BUILD)/layout/bank_counts_schematic.md $(BUILD)/layout/bank_counts_layout.md
	cat $(BUILD)/layout/bank_counts_layout.md
	signoff extract signoff/maycurv_ladder.toml
	$(PYTHON) tools/ladder_counts.py $(BUILD)/xschem/maycurv_ladder.spice > $(BUILD)/layout/ladder_counts_schematic.md
	$(PYTHON) tools/ladder_counts.py $(BUILD)/extracted/maycurv_ladder.spice > $(BUILD)/layout/ladder_counts_layout.md
	diff $(BUILD)/layout/ladder_counts_schematic.md $(BUILD)/layout/ladder_counts_layout.md
	cat $(BUILD)/layout/ladder_counts_layout.md

layout-png: $(DRAWN:%=$(BUILD)/layout/%.gds) tools/layout_png.py
	mkdir -p doc/img
	for cell in $(DRAWN); do \
	    $(PYTHON_EXE) tools/layout_png.py $(BUILD)/layout/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

# MISMATCH SPLIT
# Copies of the leaf netlists whose mismatch groups a block testbench switches on and off.
split: $(BUILD)/sim/tt_mm.spice $(BUILD)/sim/split/maycurv_core.spice $(BUILD)/sim/split/maycurv_bank.spice \
    $(BUILD)/sim/split/maycurv_ladder.spice

$(BUILD)/sim/tt_mm.spice: tools/corner_header.py signoff/maycurv.limits.toml
	mkdir -p $(BUILD)/sim
	$(PYTHON) tools/corner_header.py tt $@ --mismatch

$(BUILD)/sim/split/%.spice: $(BUILD)/xschem/%.spice tools/split_netlist.py
	mkdir -p $(BUILD)/sim/split
	$(PYTHON) tools/split_netlist.py $< $@

# TRIM DECODER LOGIC
# Each Icarus bench runs on the RTL and on the synthesised netlist. The flow keeps every output
# under build/flow.
logic: $(BUILD)/trimdec/maycurv_trimdec.v
	$(PYTHON) tools/logic_bench.py logic

reset: $(BUILD)/trimdec/maycurv_trimdec.v
	$(PYTHON) tools/logic_bench.py reset

flow:
	bash scripts/flow_trimdec.sh

# MODEL RECORDS
# Outside sign-off: the model bench at every corner, then the fitted model alone over every
# code, temperature and supply. The results, misses too, are kept in the note on the model records.
MODEL_CORNERS := tt,slow,fast
model-records: views
	mkdir -p $(BUILD)/model
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out $(BUILD)/model/signoff \
	    2>&1 | tee $(BUILD)/model/signoff.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/model_records.py $(BUILD)/model/signoff/spec/model $(BUILD)/model/records

# TYPICAL RESULTS
typical: views
	bash scripts/typical.sh $(CONFIG) $(BENCHES) signoff/maycurv_core.toml $(CORE_BENCHES) \
	    signoff/maycurv_bank.toml $(BANK_BENCHES) signoff/maycurv_ladder.toml $(LADDER_BENCHES) \
	    signoff/maycurv_ota.toml $(OTA_BENCHES)

# WHOLE-CIRCUIT SLOPE SPLIT
# Outside sign-off: the VREF slope of each mismatch sample with every draw on and with one
# group's draws alone, then the sigma of each group. The schematics are simulated, because the
# groups go by device name and extraction renumbers the devices of the drawn blocks.
SPLIT_SAMPLES ?= 20
split-slopes: views
	signoff sim benches/split.toml split --corner tt --samples $(SPLIT_SAMPLES) -j $(JOBS) --schematic \
	    --out $(BUILD)/split 2>&1 | tee $(BUILD)/split.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/slope_split.py --summary $(BUILD)/split

# OFFSET SENSITIVITY (1 mV in series with the OTA's INP, tt)
offset: views
	$(PYTHON) tools/offset_run.py

# CROSSINGS
# Outside sign-off; the results, misses too, are kept in the crossings note.
CROSSINGS := ss_hot,ff_cold,ss_res_low,ff_res_high
CROSSING_BENCHES := loop psrr startup func pins tc
crossings: views
	mkdir -p $(BUILD)/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out $(BUILD)/crossings/signoff 2>&1 | tee $(BUILD)/crossings/run.log; \
	test $${PIPESTATUS[0]} -le 1

# DATASHEET PLOTS
# signoff exits 1 for a missed row as well as for a run that gave no figure, and tc_samples is
# a missed row, so only a status above 1 or an unmeasured figure stops the plots. plots.py then
# checks every curve that it reads.
JOBS ?= 2
PLOTS := $(BUILD)/plots
TC_SAMPLES := 10
PLOT_CORNERS := tt,slow,fast

define plot_sim
signoff sim $(CONFIG) $(1) --corner $(2) --samples $(3) -j $(JOBS) --out $(PLOTS)/$(1) 2>&1 \
    | tee $(PLOTS)/$(1).log; status=$${PIPESTATUS[0]}; \
    if [ $$status -gt 1 ] || grep -q 'not measured' $(PLOTS)/$(1).log; then \
        echo "plots: the $(1) runs in $(PLOTS)/$(1) did not all give their figures" >&2; exit 1; fi
endef

plots: views layout-png
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	$(call plot_sim,tc,$(PLOT_CORNERS),$(TC_SAMPLES))
	$(call plot_sim,codes,tt,0)
	$(call plot_sim,psrr,$(PLOT_CORNERS),0)
	$(call plot_sim,startup,slow,0)
	$(call plot_sim,loop,tt,0)
	$(call plot_sim,noise,$(PLOT_CORNERS),0)
	$(TEST_PYTHON) tools/plots.py $(PLOTS) doc/img --samples $(TC_SAMPLES)

# TESTS AND SIGN-OFF
test: views counts
	$(TEST_PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
