"""Defaults of the Verilog-A model written from a fit at tt and from the drawn ladder."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gen_out  # noqa: E402
import model_defaults  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_defaults_small.va")
SCRIPT = os.path.join(ROOT, "tools", "model_defaults.py")

# 102 strips of 143.23 + 113.90 x 18.2 ohm, a last strip of L = 24.56 and the 31.5 ohm switch
LADDER_BASE = 102 * (143.23 + 113.90 * 18.2) + 143.23 + 113.90 * 24.56 + 31.5
FIT = {"is": 7.0e-18, "bank_b0": 1.0001, "bank_b1": -2.5e-8, "bank_b2": 0.0, "bank_b3": 3.0e-12,
       "fixed_units": 105, "tail_l": 14.35, "ladder_base": 234511}


def source():
    with open(CASE) as handle:
        return handle.read()


def fit_file(folder, corner="tt", parameters=FIT):
    path = os.path.join(folder, "model_parameters.json")
    with open(path, "w") as handle:
        json.dump({"corner": corner, "vdd": 1.8, "code": 16, "parameters": parameters}, handle)
    return path


# WRITING
def test_fit_is_written_and_the_ladder_comes_from_the_drawing():
    text = model_defaults.rewrite(source(), model_defaults.defaults(FIT))
    found = model_defaults.current(text)
    assert found["is"] == 7.0e-18
    assert found["bank_b0"] == 1.0001 and found["bank_b1"] == -2.5e-8 and found["bank_b3"] == 3.0e-12
    assert found["fixed_units"] == 102
    assert found["tail_l"] == 24.56
    assert found["ladder_base"] == pytest.approx(LADDER_BASE, abs=0.05)
    assert found["ladder_ratio"] == gen_out.STEP_RATIO


def test_lines_keep_their_ranges_comments_and_hand_set_values():
    text = model_defaults.rewrite(source(), model_defaults.defaults(FIT))
    assert "parameter real is = 7e-18 from (0:inf);     // saturation current at tnom\n" in text
    assert "parameter real bank_b0 = 1.0001, bank_b1 = -2.5e-8, bank_b2 = 0, bank_b3 = 3e-12;\n" in text
    assert "parameter real ladder_base = 229025.5 from (0:inf);   // ohm from VREF to VSS at code 0\n" in text
    assert "parameter real q1_units = 12 from (0:inf);\n" in text
    assert "parameter real vlogic = 0.02 from (0:inf);" in text
    assert "// real x = 5;" in text
    assert text.count("\n") == source().count("\n")


def test_writing_twice_changes_nothing():
    once = model_defaults.rewrite(source(), model_defaults.defaults(FIT))
    assert model_defaults.rewrite(once, model_defaults.defaults(FIT)) == once


def test_numbers_keep_seven_digits():
    assert model_defaults.number(7.15213456e-18) == "7.152135e-18"
    assert model_defaults.number(3.8589e-4) == "0.00038589"
    assert model_defaults.number(-3e-8) == "-3e-8"
    assert model_defaults.number(102) == "102"


# REFUSALS
def test_a_fitted_name_that_the_model_lacks_fails():
    with pytest.raises(model_defaults.DefaultsError, match="no parameter ikf"):
        model_defaults.rewrite(source(), model_defaults.defaults({**FIT, "ikf": 3.9e-4}))


def test_a_default_that_nothing_writes_fails():
    partial = {name: value for name, value in FIT.items() if name != "bank_b2"}
    with pytest.raises(model_defaults.DefaultsError, match="bank_b2"):
        model_defaults.rewrite(source(), model_defaults.defaults(partial))


def test_a_default_that_is_not_a_number_fails():
    garbled = source().replace("bank_b3 = 0;", "bank_b3 = 2*bank_b2;")
    with pytest.raises(model_defaults.DefaultsError, match="bank_b3"):
        model_defaults.current(garbled)


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(model_defaults.DefaultsError):
        model_defaults.rewrite(source(), model_defaults.defaults({**FIT, "is": float("nan")}))


def test_a_fit_at_another_corner_or_garbled_fails(tmp_path):
    with pytest.raises(model_defaults.DefaultsError, match="slow"):
        model_defaults.read_fit(fit_file(tmp_path, corner="slow"))
    assert model_defaults.read_fit(fit_file(tmp_path))["is"] == 7.0e-18
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", "parameters": ')
    with pytest.raises(SystemExit, match="not JSON"):
        model_defaults.read_fit(str(broken))
    empty = tmp_path / "empty.json"
    empty.write_text('{"corner": "tt", "vdd": 1.8, "code": 16}')
    with pytest.raises(SystemExit, match="no finite parameters"):
        model_defaults.read_fit(str(empty))
    with pytest.raises(SystemExit, match="cannot read"):
        model_defaults.read_fit(str(tmp_path / "missing.json"))


# COMMAND
def test_command_renews_the_ladder_and_keeps_the_fit(tmp_path):
    out = tmp_path / "model.va"
    subprocess.run([sys.executable, SCRIPT, CASE, "--out", str(out)], check=True)
    found = model_defaults.current(out.read_text())
    assert found["is"] == 7.152e-18
    assert found["fixed_units"] == 102
    assert found["ladder_base"] == pytest.approx(LADDER_BASE, abs=0.05)


def test_command_with_a_fit_writes_it(tmp_path):
    out = tmp_path / "model.va"
    subprocess.run([sys.executable, SCRIPT, CASE, "--fit", fit_file(tmp_path), "--out", str(out)], check=True)
    assert model_defaults.current(out.read_text())["bank_b1"] == -2.5e-8


def test_command_fails_on_a_missing_fit(tmp_path):
    out = tmp_path / "model.va"
    result = subprocess.run([sys.executable, SCRIPT, CASE, "--fit", str(tmp_path / "none.json"),
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not out.exists()
