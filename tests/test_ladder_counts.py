import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "ladder_counts.py")
CASE = os.path.join(os.path.dirname(__file__), "cases", "ladder_counts_small.spice")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_runs_between_vref_and_taps():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| TAP0 VREF | 3 | 60.96 |" in lines
    assert "| TAP0 TAP1 | 1 | 10.76 |" in lines
    assert "| TAP1 TAP2 | 1 | 10.80 |" in lines
    assert len(lines) == 5


def test_one_unit_short_is_seen(tmp_path):
    text = open(CASE).read().replace("XR2 n1 n2 VSS sky130_fd_pr__res_high_po_2p85 l=18.2\n", "")
    short = tmp_path / "short.spice"
    short.write_text(text.replace("XR3 n2 TAP0", "XR3 n1 TAP0"))
    result = run(short)
    assert result.returncode == 0, result.stderr
    assert "| TAP0 VREF | 2 | 42.76 |" in result.stdout.splitlines()


def test_branching_net_fails(tmp_path):
    branching = tmp_path / "branching.spice"
    branching.write_text(open(CASE).read().replace("XR6 TAP2 TAP1", "XR6 n2 TAP1"))
    assert run(branching).returncode != 0


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0
