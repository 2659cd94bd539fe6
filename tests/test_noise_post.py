import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "tools", "noise_post.py")
CASE = os.path.join(HERE, "cases", "noise_parts_small.txt")
HEALTHY = "ibranch_ua = 3.5\nibias_ua = 1.0\nistart_ua = 0.0\n"


def run(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def write_case(folder, log=HEALTHY, edit=None):
    text = open(CASE).read()
    if edit:
        text = edit(text)
    (folder / "noise_parts.txt").write_text(text)
    (folder / "run.log").write_text(log)


def test_blocks_known_answer(tmp_path):
    write_case(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr + result.stdout
    values = figures(result)
    assert values["noise_core_pnp_uv"] == pytest.approx(100.0, abs=0.01)
    assert values["noise_core_res_uv"] == pytest.approx(200.0, abs=0.01)
    assert values["noise_ota_pair_uv"] == pytest.approx(200.0, abs=0.01)
    assert values["noise_ota_fold_uv"] == pytest.approx(100.0, abs=0.01)
    assert values["noise_bias_uv"] == pytest.approx(400.0, abs=0.01)
    assert values["noise_bank_uv"] == 0.0
    assert values["core_body_share_pct"] == pytest.approx(100 * 4 / 26, abs=0.01)
    assert "noise_rms_uv" not in values


def test_pair_and_fold_not_swapped(tmp_path):
    write_case(tmp_path, edit=lambda text: text.replace("xota.xm4.", "xota.xm3."))
    values = figures(run(tmp_path))
    assert values["noise_ota_pair_uv"] == pytest.approx(223.6, abs=0.1)
    assert values["noise_ota_fold_uv"] == 0.0


def test_silent_core_resistor_bodies_fail(tmp_path):
    def silence(text):
        lines = text.splitlines()
        values = lines.index("Values:")
        lines[values + 1 + 13] = "\t0.0"
        lines[values + 1 + 14] = "\t0.0"
        lines[values + 1 + 3] = "\t4.690415759823430e-04"
        return "\n".join(lines) + "\n"
    write_case(tmp_path, edit=silence)
    result = run(tmp_path)
    assert result.returncode != 0
    assert figures(result)["noise_rms_uv"] == 1e6


def test_zero_current_state_fails(tmp_path):
    write_case(tmp_path, log="ibranch_ua = 1e-9\nibias_ua = 1e-9\nistart_ua = 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert figures(result)["noise_rms_uv"] == 1e6


def test_total_off_by_two_fails(tmp_path):
    write_case(tmp_path, edit=lambda text: text.replace("5.099019513592785e-04", "1.019803902718557e-03"))
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(HEALTHY)
    assert run(tmp_path).returncode != 0


def test_cut_values_fail(tmp_path):
    write_case(tmp_path, edit=lambda text: "\n".join(text.splitlines()[:-3]) + "\n")
    assert run(tmp_path).returncode != 0


def test_garbled_value_fails(tmp_path):
    write_case(tmp_path, edit=lambda text: text.replace("2.000000000000000e-02", "x"))
    assert run(tmp_path).returncode != 0


def test_no_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
