# maycurv build
SHELL := /bin/bash
PYTHON ?= python3
TEST_PYTHON := build/venv/bin/python
BUILD := build
CELLS := maycurv_core maycurv_ota maycurv_bias maycurv_startup maycurv_out
BENCHES := trim codes tc tc_ends startup func pins psrr loop
CONFIG := signoff/maycurv.toml
CONFIGS := signoff/maycurv.toml
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all views netlist decoder headers typical test offset crossings clean
all: typical

views: netlist decoder headers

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

# TYPICAL RESULTS
typical: views
	bash scripts/typical.sh $(CONFIG) $(BENCHES)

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

# TESTS AND SIGN-OFF
test: views
	$(TEST_PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
