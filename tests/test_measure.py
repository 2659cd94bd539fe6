import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# BOX TC


def parabola(t, bow_mv):
    return 0.9 + bow_mv * 1e-3 * (1 - ((t - 50) / 50) ** 2)


def test_box_tc_of_a_line():
    temperatures = list(range(0, 101, 5))
    voltages = [0.9 * (1 + 20e-6 * (t - 50)) for t in temperatures]
    assert measure.box_tc_ppm(temperatures, voltages) == pytest.approx(20.0, rel=1e-3)


def test_box_tc_sign_free_and_scale():
    temperatures = list(range(0, 101, 5))
    rising = [parabola(t, 0.9) for t in temperatures]
    falling = [0.9 + 0.9009 - v for v in rising]
    tc_rising = measure.box_tc_ppm(temperatures, rising)
    assert tc_rising == pytest.approx(0.9e-3 / (0.90045 * 100) * 1e6, rel=1e-3)
    assert measure.box_tc_ppm(temperatures, falling) == pytest.approx(tc_rising, rel=1e-3)
    assert measure.box_tc_ppm(temperatures, [parabola(t, 1.8) for t in temperatures]) == pytest.approx(2 * tc_rising, rel=2e-3)


def test_box_tc_takes_the_worst_at_either_end():
    temperatures = [0, 50, 100]
    assert measure.box_tc_ppm(temperatures, [0.9, 0.9, 0.9009]) == pytest.approx(measure.box_tc_ppm(temperatures, [0.9009, 0.9, 0.9]))
    assert measure.box_tc_ppm(temperatures, [0.9, 0.9, 0.9009]) == pytest.approx(10.0, rel=1e-3)


def test_box_tc_refuses_short_or_bad_sweeps():
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([0, 50, 90], [0.9, 0.9, 0.9])
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([0, 50, 100], [0.9, float("nan"), 0.9])
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([0, 100], [0.9, 0.9])
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([0, 50, 100], [0.9, 0.9])
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([], [])


# PSRR


def first_order(frequency, dc_db, pole_hz):
    return 10 ** (-dc_db / 20) * abs(complex(1, frequency / pole_hz))


def sweep(dc_db, pole_hz):
    frequencies = [10 ** (1 + k / 20) for k in range(0, 121)]
    return frequencies, [first_order(f, dc_db, pole_hz) for f in frequencies]


def test_psrr_of_a_known_response():
    frequencies, gains = sweep(70, 10e3)
    assert measure.psrr_db_at(frequencies, gains, 1e3) == pytest.approx(70 - 10 * math.log10(1.01), abs=0.05)
    assert measure.psrr_db_at(frequencies, gains, 100e3) == pytest.approx(70 - 10 * math.log10(101), abs=0.05)


def test_psrr_sign_and_factor_of_two():
    frequencies = [100.0, 1e3, 1e4]
    assert measure.psrr_db_at(frequencies, [1e-3] * 3, 1e3) == pytest.approx(60.0)
    assert measure.psrr_db_at(frequencies, [2e-3] * 3, 1e3) == pytest.approx(60.0 - 6.0206, abs=1e-3)


def test_psrr_interpolates_between_points_in_log():
    assert measure.psrr_db_at([100.0, 1e4], [1e-3, 1e-2], 1e3) == pytest.approx(50.0)


def test_psrr_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.psrr_db_at([100.0, 1e4], [1e-3, 1e-2], 1e5)
    with pytest.raises(MeasureError):
        measure.psrr_db_at([1e4, 100.0], [1e-3, 1e-2], 1e3)
    with pytest.raises(MeasureError):
        measure.psrr_db_at([100.0, 1e4], [0.0, 1e-2], 1e3)
    with pytest.raises(MeasureError):
        measure.psrr_db_at([100.0, 1e4], [1e-3], 1e3)


# TRIM SEARCH


def ladder(untrimmed):
    """VREF of a sample whose code-16 value is `untrimmed`, on the geometric ladder."""
    return lambda code: untrimmed * measure.TRIM_RATIO ** (code - measure.TRIM_MID)


