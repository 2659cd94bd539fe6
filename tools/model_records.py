#!/usr/bin/env python3
"""Records of the maycurv model too long for sign-off: VREF at every code and temperature, and
VREF against supply, at the parameters that the model bench fitted at each corner."""
import argparse
import json
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = sorted(set(model_bench.TEMPERATURES) | {27})
CODES = list(range(measure.TRIM_CODES))
SUPPLIES = [round(1.62 + 0.02 * step, 2) for step in range(19)]
SUPPLY_TEMPERATURES = (0, 27, 100)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC_FILES = (os.path.join(ROOT, "signoff", "maycurv.limits.toml"), os.path.join(ROOT, "signoff", "maycurv.toml"))


def read_limits(files=SPEC_FILES):
    """The bounds of the trim rows and of the TC row, from the sign-off configuration."""
    rows = {}
    for path in files:
        try:
            with open(path, "rb") as handle:
                rows.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
        except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
            sys.exit(f"model_records: cannot read the rows of {path}: {error}")
    try:
        return {"step_min": rows["trim_step_min"]["min"], "step_max": rows["trim_step_max"]["max"],
                "code0_max": rows["trim_low_end"]["max"], "code31_min": rows["trim_high_end"]["min"],
                "tc_max": rows["tc"]["max"]}
    except KeyError as error:
        sys.exit(f"model_records: the configuration lacks {error}")


