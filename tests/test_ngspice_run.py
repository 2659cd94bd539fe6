import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ngspice_run  # noqa: E402


def test_figures_after_prefix():
    output = "Note: no prefix = 3\nRESULT vref_v = 0.9001\n  RESULT ibias_ua = 1.5e0\n"
    assert ngspice_run.figures(output, "test", prefix="RESULT ") == {"vref_v": 0.9001, "ibias_ua": 1.5}


def test_figures_without_prefix():
    assert ngspice_run.figures("settle_us = 18.45\nrelease_pct = 87\n", "test") == {
        "settle_us": 18.45, "release_pct": 87.0}


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        ngspice_run.figures("settle_us = 18.4.5\n", "test")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SystemExit):
        ngspice_run.run(str(tmp_path / "none.sp"), "test", 30, str(tmp_path))
