import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import logic_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")
STAGE = os.path.join("sky130hd", "maycurv_trimdec", "base")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# FIGURES
def test_figures_read_every_name():
    output = "FAIL at 20 ns: something\nchecks = 767\nfailures = 3\nother = 9\n"
    assert logic_bench.figures(output, ["checks", "failures"]) == {"checks": 767, "failures": 3}


def test_missing_garbled_and_repeated_figures_fail():
    with pytest.raises(SystemExit):
        logic_bench.figures("checks = 767\n", ["checks", "failures"])
    with pytest.raises(SystemExit):
        logic_bench.figures("checks = 767\nfailures = 3x\n", ["checks", "failures"])
    with pytest.raises(SystemExit):
        logic_bench.figures("checks = 767\nfailures = 0\nfailures = 2\n", ["checks", "failures"])


# ROUTER REPORT
def test_route_violations_counted_from_the_report():
    assert logic_bench.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2
    assert logic_bench.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(SystemExit):
        logic_bench.route_violations("", case("flow_route.log"))
    with pytest.raises(SystemExit):
        logic_bench.route_violations(case("flow_route_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


# SLACK
def test_corner_slack_reads_setup_and_hold():
    assert logic_bench.corner_slack(case("flow_sta_setup_worst.log")) == (0.412, 1.9457)
    assert logic_bench.corner_slack(case("flow_sta_hold_worst.log")) == (2.9523, -0.031)


def test_unconstrained_garbled_and_failed_timing_fail():
    with pytest.raises(SystemExit):
        logic_bench.corner_slack(case("flow_sta_unconstrained.log"))
    with pytest.raises(SystemExit):
        logic_bench.corner_slack(case("flow_sta_garbled.log"))
    with pytest.raises(SystemExit):
        logic_bench.corner_slack("[ERROR STA-0001] no such file\n" + case("flow_sta_setup_worst.log"))
    with pytest.raises(SystemExit):
        logic_bench.corner_slack("endpoints = 0\nsetup_slack_ns = 1\nhold_slack_ns = 1\n")
    with pytest.raises(SystemExit):
        logic_bench.corner_slack(case("flow_sta_missing_delay.log"))


def flow_folder(tmp_path, slow, fast):
    for folder in ("reports", "logs"):
        os.makedirs(tmp_path / folder / STAGE)
    shutil.copy(os.path.join(CASES, "flow_route_drc.rpt"), tmp_path / "reports" / STAGE / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, "flow_route.log"), tmp_path / "logs" / STAGE / "5_2_route.log")
    shutil.copy(os.path.join(CASES, slow), tmp_path / "sta_slow.log")
    shutil.copy(os.path.join(CASES, fast), tmp_path / "sta_fast.log")
    return str(tmp_path)


def test_flow_figures_take_the_worst_of_setup_and_hold(tmp_path, capsys):
    logic_bench.flow_figures(flow_folder(tmp_path, "flow_sta_setup_worst.log", "flow_sta_hold_worst.log"))
    output = capsys.readouterr().out
    assert "route_violations = 2\n" in output
    assert "slack_slow_ns = 0.4120\n" in output
    assert "slack_fast_ns = -0.0310\n" in output


def test_flow_figures_with_the_corners_exchanged(tmp_path, capsys):
    logic_bench.flow_figures(flow_folder(tmp_path, "flow_sta_hold_worst.log", "flow_sta_setup_worst.log"))
    output = capsys.readouterr().out
    assert "slack_slow_ns = -0.0310\n" in output
    assert "slack_fast_ns = 0.4120\n" in output


def test_missing_flow_report_fails(tmp_path):
    folder = flow_folder(tmp_path, "flow_sta_setup_worst.log", "flow_sta_hold_worst.log")
    os.remove(os.path.join(folder, "sta_fast.log"))
    with pytest.raises(SystemExit):
        logic_bench.flow_figures(folder)


# ROUTED NETLIST
def test_cells_without_devices_are_dropped(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(
        ".subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR\n.ends\n"
        ".subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR\n"
        "X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u\n.ends\n")
    keep = logic_bench.cells_with_devices(str(kit))
    assert keep == {"sky130_fd_sc_hd__decap_3"}
    netlist = (" sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n"
               " sky130_fd_sc_hd__decap_3 FILLER_2 ();\n"
               " sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_3 ();\n")
    text, dropped = logic_bench.keep_cells(netlist, keep)
    assert "decap_3 FILLER_2" in text and "tapvpwrvgnd" not in text
    assert dropped == {"sky130_fd_sc_hd__tapvpwrvgnd_1": 2}


# ICARUS
def test_clean_decoder_passes_every_check(tmp_path):
    output = logic_bench.simulate("logic", "rtl", str(tmp_path))
    assert logic_bench.figures(output, ["checks", "failures"]) == {"checks": 767, "failures": 0}


def test_swapped_taps_fail_the_logic_bench(tmp_path, monkeypatch):
    # Codes 3 and 4 miss their tap and their VREF at each of their 8 checks, and the steps
    # around them break four times in each direction.
    monkeypatch.setattr(logic_bench, "RTL", "tests/cases/trimdec_swapped.sv")
    output = logic_bench.simulate("logic", "rtl", str(tmp_path))
    assert logic_bench.figures(output, ["failures"]) == {"failures": 24}


def reset_figures(rtl, tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "RTL", rtl)
    output = logic_bench.simulate("reset", "rtl", str(tmp_path))
    return logic_bench.figures(output, logic_bench.FIGURES["reset"])


def test_reset_without_power_down_counts_unknown_taps(tmp_path, monkeypatch):
    # With TRIM unknown both power-down states leave all 32 taps unknown, and the open pins
    # twice select code 16 where every tap must be on.
    found = reset_figures("tests/cases/trimdec_pd_dropped.sv", tmp_path, monkeypatch)
    assert found["unknown_outputs"] == 64
    assert found["wrong_outputs"] == 62


def test_reset_of_a_decoder_that_hides_unknown_power_down(tmp_path, monkeypatch):
    found = reset_figures("tests/cases/trimdec_if_pd.sv", tmp_path, monkeypatch)
    assert found["unknown_outputs"] == 0
    assert found["optimistic_outputs"] == 31


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic_bench.BENCHES, "logic", ("trimdec_tb", ["tests/cases/logic_broken_tb.sv"]))
    with pytest.raises(SystemExit):
        logic_bench.simulate("logic", "rtl", str(tmp_path))


def test_bench_that_stops_early_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic_bench.BENCHES, "logic", ("trimdec_tb", ["tests/cases/logic_short_tb.sv"]))
    output = logic_bench.simulate("logic", "rtl", str(tmp_path))
    with pytest.raises(SystemExit):
        logic_bench.figures(output, logic_bench.FIGURES["logic"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit):
        logic_bench.simulate("logic", "rtl", str(tmp_path))
