# maycurv build
PYTHON ?= python3
BUILD := build
CELLS := maycurv_core maycurv_ota maycurv_bias maycurv_startup maycurv_out
BENCHES := trim tc startup func psrr loop
CONFIG := signoff/maycurv.toml
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all views netlist decoder headers split typical test offset clean
all: typical

views: netlist decoder headers split

# LEAF CELLS
netlist: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(BUILD)/xschem $${HOME:-/tmp}/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) -o $(BUILD)/xschem $<
	test -s $@

# TRIM DECODER
decoder: $(BUILD)/trimdec/maycurv_trimdec.spice

$(BUILD)/trimdec/maycurv_trimdec.v: rtl/maycurv_trimdec.sv scripts/synth_trimdec.ys
	mkdir -p $(BUILD)/trimdec
	cp $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(BUILD)/trimdec/tt.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/trimdec/synth.log scripts/synth_trimdec.ys

$(BUILD)/trimdec/maycurv_trimdec.spice: $(BUILD)/trimdec/maycurv_trimdec.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

# DESIGN-TIME CORNER HEADERS
headers: $(BUILD)/sim/tt.spice $(BUILD)/sim/slow.spice $(BUILD)/sim/fast.spice

$(BUILD)/sim/%.spice: tools/corner_header.py
	mkdir -p $(BUILD)/sim
	$(PYTHON) tools/corner_header.py $* $@

# MISMATCH SPLIT
# Copies of the leaf netlists whose mismatch groups a block testbench switches on and off.
split: $(BUILD)/sim/tt_mm.spice $(BUILD)/sim/split/maycurv_core.spice $(BUILD)/sim/split/maycurv_out.spice

$(BUILD)/sim/tt_mm.spice: tools/corner_header.py
	mkdir -p $(BUILD)/sim
	$(PYTHON) tools/corner_header.py tt $@ --mismatch

$(BUILD)/sim/split/%.spice: $(BUILD)/xschem/%.spice tools/split_netlist.py
	mkdir -p $(BUILD)/sim/split
	$(PYTHON) tools/split_netlist.py $< $@

# TYPICAL RESULTS
typical: views
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# OFFSET SENSITIVITY (1 mV in series with the OTA's INP, tt)
offset: views
	$(PYTHON) tools/offset_run.py

# TESTS AND SIGN-OFF
test: views
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
