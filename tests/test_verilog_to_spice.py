import os
import re
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import verilog_to_spice  # noqa: E402

ORDERS = {
    "sky130_fd_sc_hd__clkinv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__or2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def small_netlist():
    with open(os.path.join(HERE, "cases", "trimdec_small.v")) as handle:
        return handle.read()


def test_pins_bind_by_name_in_kit_order():
    text = verilog_to_spice.convert(small_netlist(), ORDERS)
    lines = [line for line in text.splitlines() if line.startswith("xdec")]
    assert lines[0] == "xdec0 TRIM0 VSS VSS VDD VDD n0 sky130_fd_sc_hd__clkinv_1"
    assert lines[1] == "xdec1 n0 PD VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__or2_1"
    assert lines[2] == "xdec2 TRIM0 PD VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__or2_1"
    assert re.search(r"^\.subckt maycurv_trimdec TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD SEL0 .* SEL31 VDD VSS$", text, re.M)


def test_unknown_cell_and_open_pin_fail():
    with pytest.raises(ValueError):
        verilog_to_spice.convert(small_netlist(), {"sky130_fd_sc_hd__clkinv_1": ORDERS["sky130_fd_sc_hd__clkinv_1"]})
    orders = dict(ORDERS, **{"sky130_fd_sc_hd__or2_1": ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]})
    with pytest.raises(ValueError):
        verilog_to_spice.convert(small_netlist(), orders)


def test_empty_netlist_fails():
    with pytest.raises(ValueError):
        verilog_to_spice.convert("module x(); endmodule", ORDERS)


def test_built_decoder_uses_only_the_listed_cells():
    built = os.path.join(HERE, "..", "build", "trimdec", "maycurv_trimdec.spice")
    config = os.path.join(HERE, "..", "signoff", "maycurv.toml")
    with open(built) as handle:
        used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", handle.read()))
    with open(config) as handle:
        listed = set(re.findall(r'name = "(sky130_fd_sc_hd__\w+)"', handle.read()))
    assert used, "the built decoder holds no kit cell"
    assert used <= listed, f"cells missing from the sign-off configuration: {sorted(used - listed)}"
