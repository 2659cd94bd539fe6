"""The trim and TC bench's choice of guess nets and its reading of operating-point tables."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import trim_bench  # noqa: E402


@pytest.mark.parametrize("net", [
    "vref", "pd", "xdut.gp", "xdut.xinner.vbn", "xdut.xinner.ta", "xdut.xinner.xota.fp",
    "xdut.xinner.xbias.stack", "xdut.xinner.xstart.holdr", "xdut.xinner.xbank.mid_a",
])
def test_bias_ota_start_and_bank_nets_seed_the_guess(net):
    assert trim_bench.GUESS_NETS.match(net)


@pytest.mark.parametrize("net", [
    "trim3", "trim0_source", "pd_source", "xdut.xinner.sel16", "xdut.xinner.xladder.tap4",
    "xdut.xinner.xbank.src_out",
    "xdut.xinner.xladder.rfix_12", "xdut.xinner.xladder.xrfix_1.x0.rb", "xdut.xinner.xcore.n1",
    "xdut.xinner.xdec.net12", "m.xdut.xinner.xbias.xm1.msky130_fd_pr__pfet_01v8#body",
    "@m.xdut.xinner.xbank.xma.msky130_fd_pr__pfet_01v8[id]", "vdd#branch", "probe_ibranch_ua",
])
def test_code_dependent_and_inner_nets_stay_free(net):
    assert not trim_bench.GUESS_NETS.match(net)


def test_read_points_takes_every_second_column(tmp_path):
    table = tmp_path / "points.txt"
    row = " 9.0e-01  9.0e-01  9.0e-01  3.6e-06  9.0e-01  9.2e-07  9.0e-01  1.4e-17\n"
    table.write_text(row + row.replace("3.6e-06", "3.7e-06"))
    points = trim_bench.read_points(str(table), 2)
    assert points[0]["vref_v"] == pytest.approx(0.9)
    assert points[1]["ibranch_ua"] == pytest.approx(3.7)
    assert points[0]["ibias_ua"] == pytest.approx(0.92)


def test_read_points_stops_on_a_short_or_bad_table(tmp_path):
    table = tmp_path / "points.txt"
    table.write_text(" 9.0e-01  9.0e-01  9.0e-01  3.6e-06\n")
    with pytest.raises(SystemExit):
        trim_bench.read_points(str(table), 1)
    table.write_text(" 9.0e-01  9.0e-01  9.0e-01  3.6e-06  9.0e-01  9.2e-07  9.0e-01  1.4e-17\n")
    with pytest.raises(SystemExit):
        trim_bench.read_points(str(table), 2)
    with pytest.raises(SystemExit):
        trim_bench.read_points(str(tmp_path / "missing.txt"), 1)


def test_a_point_that_fell_back_to_a_transient_is_solved_again(monkeypatch):
    calls = []

    def solve(env, name, code, steps, nodeset="", saves="", tail=(), tight=None, dumps=None):
        calls.append((name, bool(nodeset)))
        fell_back = name == "tc" or name == "tc_step1"
        return [{"vref_v": 0.9}] * len(steps), fell_back

    monkeypatch.setattr(trim_bench, "solve", solve)
    points = trim_bench.session({}, "tc", 16, [["a"], ["b"]], nodeset=".nodeset v(x)=1")
    assert len(points) == 2
    assert calls == [("tc", True), ("tc_step0", True), ("tc_step1", True), ("tc_step1_fresh", False)]


def test_a_point_that_never_converges_stops_the_bench(monkeypatch):
    monkeypatch.setattr(trim_bench, "solve", lambda *args, **kwargs: ([{"vref_v": 0.9}], True))
    with pytest.raises(SystemExit):
        trim_bench.session({}, "tc", 16, [["a"]], nodeset=".nodeset v(x)=1")


def test_the_sweep_seeds_each_outer_point_with_its_neighbour(monkeypatch):
    calls = []

    def session(env, name, code, steps, nodeset="", saves="", tail=(), tight=None, dumps=None):
        temperatures = [int(step[0].split("=")[1]) for step in steps]
        calls.append((name, temperatures, nodeset, dict(dumps or {})))
        return [{"vref_v": 0.9 + t * 1e-6, "ibranch_ua": 3.7, "ibias_ua": 0.9, "istart_ua": 0.0}
                for t in temperatures]

    monkeypatch.setattr(trim_bench, "session", session)
    monkeypatch.setattr(trim_bench, "seed", lambda env, dump: f"seed from {dump}")
    env = {"SIGNOFF_VDD": "1.8"}
    voltages, healthy = trim_bench.sweep(env, "tc", 16, "seed from 27 C")
    assert healthy
    assert voltages == [pytest.approx(0.9 + t * 1e-6) for t in trim_bench.TEMPERATURES]
    assert calls[0][1] == [20, 30, 40, 50, 60, 70, 80] and calls[0][2] == "seed from 27 C"
    assert calls[0][3] == {0: "tc_nets_20c.txt", 6: "tc_nets_80c.txt"}
    dumped = {temperatures[0]: dumps for _, temperatures, _, dumps in calls[1:]}
    assert dumped[10] == {0: "tc_nets_10c.txt"} and dumped[0] == {} and dumped[100] == {}
    outer = {temperatures[0]: nodeset for _, temperatures, nodeset, _ in calls[1:]}
    assert outer == {10: "seed from tc_nets_20c.txt", 0: "seed from tc_nets_10c.txt",
                     90: "seed from tc_nets_80c.txt", 100: "seed from tc_nets_90c.txt"}
