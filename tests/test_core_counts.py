import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "core_counts.py")
CASE = os.path.join(os.path.dirname(__file__), "cases", "core_counts_small.spice")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_strings_and_units():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| A TA | 3 | 1 |" in lines
    assert "| B TB | 2 | 2 |" in lines
    assert "| A | 2 |" in lines
    assert "| B | 1 |" in lines
    assert not any(line.startswith("| VSS") for line in lines)


def test_one_unit_short_is_seen(tmp_path):
    text = open(CASE).read().replace("XR2 n1 n2 VSS sky130_fd_pr__res_high_po_2p85 L=18.2\n", "")
    short = tmp_path / "short.spice"
    short.write_text(text.replace("XR3 n2 TA", "XR3 n1 TA"))
    result = run(short)
    assert result.returncode == 0, result.stderr
    assert "| A TA | 2 | 1 |" in result.stdout.splitlines()


def test_branching_net_fails(tmp_path):
    branching = tmp_path / "branching.spice"
    branching.write_text(open(CASE).read().replace("XR5 s1 TB", "XR5 s1 n1"))
    assert run(branching).returncode != 0


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0


def test_named_nets_end_the_runs():
    result = subprocess.run([sys.executable, SCRIPT, "--named", "A,B,TA,VSS", str(CASE)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| A TA | 3 | 1 |" in lines
    assert "| B B | 4 | 1 |" in lines
