import os
import shutil
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import slope_split  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def split_case():
    with open(os.path.join(CASES, "split_cells.spice")) as handle:
        return slope_split.split_netlist(handle.read().splitlines())


def test_groups_by_cell_and_device():
    lines, groups = split_case()
    text = "\n".join(lines)
    assert groups == ["bank_b", "bank_out", "core_pnp", "core_res", "ladder", "ota_other", "ota_pair"]
    assert lines[0].startswith(".param ") and "mm_core_pnp=1" in lines[0]
    assert "X0 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult={mm_core_pnp}" in text
    assert "l=18.2 mult={mm_core_res}" in text
    assert "mult={mm_ota_pair} m=1" in text
    assert "mult={mm_ota_other} m=1" in text
    assert "XMOUT_UPPER a GP VDD VDD sky130_fd_pr__pfet_01v8 L=12 W=78 mult={mm_bank_out}" in text
    assert "mult={mm_bank_b}" in text and "mult={mm_ladder}" in text
    assert "xlocal a b helper_cell" in text


def test_netlist_without_kit_devices_fails():
    with pytest.raises(slope_split.SplitError):
        slope_split.split_netlist([".subckt empty A", "R1 A 0 1k", ".ends"])


def test_slope_known_answer_and_sign():
    assert slope_split.slope_ppm(0.9, 0.9009) == pytest.approx(9.995, abs=0.001)
    assert slope_split.slope_ppm(0.9009, 0.9) == pytest.approx(-9.995, abs=0.001)
    with pytest.raises(slope_split.SplitError):
        slope_split.slope_ppm(0.0, 0.9)


def test_summary_sigma_of_each_group():
    sigmas, count = slope_split.summary(os.path.join(CASES, "split_run"))
    assert count == 3
    assert sigmas["all"] == pytest.approx(statistics.stdev([1.0, 3.0, 8.0]))
    assert sigmas["core_pnp"] == pytest.approx(2.0)


def test_summary_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(slope_split.SplitError):
        slope_split.summary(str(tmp_path))
    shutil.copytree(os.path.join(CASES, "split_run"), tmp_path / "run")
    with open(tmp_path / "run" / "spec" / "split" / "tt_sample_2" / "command.log", "w") as handle:
        handle.write("slope_core_pnp_ppm = 1.0\n")
    with pytest.raises(slope_split.SplitError):
        slope_split.summary(str(tmp_path / "run"))
