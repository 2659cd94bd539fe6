"""Card reader, fits and comparison of the model bench, and the figures of the model records."""
import json
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_defaults  # noqa: E402
import model_records  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_pnp_card.spice")


def card_text():
    with open(CASE) as handle:
        return handle.read()


# CARD
def test_card_values_without_mismatch():
    card = model_bench.read_card(card_text())
    assert card["xti"] == pytest.approx(4.0)
    assert card["nf"] == pytest.approx(1.002)
    assert card["ise"] == pytest.approx(1.0e-15)
    assert card["tref"] == pytest.approx(25.0)
    assert card["tnf2"] == pytest.approx(-2.0e-8)


def test_card_missing_or_garbled_fails():
    with pytest.raises(model_bench.FitError):
        model_bench.read_card(card_text().replace("+ xtb = 1.5\n", ""))
    with pytest.raises(model_bench.FitError):
        model_bench.read_card(card_text().replace("'4.0*( 1+mm_is)'", "'4.0*( 1+mm_xyz)'"))
    with pytest.raises(model_bench.FitError):
        model_bench.read_card(card_text().replace("pnp_05v5_W3p40L3p40", "pnp_other"))
    with pytest.raises(model_bench.FitError):
        model_bench.evaluate("'__import__(1)'", {})


# PNP FIT
CARD = {"ise": 7.7e-16, "ne": 1.64, "nf": 1.0009, "tnf1": 6e-6, "tnf2": -3e-8, "var": 4.3, "ikf": 3.9e-4,
        "tikf1": -2.5e-3, "xti": 5.0, "xtb": 1.692, "eg": 1.125, "tref": 30.0}


def pnp_points(saturation, beta):
    points = []
    for celsius in (0, 50, 100):
        law = model_bench.unit_law(CARD, celsius)
        for emitter in (0.02e-6, 0.2e-6, 0.6e-6):
            vbe = model_bench.unit_vbe(law, saturation, beta, emitter)
            _, collector, base = model_bench.unit_currents(law, saturation, beta, vbe)
            points.append((celsius, emitter, vbe, collector, base))
    return points


@pytest.mark.parametrize("saturation, beta", [(7.1e-18, 18.7), (14.2e-18, 9.35)])
def test_pnp_fit_recovers_is_and_bf(saturation, beta):
    found, found_beta, error = model_bench.fit_pnp(CARD, pnp_points(saturation, beta))
    assert found == pytest.approx(saturation, rel=1e-6)
    assert found_beta == pytest.approx(beta, rel=1e-6)
    assert error < 1e-9


def test_pnp_vbe_falls_with_temperature():
    cold, hot = (model_bench.unit_vbe(model_bench.unit_law(CARD, t), 7.1e-18, 18.7, 0.2e-6) for t in (0, 100))
    assert 0.15 < cold - hot < 0.25


def test_pnp_fit_refuses_garbled_points():
    points = pnp_points(7.1e-18, 18.7)
    with pytest.raises(model_bench.FitError):
        model_bench.fit_pnp(CARD, points[:3])
    with pytest.raises(model_bench.FitError):
        model_bench.fit_pnp(CARD, [*points[:-1], (100, 0.6e-6, float("nan"), 1e-7, 1e-8)])
    with pytest.raises(model_bench.FitError):
        model_bench.fit_pnp(CARD, [*points[:-1], (100, 0.6e-6, 0.5, 1e-7, -1e-8)])


# STRIPS AND POLYNOMIALS
def strip_table(head, body0, per_um, tc1, tc2, lengths):
    temperatures = list(range(0, 101, 10))
    return temperatures, [[head + (body0 + per_um * length) * (1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2)
                           for t in temperatures] for length in lengths]


@pytest.mark.parametrize("lengths", [(18.2, 14.35), (14.35, 18.2)])
def test_strip_fit_splits_heads_from_body(lengths):
    temperatures, ohms = strip_table(115.0, 28.0, 113.9, 5.1e-4, 1.2e-6, lengths)
    found = model_bench.fit_strip(temperatures, lengths, ohms)
    assert found["head"] == pytest.approx(115.0, rel=1e-6)
    assert found["body0"] == pytest.approx(28.0, rel=1e-5)
    assert found["body_um"] == pytest.approx(113.9, rel=1e-9)
    assert found["tc1"] == pytest.approx(5.1e-4, rel=1e-6)
    assert found["tc2"] == pytest.approx(1.2e-6, rel=1e-5)


