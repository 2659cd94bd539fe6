import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "psrr_post.py")


def run(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def write_case(folder, gain_at, log="ibranch_ua = 3.5\nibias_ua = 1.0\nistart_ua = 0.0\n"):
    rows = [f"{10 ** (1 + k / 20):.6g} {gain_at(10 ** (1 + k / 20)):.6g}" for k in range(121)]
    (folder / "psrr_ac.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


def test_flat_rejection(tmp_path):
    write_case(tmp_path, lambda f: 10 ** (-60 / 20) * abs(complex(1, f / 1e4)))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["psrr_1k_db"]) == pytest.approx(59.96, abs=0.05)
    assert float(figures["psrr_100k_db"]) == pytest.approx(39.96, abs=0.05)


def test_zero_current_state_fails(tmp_path):
    write_case(tmp_path, lambda f: 1e-4, log="ibranch_ua = 1e-9\nibias_ua = 1e-9\nistart_ua = 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "psrr_1k_db = -100.00" in result.stdout


def test_missing_sweep_fails(tmp_path):
    (tmp_path / "run.log").write_text("ibranch_ua = 3.5\n")
    assert run(tmp_path).returncode != 0


def test_garbled_sweep_fails(tmp_path):
    write_case(tmp_path, lambda f: 1e-3)
    (tmp_path / "psrr_ac.txt").write_text("10 0.001\n100 x\n")
    assert run(tmp_path).returncode != 0
