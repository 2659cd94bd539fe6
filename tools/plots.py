#!/usr/bin/env python3
"""Datasheet plots of maycurv from the run folders that `make plots` leaves under one root.

Each plot run is `signoff sim ... BENCH --out ROOT/BENCH`, so the curves of one run lie in
ROOT/BENCH/spec/BENCH/RUN, where RUN is a corner with its sample or operating condition
(tt, slow_sample_3, fast_vdd_1.62, tt_temp_27).
"""
import argparse
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_records  # noqa: E402
import trim_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "maycurv.limits.toml")
CORNERS = ("tt", "slow", "fast")
TEMPERATURES = trim_bench.TEMPERATURES
PNG_LIMIT = 150_000  # bytes
TC_FAILED = 1000.0  # tc_ppm that the tc bench prints for an unhealthy sweep
SETTLE_FAILED = 999.0  # settle_us that the startup bench prints for a wrong final state
PM_FAILED = -999.0  # pm_deg that the loop bench prints for a wrong state or no crossover


class PlotError(Exception):
    """A run folder that cannot give its curve."""


# RUN FOLDERS AND LOGS
def run_folder(root, bench, run):
    folder = os.path.join(root, bench, "spec", bench, run)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no run folder; was the {bench} bench run for the plots?")
    return folder


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def log_figures(path, required=()):
    """The "name = number" lines of a log; a required figure that is missing or unreadable fails."""
    try:
        found = measure.read_figures(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in required if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def check_operating_point(figures, path):
    faults = measure.operating_faults(figures)
    if faults:
        raise PlotError(f"{path}: not the working operating point ({', '.join(faults)})")


def columns(path, count):
    try:
        return measure.read_columns(path, count)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def check_rising(values, what, path):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise PlotError(f"{path}: {what} does not rise")


# CURVES
def tc_curve(folder):
    """VREF at each temperature of the trimmed sweep: (temperatures, volts, code, tc_ppm)."""
    path = os.path.join(folder, "command.log")
    text = read_text(path)
    points = {}
    codes = set()
    for temperature, code, value in re.findall(r"^vref_(\d+)c_code(\d+)_v = (\S+)\s*$", text, re.M):
        try:
            points[int(temperature)] = float(value)
        except ValueError:
            raise PlotError(f"{path}: unreadable VREF at {temperature} C: {value}") from None
        codes.add(int(code))
    if sorted(points) != TEMPERATURES:
        raise PlotError(f"{path}: VREF at {sorted(points)} C, not at {TEMPERATURES[0]} to {TEMPERATURES[-1]} C "
                        f"in {TEMPERATURES[1] - TEMPERATURES[0]} C steps")
    if len(codes) != 1:
        raise PlotError(f"{path}: the sweep names codes {sorted(codes)}, not one")
    figures = log_figures(path, ["tc_ppm", "trim_code"])
    check_operating_point(figures, path)
    tc = figures["tc_ppm"]
    if not 0 <= tc < TC_FAILED:
        raise PlotError(f"{path}: tc_ppm = {tc}, the sweep failed")
    code = codes.pop()
    if code != figures["trim_code"]:
        raise PlotError(f"{path}: sweep at code {code}, trim code {figures['trim_code']:g}")
    return TEMPERATURES, [points[t] for t in TEMPERATURES], code, tc


def codes_curve(folder):
    """VREF at every trim code at 27 C: (codes, volts)."""
    path = os.path.join(folder, "codes_vref.txt")
    codes, volts = columns(path, 2)[:2]
    if codes != [float(code) for code in range(measure.TRIM_CODES)]:
        raise PlotError(f"{path}: codes are not 0 to {measure.TRIM_CODES - 1} in order")
    if any(not math.isfinite(volt) or volt <= 0 for volt in volts):
        raise PlotError(f"{path}: VREF is not positive at every code")
    log = os.path.join(folder, "command.log")
    figures = log_figures(log, ["step_min_pct"])
    check_operating_point(figures, log)
    if figures["step_min_pct"] <= 0:
        raise PlotError(f"{log}: step_min_pct = {figures['step_min_pct']}, a code was not at its working point")
    return [int(code) for code in codes], volts


def psrr_curve(folder):
    """PSRR against frequency: (hertz, decibels, PSRR at 1 kHz, PSRR at 100 kHz)."""
    path = os.path.join(folder, "psrr_ac.txt")
    frequencies, gains = columns(path, 2)[:2]
    try:
        spots = [measure.psrr_db_at(frequencies, gains, frequency) for frequency in (1e3, 100e3)]
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    log = os.path.join(folder, "run.log")
    check_operating_point(log_figures(log), log)
    return frequencies, [-20 * math.log10(gain) for gain in gains], *spots


def paired_columns(path, axis):
    """Two vectors written by one wrdata: (axis, first, second), on one rising axis."""
    points, first, second_points, second = columns(path, 4)[:4]
    if points != second_points:
        raise PlotError(f"{path}: the two vectors are on different {axis} points")
    check_rising(points, axis, path)
    return points, first, second


def startup_curve(folder):
    """Supply and VREF against time: (seconds, VDD, VREF, settling time in us)."""
    times, vdd, vref = paired_columns(os.path.join(folder, "startup_tran.txt"), "time")
    log = os.path.join(folder, "run.log")
    figures = log_figures(log, ["settle_us", "vfinal_v"])
    check_operating_point(figures, log)
    if not 0 < figures["settle_us"] < SETTLE_FAILED:
        raise PlotError(f"{log}: settle_us = {figures['settle_us']}, the start-up failed")
    return times, vdd, vref, figures["settle_us"]


def loop_curve(folder):
    """Loop gain and phase: (hertz, decibels, degrees, phase margin, crossover in Hz)."""
    frequencies, gain_db, phase_deg = paired_columns(os.path.join(folder, "loop_ac.txt"), "frequency")
    log = os.path.join(folder, "run.log")
    figures = log_figures(log, ["pm_deg", "ugf_khz"])
    check_operating_point(figures, log)
    if figures["pm_deg"] <= PM_FAILED or figures["ugf_khz"] <= 0:
        raise PlotError(f"{log}: pm_deg = {figures['pm_deg']}, no phase margin")
    return frequencies, gain_db, phase_deg, figures["pm_deg"], figures["ugf_khz"] * 1e3


def noise_curve(folder):
    """Output noise density: (hertz, volts per root hertz, rms from 10 Hz to 1 MHz in uV)."""
    path = os.path.join(folder, "noise_density.txt")
    frequencies, density = columns(path, 2)[:2]
    check_rising(frequencies, "frequency", path)
    if any(not math.isfinite(value) or value <= 0 for value in density):
        raise PlotError(f"{path}: the density is not positive at every frequency")
    log = os.path.join(folder, "run.log")
    figures = log_figures(log, ["noise_rms_uv"])
    check_operating_point(figures, log)
    return frequencies, density, figures["noise_rms_uv"]


def worst(values):
    """Key of the largest value; the first key wins a tie."""
    if not values:
        raise PlotError("no values to pick a worst from")
    return max(values, key=lambda key: values[key])


# CORNER NAMES
def corner_labels(path=LIMITS):
    """Short label of each locked corner, such as "ss, 1.62 V, 0 C, R and C high"."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    labels = {}
    for corner in corners:
        words = [corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C"]
        if "res" in corner:
            words.append(f"R and C {corner['res']}")
        labels[corner["name"]] = words
    return labels


# PLOTS
def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > PNG_LIMIT:
        raise PlotError(f"{path} is {size} bytes, over {PNG_LIMIT}")
    return size


def plot_tc(root, samples, labels, path):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 4.5), sharey=True, layout="constrained")
    folders = []
    for axis, corner in zip(axes, CORNERS):
        seeds = {}
        for seed in range(1, samples + 1):
            folder = run_folder(root, "tc", f"{corner}_sample_{seed}")
            temperatures, volts, _, tc = tc_curve(folder)
            seeds[seed] = tc
            axis.plot(temperatures, [v * 1e3 for v in volts], color="0.65", linewidth=0.8,
                      label="mismatch seeds" if seed == 1 else None)
            folders.append(folder)
        folder = run_folder(root, "tc", corner)
        temperatures, volts, code, tc = tc_curve(folder)
        folders.append(folder)
        axis.plot(temperatures, [v * 1e3 for v in volts], color="tab:blue", linewidth=2, marker="o",
                  markersize=3, label="nominal")
        high = worst(seeds)
        low = worst({seed: -value for seed, value in seeds.items()})
        axis.set_title(f"{', '.join(labels[corner][:2] + labels[corner][3:])}\nnominal {tc:.2f} ppm/C at code {code}\n"
                       f"seeds {seeds[low]:.2f} to {seeds[high]:.1f} ppm/C (seed {high})", fontsize=8.5)
        axis.set_xlabel("Temperature (C)")
        axis.set_xticks(range(0, 101, 25))
        axis.grid(True, color="0.9")
    axes[0].set_ylabel("VREF (mV)")
    handles, names = axes[0].get_legend_handles_labels()
    figure.legend(handles, names, fontsize=8, loc="outside lower center", ncols=2)
    figure.suptitle(f"VREF after trim at 27 C, nominal and {samples} mismatch seeds at each corner", fontsize=10)
    return save(figure, path), folders


def plot_codes(root, labels, path):
    folder = run_folder(root, "codes", "tt_temp_27")
    codes, volts = codes_curve(folder)
    steps = [(upper / lower - 1) * 100 for lower, upper in zip(volts, volts[1:])]
    law = [measure.VREF_TARGET * measure.TRIM_RATIO ** (code - measure.TRIM_MID) for code in codes]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True, height_ratios=[2, 1],
                                         layout="constrained")
    top.plot(codes, law, color="0.6", linestyle="--", linewidth=1,
             label=f"{measure.VREF_TARGET:.3f} V x {measure.TRIM_RATIO}^(code - {measure.TRIM_MID})")
    top.plot(codes, volts, "o", color="tab:blue", markersize=4, label="simulated")
    top.set_ylabel("VREF (V)")
    top.legend(fontsize=8, loc="upper left")
    top.grid(True, color="0.9")
    bottom.plot(codes[1:], steps, "o", color="tab:blue", markersize=4)
    limits = model_records.read_limits()
    for limit in (limits["step_min"], limits["step_max"]):
        bottom.axhline(limit, color="tab:red", linestyle=":", linewidth=1)
    bottom.set_ylim(limits["step_min"] - 0.02, limits["step_max"] + 0.02)
    bottom.set_ylabel("Step from code - 1 (%)")
    bottom.set_xlabel("Trim code")
    bottom.set_xticks(range(0, measure.TRIM_CODES, 4))
    bottom.grid(True, color="0.9")
    figure.suptitle(f"VREF against trim code, {', '.join(labels['tt'])}", fontsize=10)
    return save(figure, path), [folder]


def plot_psrr(root, labels, path):
    figure, axis = plt.subplots(figsize=(7, 4), layout="constrained")
    folders = []
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        folder = run_folder(root, "psrr", f"{corner}_vdd_1.62")
        frequencies, psrr, at_1k, at_100k = psrr_curve(folder)
        words = labels[corner]
        axis.semilogx(frequencies, psrr, color=colour,
                      label=f"{words[0]}, {words[2]}{', ' + words[3] if len(words) > 3 else ''}: "
                            f"{at_1k:.1f} dB at 1 kHz, {at_100k:.1f} dB at 100 kHz")
        axis.semilogx([1e3, 100e3], [at_1k, at_100k], "o", color=colour, markersize=4)
        folders.append(folder)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title("Supply rejection at 1.62 V, VREF loaded with 10 pF", fontsize=10)
    return save(figure, path), folders


def plot_startup(root, labels, path):
    folder = run_folder(root, "startup", "slow")
    times, vdd, vref, settle_us = startup_curve(folder)
    micro = [time * 1e6 for time in times]
    figure, axis = plt.subplots(figsize=(7, 4), layout="constrained")
    axis.plot(micro, vdd, color="0.5", label="VDD")
    axis.plot(micro, vref, color="tab:blue", label="VREF")
    axis.axvline(settle_us, color="tab:red", linestyle=":", linewidth=1)
    axis.annotate(f"within 1% of its final value from {settle_us:.1f} us", (settle_us, vref[-1]),
                  xytext=(settle_us + 3, vref[-1] * 0.55), fontsize=8,
                  arrowprops={"arrowstyle": "->", "color": "tab:red"})
    axis.set_xlim(0, micro[-1])
    axis.set_ylim(bottom=0)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"Start-up from a 10 us supply ramp, {', '.join(labels['slow'])}, 10 pF", fontsize=10)
    return save(figure, path), [folder]


def plot_loop(root, labels, path):
    folder = run_folder(root, "loop", "tt")
    frequencies, gain_db, phase_deg, margin, crossover = loop_curve(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True, layout="constrained")
    top.semilogx(frequencies, gain_db, color="tab:blue")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    bottom.semilogx(frequencies, phase_deg, color="tab:blue")
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    bottom.annotate("", xy=(crossover, margin - 180), xytext=(crossover, -180),
                    arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    bottom.text(crossover / 1.5, -180 + margin / 2, f"phase margin {margin:.1f} deg\n"
                f"at {crossover / 1e3:.0f} kHz", fontsize=8, ha="right", va="center", color="tab:red")
    bottom.set_ylabel("Loop phase (deg)")
    bottom.set_ylim(-280, 20)
    bottom.set_yticks(range(-270, 1, 45))
    bottom.set_xlabel("Frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(crossover, color="tab:red", linestyle=":", linewidth=1)
        axis.grid(True, which="major", color="0.9")
    figure.suptitle(f"OTA loop gain, broken at the OTA output, {', '.join(labels['tt'])}", fontsize=10)
    return save(figure, path), [folder]


def plot_noise(root, labels, path):
    figure, axis = plt.subplots(figsize=(7, 4), layout="constrained")
    folders = []
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        folder = run_folder(root, "noise", corner)
        frequencies, density, rms = noise_curve(folder)
        axis.loglog(frequencies, [value * 1e9 for value in density], color=colour,
                    label=f"{', '.join(labels[corner][:3])}: {rms:.0f} uV rms, 10 Hz to 1 MHz")
        folders.append(folder)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title("Output noise density of VREF at code 16, 10 pF load", fontsize=10)
    return save(figure, path), folders


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="folder holding one signoff output folder for each bench")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--samples", type=int, default=10, help="mismatch seeds of the tc runs")
    args = parser.parse_args()
    plt.rcParams.update({"font.size": 9})
    labels = corner_labels()
    os.makedirs(args.out, exist_ok=True)

    plots = [
        ("maycurv_vref_temperature.png", lambda path: plot_tc(args.root, args.samples, labels, path)),
        ("maycurv_vref_code.png", lambda path: plot_codes(args.root, labels, path)),
        ("maycurv_psrr.png", lambda path: plot_psrr(args.root, labels, path)),
        ("maycurv_startup.png", lambda path: plot_startup(args.root, labels, path)),
        ("maycurv_loop.png", lambda path: plot_loop(args.root, labels, path)),
        ("maycurv_noise.png", lambda path: plot_noise(args.root, labels, path)),
    ]
    for name, draw in plots:
        path = os.path.join(args.out, name)
        try:
            size, folders = draw(path)
        except PlotError as error:
            sys.exit(f"plots: {name}: {error}")
        where = sorted({os.path.dirname(folder) for folder in folders})
        print(f"plots: {path}, {size / 1000:.0f} kB, from {len(folders)} runs in {', '.join(where)}")


if __name__ == "__main__":
    main()