def batch(vref_at, calls=None):
    """vref_of for trim_search from a one-code function; calls counts the simulations."""
    def vref_of(codes):
        if calls is not None:
            calls.append(list(codes))
        return [vref_at(code) for code in codes]
    return vref_of


def test_trim_search_lands_within_half_a_step_over_the_range():
    steps = 901
    for index in range(steps):
        error = -0.045 + 0.09 * index / (steps - 1)
        untrimmed = measure.VREF_TARGET * (1 + error)
        calls = []
        start = measure.predicted_code(untrimmed)
        code, vref, visited = measure.trim_search(batch(ladder(untrimmed), calls), start)
        assert abs(vref / measure.VREF_TARGET - 1) * 100 <= 0.15, (error, code)
        best = min(range(32), key=lambda c: abs(ladder(untrimmed)(c) - measure.VREF_TARGET))
        assert code == best
        assert len(calls) <= 2, calls


def test_trim_search_walks_to_the_nearest_code_from_a_bad_guess():
    untrimmed = measure.VREF_TARGET * 0.97
    best = min(range(32), key=lambda c: abs(ladder(untrimmed)(c) - measure.VREF_TARGET))
    for start in (0, 5, 16, 31):
        code, _, visited = measure.trim_search(batch(ladder(untrimmed)), start)
        assert code == best
        assert len(visited) == len(set(visited))


def test_trim_search_on_an_equal_ohm_ladder_misses_somewhere():
    worst = 0.0
    for index in range(901):
        untrimmed = measure.VREF_TARGET * (1 - 0.045 + 0.09 * index / 900)
        equal_ohm = lambda c: untrimmed * (1 + 0.003 * (c - 16))  # noqa: E731
        _, vref, _ = measure.trim_search(batch(equal_ohm), measure.predicted_code(untrimmed))
        worst = max(worst, abs(vref / measure.VREF_TARGET - 1) * 100)
    assert worst > 0.15


def test_trim_search_picks_the_lower_neighbour_when_it_is_nearer():
    values = {code: 0.8 + 0.01 * code for code in range(32)}
    values[10] = 0.8995
    values[11] = 0.9010
    code, vref, _ = measure.trim_search(batch(values.__getitem__), 16)
    assert (code, vref) == (10, 0.8995)
    values[10], values[11] = 0.8990, 0.9004
    assert measure.trim_search(batch(values.__getitem__), 16)[0] == 11


def test_trim_search_refuses_a_falling_ladder_and_bad_values():
    values = {code: 0.852 + 0.003 * code for code in range(32)}
    values[14], values[15], values[16] = 0.894, 0.902, 0.9012
    with pytest.raises(MeasureError):
        measure.trim_search(batch(values.__getitem__), 15)
    with pytest.raises(MeasureError):
        measure.trim_search(batch(lambda code: float("nan")), 16)
    with pytest.raises(MeasureError):
        measure.trim_search(lambda codes: [0.9], 16)
    with pytest.raises(MeasureError):
        measure.predicted_code(0.0)


# DATA FILES


def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0 0.9\n 50 0.9001\n\n 100 0.9\n")
    assert measure.read_columns(path, 2) == [[0.0, 50.0, 100.0], [0.9, 0.9001, 0.9]]


def test_read_columns_refuses_garbage(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0 0.9\n 50 oops\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
    path.write_text(" 0\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.txt", 2)


# OPERATING POINT


def test_operating_faults_catch_the_zero_current_state():
    working = {"ibranch_ua": 3.5, "ibias_ua": 1.0, "istart_ua": 0.0}
    assert measure.operating_faults(working) == []
    assert measure.operating_faults({**working, "ibranch_ua": 1e-6})
    assert measure.operating_faults({**working, "istart_ua": 0.8})
    assert measure.operating_faults({"ibranch_ua": 3.5, "ibias_ua": 1.0})
    assert measure.operating_faults({**working, "ibias_ua": float("nan")})


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\nibranch_ua = 3.5\nnoise = abc\nv(a) = 2\nibias_ua = 1\nibias_ua = 1.2\n")
    assert measure.read_figures(path) == {"ibranch_ua": 3.5, "ibias_ua": 1.2}
    with pytest.raises(MeasureError):
        measure.read_figures(tmp_path / "missing.log")