def test_strip_fit_refuses_one_length_or_garbled_data():
    temperatures, ohms = strip_table(115.0, 28.0, 113.9, 5.1e-4, 1.2e-6, (18.2, 18.2))
    with pytest.raises(model_bench.FitError):
        model_bench.fit_strip(temperatures, (18.2, 18.2), ohms)
    temperatures, ohms = strip_table(115.0, 28.0, 113.9, 5.1e-4, 1.2e-6, (18.2, 14.35))
    ohms[1][4] = float("nan")
    with pytest.raises(model_bench.FitError):
        model_bench.fit_strip(temperatures, (18.2, 14.35), ohms)
    with pytest.raises(model_bench.FitError):
        model_bench.fit_strip(temperatures[:2], (18.2, 14.35), [row[:2] for row in ohms])


def test_polyfit_known_cubic():
    x = [t - 27 for t in range(0, 101, 10)]
    y = [2.0 - 3e-3 * v + 4e-5 * v * v - 5e-7 * v ** 3 for v in x]
    assert model_bench.polyfit(x, y, 3) == pytest.approx([2.0, -3e-3, 4e-5, -5e-7], rel=1e-6)
    with pytest.raises(model_bench.FitError):
        model_bench.polyfit(x[:3], y[:3], 3)


# LEAF FIGURES
def leaf_point(temperature, scale=1.0):
    return {"id_a": 3.6e-6, "id_b": 3.6e-6 * scale, "id_c": 3.6e-6 * 1.0001, "id_out": 3.6e-6 * 0.9999,
            "vos": 1e-6 + 2e-8 * temperature, "istart": 1e-12, "v_switch": 3.6e-6 * 35.0, "i_switch": 3.6e-6}


def test_leaf_parameters_ratios_offset_and_supply_slope():
    points = []
    for t in model_bench.TEMPERATURES:
        middle, low, high = leaf_point(t), leaf_point(t), leaf_point(t)
        low["vos"], high["vos"] = middle["vos"] - 1e-7 * t, middle["vos"] + 1e-7 * t
        high["id_out"] = middle["id_out"] * (1 + 2e-5)
        points += [middle, low, high]
    parameters, residuals, _ = model_bench.leaf_parameters(points)
    assert parameters["bank_c0"] == pytest.approx(1.0001)
    assert parameters["bank_out0"] == pytest.approx(0.9999)
    assert parameters["vos0"] == pytest.approx(1e-6 + 2e-8 * 27)
    assert parameters["vos1"] == pytest.approx(2e-8)
    assert parameters["switch0"] == pytest.approx(35.0)
    step = 2 * model_bench.SUPPLY_STEP
    assert parameters["vos_vdd0"] == pytest.approx(2e-7 * 27 / step)
    assert parameters["vos_vdd1"] == pytest.approx(2e-7 / step)
    assert parameters["bank_out_vdd0"] == pytest.approx(0.9999 * 2e-5 / step)
    assert residuals["vos"] < 1e-12


def test_first_model_run_gives_every_leaf_figure_that_the_fit_gives():
    points = [leaf_point(t) for t in model_bench.TEMPERATURES for _ in range(3)]
    parameters, _, _ = model_bench.leaf_parameters(points)
    ideal = model_bench.ideal_leaves()
    assert set(ideal) == set(parameters)
    assert (ideal["bank_b0"], ideal["bank_out0"], ideal["vos0"], ideal["vos_vdd1"]) == (1.0, 1.0, 0.0, 0.0)


def test_bench_sets_every_parameter_but_the_hand_set_ones():
    strip = {"head": 100.0, "body0": 20.0, "body_um": 110.0, "tc1": 5e-4, "tc2": 1e-6}
    fitted = {"is": 7.1e-18, "bf": 18.7, "unit": strip, "step": strip}
    given = model_bench.model_parameters(CARD, fitted, 1.8, model_bench.ideal_leaves())
    with open(os.path.join(ROOT, "model", "maycurv.va")) as handle:
        declared = model_defaults.current(handle.read())
    assert set(given) | set(model_defaults.HAND_SET) == set(declared)


def test_leaf_parameters_refuse_a_short_table():
    points = [leaf_point(t) for t in model_bench.TEMPERATURES]
    with pytest.raises(model_bench.FitError):
        model_bench.leaf_parameters(points)


# COMPARISON
def test_largest_error_in_mv_either_sign():
    temperatures = [0, 50, 100]
    circuit = [0.9000, 0.9001, 0.9000]
    assert model_bench.largest_error(temperatures, [0.9002, 0.9001, 0.9000], circuit) == pytest.approx((0.2, 0))
    assert model_bench.largest_error(temperatures, [0.9000, 0.9001, 0.8997], circuit) == pytest.approx((0.3, 100))
    assert model_bench.largest_error(temperatures, circuit, [0.9000, 0.9001, 0.8997]) == pytest.approx((0.3, 100))


def test_largest_error_refuses_short_or_garbled_curves():
    with pytest.raises(model_bench.FitError):
        model_bench.largest_error([0, 50], [0.9, 0.9], [0.9])
    with pytest.raises(model_bench.FitError):
        model_bench.largest_error([0, 50], [0.9, float("nan")], [0.9, 0.9])