def read_parameters(path):
    try:
        with open(path) as handle:
            found = json.load(handle)
    except OSError as error:
        sys.exit(f"model_records: cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        sys.exit(f"model_records: {path} is not JSON: {error}")
    parameters = found.get("parameters")
    if not isinstance(parameters, dict) or not all(
            isinstance(value, (int, float)) and math.isfinite(value) for value in parameters.values()):
        sys.exit(f"model_records: {path} holds no finite parameters")
    for key in ("vdd", "code"):
        if not isinstance(found.get(key), (int, float)):
            sys.exit(f"model_records: {path} lacks {key}")
    return found


def linearity(table):
    """Figures of VREF[code][temperature index]: steps, ends, deviation from the ratio, TC."""
    middle = TEMPERATURES.index(27)
    steps = [(table[code + 1][t] / table[code][t] - 1) * 100
             for code in CODES[:-1] for t in range(len(TEMPERATURES))]
    ratio = measure.TRIM_RATIO
    deviation = max(abs(math.log(table[code][t] / (table[measure.TRIM_MID][t] * ratio ** (code - measure.TRIM_MID))))
                    / math.log(ratio) for code in CODES for t in range(len(TEMPERATURES)))
    tcs = [measure.box_tc_ppm(TEMPERATURES, table[code]) for code in CODES]
    return {
        "step_min_pct": min(steps), "step_max_pct": max(steps),
        "code0_pct": (table[0][middle] / table[measure.TRIM_MID][middle] - 1) * 100,
        "code31_pct": (table[-1][middle] / table[measure.TRIM_MID][middle] - 1) * 100,
        "ratio_error_lsb": deviation,
        "tc_min_ppm": min(tcs), "tc_max_ppm": max(tcs), "tc_worst_code": max(CODES, key=tcs.__getitem__),
    }


def misses(figures, limits):
    found = []
    if figures["step_min_pct"] < limits["step_min"]:
        found.append(f"step {figures['step_min_pct']:.4f}% below {limits['step_min']}%")
    if figures["step_max_pct"] > limits["step_max"]:
        found.append(f"step {figures['step_max_pct']:.4f}% above {limits['step_max']}%")
    if figures["code0_pct"] > limits["code0_max"] or figures["code31_pct"] < limits["code31_min"]:
        found.append(f"range inside {limits['code0_max']}% to {limits['code31_min']}%")
    if figures["tc_max_ppm"] > limits["tc_max"]:
        found.append(f"TC {figures['tc_max_ppm']:.2f} ppm/C at code {figures['tc_worst_code']}")
    return found


def supply_figures(curve):
    """Largest change of VREF over the supply range (mV) and the end-to-end slope in dB."""
    change = (max(curve) - min(curve)) * 1e3
    slope = abs(curve[-1] - curve[0]) / (SUPPLIES[-1] - SUPPLIES[0])
    return change, 20 * math.log10(slope) if slope > 0 else -math.inf


def corner_records(folder, corner, found):
    parameters, vdd = found["parameters"], found["vdd"]
    env = {"SIGNOFF_DIR": folder}
    points = [(t, vdd, code) for code in CODES for t in TEMPERATURES]
    rows = model_bench.run_model(env, parameters, points, f"codes_{corner}")
    table = [[rows[code * len(TEMPERATURES) + t]["vref"] for t in range(len(TEMPERATURES))] for code in CODES]
    try:
        figures = linearity(table)
    except measure.MeasureError as error:
        sys.exit(f"model_records: {corner}: {error}")

    middle = TEMPERATURES.index(27)
    code = min(CODES, key=lambda c: abs(table[c][middle] - measure.VREF_TARGET))
    points = [(t, supply, code) for t in SUPPLY_TEMPERATURES for supply in SUPPLIES]
    rows = model_bench.run_model(env, parameters, points, f"supply_{corner}")
    curves = {t: [rows[index * len(SUPPLIES) + k]["vref"] for k in range(len(SUPPLIES))]
              for index, t in enumerate(SUPPLY_TEMPERATURES)}
    return figures, code, table, curves


def write(path, results, limits):
    lines = ["| Corner | Step min (%) | Step max (%) | Code 0 (%) | Code 31 (%) | Off the ratio (LSB) "
             "| TC min (ppm/C) | TC max (ppm/C) | Misses |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, (figures, _, _, _) in results.items():
        found = misses(figures, limits) or ["none"]
        lines.append(f"| {corner} | {figures['step_min_pct']:.4f} | {figures['step_max_pct']:.4f} "
                     f"| {figures['code0_pct']:.3f} | {figures['code31_pct']:.3f} "
                     f"| {figures['ratio_error_lsb']:.4f} | {figures['tc_min_ppm']:.2f} "
                     f"| {figures['tc_max_ppm']:.2f} (code {figures['tc_worst_code']}) | {'; '.join(found)} |")
    lines += ["", "| Corner | Code | Temperature (C) | VREF at 1.62 V (V) | VREF at 1.98 V (V) "
              "| Largest change (mV) | Slope (dB) |", "|---|---|---|---|---|---|---|"]
    for corner, (_, code, _, curves) in results.items():
        for t, curve in curves.items():
            change, slope = supply_figures(curve)
            lines.append(f"| {corner} | {code} | {t} | {curve[0]:.6f} | {curve[-1]:.6f} | {change:.4f} | {slope:.1f} |")
    lines += ["", "| Corner | Code | " + " | ".join(f"{t} C" for t in TEMPERATURES) + " |",
              "|---|---|" + "---|" * len(TEMPERATURES)]
    for corner, (_, _, table, _) in results.items():
        for code in CODES:
            lines.append(f"| {corner} | {code} | " + " | ".join(f"{v:.6f}" for v in table[code]) + " |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of the model bench's runs, one subfolder a corner")
    parser.add_argument("output", help="folder for the decks and records.md")
    args = parser.parse_args()
    os.makedirs(args.output, exist_ok=True)
    limits = read_limits()
    results = {}
    for corner in CORNERS:
        found = read_parameters(os.path.join(args.runs, corner, "model_parameters.json"))
        results[corner] = corner_records(args.output, corner, found)
    write(os.path.join(args.output, "records.md"), results, limits)
    with open(os.path.join(args.output, "records.md")) as handle:
        print(handle.read(), end="")


if __name__ == "__main__":
    main()
