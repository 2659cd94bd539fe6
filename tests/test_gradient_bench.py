"""The gradient bench's reading of the unit table, its matching of strings and its tilt."""
import math
import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
import gradient_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
UNITS = os.path.join(CASES, "gradient_units.txt")
CORE = os.path.join(CASES, "gradient_core.spice")


def tilt(axis, units=UNITS, core=CORE):
    text = open(core).read()
    return gradient_bench.tilted(text, gradient_bench.read_units(units), axis)


def lengths(text):
    found = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "maycurv_core"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and "res_high_po" in line:
            found[fields[0]] = float(fields[-1][2:])
    return found


def test_centre_of_the_drawn_units():
    assert gradient_bench.centre(gradient_bench.read_units(UNITS)) == pytest.approx((80.0, 50.0))


def test_y_tilt_follows_the_drawn_rows_not_the_netlist_order():
    # 0.1% per 100 um: the string drawn at y = 100 is 50 um above the centre
    found = lengths(tilt(1))
    assert found["X0"] == pytest.approx(18.2 * 1.0005)
    assert found["X1"] == pytest.approx(18.2 * 1.0005)
    assert found["X2"] == pytest.approx(18.2 * 0.9995)
    assert found["X3"] == pytest.approx(18.2 * 0.9995)
    assert found["X6"] == 18.2


def test_x_tilt_of_resistors_and_pnp_sources():
    text = tilt(0)
    found = lengths(text)
    assert found["X4"] == pytest.approx(18.2 * 1.0012)
    # units along a string from its first net: X2 touches A, so it is the one drawn at x = 0
    assert found["X2"] == pytest.approx(18.2 * 0.9992)
    assert found["X3"] == pytest.approx(18.2 * 0.9993)
    sources = [line for line in text.splitlines() if line.startswith("Etilt_")]
    assert len(sources) == 3

    def gain(value):
        return f"tilt_vt 0 {math.log(value):.9e}"
    assert any(" e2 " in line and line.endswith(gain(0.9992)) for line in sources)
    assert any(" e2 " in line and line.endswith(gain(1.0012)) for line in sources)
    assert any(" A " in line and line.endswith(gain(1.0002)) for line in sources)
    # one behavioural source gives VT at the simulated temperature
    thermal = [line for line in text.splitlines() if line.startswith("Btilt_")]
    assert thermal == ["Btilt_vt tilt_vt 0 V=8.617333262e-05*(temper+273.15)"]
    # a source of VT ln(1 + g) raises the unit's own emitter above the node it hangs from
    pnp = [line for line in text.splitlines() if line.startswith("X7 ")][0]
    assert pnp.split()[3].startswith("tilt_")
    assert any(line.split()[1] == pnp.split()[3] and line.split()[2] == "A" for line in sources)


def test_other_cells_are_left_alone():
    assert "X0 VDD VSS VSS sky130_fd_pr__res_high_po_2p85 l=18.2" in tilt(0)


def test_parallel_strings_match_in_either_netlist_order(tmp_path):
    lines = open(CORE).read().splitlines()
    swapped = lines[:2] + lines[4:6] + lines[2:4] + lines[6:]
    path = tmp_path / "swapped.spice"
    path.write_text("\n".join(swapped) + "\n")
    found = lengths(tilt(1, core=path))
    assert found["X0"] == pytest.approx(18.2 * 1.0005)
    assert found["X2"] == pytest.approx(18.2 * 0.9995)


def test_slope_known_answer_and_sign():
    temperatures = list(range(0, 101, 10))
    rising = [0.9 * (1 + 10e-6 * (t - 50)) for t in temperatures]
    falling = [0.9 * (1 - 4e-6 * (t - 50)) for t in temperatures]
    assert gradient_bench.slope_ppm(temperatures, rising) == pytest.approx(10.0, rel=1e-6)
    assert gradient_bench.slope_ppm(temperatures, falling) == pytest.approx(-4.0, rel=1e-6)


def test_a_unit_missing_from_the_table_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(open(UNITS).readlines()[:-1]))
    with pytest.raises(gradient_bench.GradientError):
        tilt(0, units=short)


def test_a_string_of_other_length_fails(tmp_path):
    text = open(CORE).read().replace("X5 net_200_0_50_0 B", "X5 net_200_0_50_0 net_1_0_1_0\n"
                                      "X11 net_1_0_1_0 B VSS sky130_fd_pr__res_high_po_2p85 l=18.2\nX12")
    path = tmp_path / "long.spice"
    path.write_text(text.replace("X12 VSS", "X12 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=18.2\nX13 VSS"))
    with pytest.raises(gradient_bench.GradientError):
        tilt(0, core=path)


def test_garbled_or_missing_table_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("label index first last x y\nR0 0 B e2 200.0\n")
    with pytest.raises(gradient_bench.GradientError):
        gradient_bench.read_units(garbled)
    with pytest.raises(gradient_bench.GradientError):
        gradient_bench.read_units(tmp_path / "none.txt")


def test_netlist_without_the_core_fails():
    with pytest.raises(gradient_bench.GradientError):
        gradient_bench.tilted(".subckt other A\n.ends\n", gradient_bench.read_units(UNITS), 0)


def test_outside_signoff_the_bench_stops():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "gradient_bench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0


# DRAWN BLOCKS
BLOCK = os.path.join(CASES, "gradient_block.spice")
BLOCK_UNITS = os.path.join(CASES, "gradient_block_units.txt")


def tilt_block(axis):
    units = gradient_bench.read_block_units(BLOCK_UNITS)
    units = [unit for unit in units if unit[0] != "MN"]
    return gradient_bench.tilted_blocks(open(BLOCK).read(), {"maycurv_bank": units}, axis)


def test_block_fingers_take_their_device_mean_threshold_shift():
    # centre of the units at x = 100 um; MA's fingers average 50 um, MB's sit at 200 um
    text, counts = tilt_block(0)
    sources = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Vtilt_")}
    assert len(sources) == 3
    assert float(sources["Vtilt_1"][3]) == pytest.approx(1e-6 * -50)
    assert float(sources["Vtilt_2"][3]) == pytest.approx(1e-6 * -50)
    assert float(sources["Vtilt_3"][3]) == pytest.approx(1e-6 * 100)
    assert "X3 VDD VDD VDD VDD" in text
    assert counts == {"maycurv_bank": 6}


def test_block_strings_take_their_mean_sheet_tilt_through_unnamed_nets():
    text, _ = tilt_block(0)
    found = {line.split()[0]: line.split()[-1] for line in text.splitlines() if "res_high_po" in line}
    assert float(found["X5"][2:]) == pytest.approx(18.2)
    assert float(found["X6"][2:]) == pytest.approx(18.2)
    text, _ = tilt_block(1)
    found = {line.split()[0]: line.split()[-1] for line in text.splitlines() if "res_high_po" in line}
    # the strips sit 50 um above the centre of all units along y
    assert float(found["X4"][2:]) == pytest.approx(18.2 * 1.0005)


def test_a_drawn_unit_missing_from_the_netlist_stops_the_bench():
    units = gradient_bench.read_block_units(BLOCK_UNITS)
    with pytest.raises(gradient_bench.GradientError):
        gradient_bench.tilted_blocks(open(BLOCK).read(), {"maycurv_bank": units}, 0)