# RECORDS
def ladder_table(ratio, tilt=0.0):
    return [[0.9 * ratio ** (code - 16) * (1 + tilt * code * (t - 27)) for t in model_records.TEMPERATURES]
            for code in model_records.CODES]


def test_linearity_of_a_geometric_ladder():
    figures = model_records.linearity(ladder_table(measure.TRIM_RATIO))
    assert figures["step_min_pct"] == pytest.approx(0.298, abs=1e-6)
    assert figures["step_max_pct"] == pytest.approx(0.298, abs=1e-6)
    assert figures["code0_pct"] == pytest.approx((measure.TRIM_RATIO ** -16 - 1) * 100)
    assert figures["ratio_error_lsb"] < 1e-9
    assert figures["tc_max_ppm"] < 1e-6
    assert model_records.misses(figures, model_records.read_limits()) == []


def test_linearity_finds_the_worst_tc_and_a_short_step():
    figures = model_records.linearity(ladder_table(1.0026, tilt=1e-7))
    assert figures["tc_worst_code"] == 31
    assert figures["tc_max_ppm"] == pytest.approx(31 * 0.1, rel=0.05)
    assert any("below" in miss for miss in model_records.misses(figures, model_records.read_limits()))


def test_supply_figures_slope_in_db():
    curve = [0.9 + 1e-3 * (supply - 1.62) for supply in model_records.SUPPLIES]
    change, slope = model_records.supply_figures(curve)
    assert change == pytest.approx(0.36, rel=1e-6)
    assert slope == pytest.approx(-60.0, abs=1e-6)
    change, slope = model_records.supply_figures(curve[::-1])
    assert slope == pytest.approx(-60.0, abs=1e-6)


def test_records_refuse_missing_or_garbled_parameters(tmp_path):
    with pytest.raises(SystemExit):
        model_records.read_parameters(str(tmp_path / "missing.json"))
    path = tmp_path / "model_parameters.json"
    path.write_text("{not json")
    with pytest.raises(SystemExit):
        model_records.read_parameters(str(path))
    path.write_text(json.dumps({"vdd": 1.8, "code": 16, "parameters": {"is": "x"}}))
    with pytest.raises(SystemExit):
        model_records.read_parameters(str(path))
    path.write_text(json.dumps({"vdd": 1.8, "code": 16, "parameters": {"is": 7e-18}}))
    assert model_records.read_parameters(str(path))["code"] == 16


# COMPILED MODEL
def model_points(tmp_path, points, **changes):
    parameters = {**{key: CARD[key] for key in ("ise", "ne", "nf", "tnf1", "tnf2", "var", "ikf", "tikf1",
                                                "xti", "xtb", "eg")},
                  "tnom": CARD["tref"], "is": 7.1e-18, "bf": 18.7, **changes}
    return model_bench.run_model({"SIGNOFF_DIR": str(tmp_path)}, parameters, points)


def test_compiled_model_holds_the_core_equations(tmp_path):
    point, = model_points(tmp_path, [(27, 1.8, 16)], vos0=20e-6, bank_out0=0.999)
    law = model_bench.unit_law(CARD, 27)
    assert point["va"] == pytest.approx(model_bench.unit_vbe(law, 7.1e-18, 18.7, point["ie1"] / 12), abs=1e-7)
    assert point["va"] - point["vb"] == pytest.approx(20e-6 * 134 / 120, rel=1e-4)  # R1 of 134 units, tap at 120
    assert point["vtap"] == pytest.approx(point["va"] * 120 / 134)
    assert point["vref"] == pytest.approx(0.999 * point["i_bank"] * point["r_out"], rel=1e-6)
    assert point["ie3"] == pytest.approx(model_bench.unit_currents(law, 7.1e-18, 18.7, point["vc"])[0] * 12,
                                         rel=1e-6)


def test_compiled_model_follows_the_ladder_and_power_down(tmp_path):
    low, middle, high = model_points(tmp_path, [(27, 1.8, 0), (27, 1.8, 16), (27, 1.8, 31)])
    assert high["vref"] / low["vref"] == pytest.approx(measure.TRIM_RATIO ** 31, rel=2e-3)
    assert 2e-6 < middle["i_bank"] < 6e-6
    off, = model_points(tmp_path, [(27, 1.8, 16, 1.8)])
    assert abs(off["vref"]) < 1e-6


def test_record_limits_come_from_the_configuration(tmp_path):
    limits = model_records.read_limits()
    assert (limits["step_min"], limits["step_max"]) == (0.27, 0.31)
    assert (limits["code0_max"], limits["code31_min"], limits["tc_max"]) == (-4.5, 4.5, 25)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(SystemExit):
        model_records.read_limits((str(garbled),))
    with pytest.raises(SystemExit):
        model_records.read_limits((str(tmp_path / "missing.toml"),))
