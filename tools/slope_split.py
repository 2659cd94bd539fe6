#!/usr/bin/env python3
"""Whole-circuit mismatch split of the VREF slope, one sample a run.

Run by signoff as the command bench `split` of benches/split.toml, for example
`signoff sim benches/split.toml split --corner tt --samples 20 -j 2 --out build/split`, then
`python3 tools/slope_split.py --summary build/split` for the sigma of each group.

The kit's pnp, res_high_po and MOSFET subcircuits use `mult` only to divide their mismatch draw,
so every instance of signoff's netlist takes `mult` from its group's parameter. A group at 1e12
keeps its values and loses its draws. The end-point slope of VREF at code 16 from 0 C to 100 C is
taken with every draw on, then with one group's draws alone. A sample keeps its draws across
alterparam and reset, which the repeated all-on point at the end checks.
"""
import argparse
import collections
import glob
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import trim_bench  # noqa: E402

# MISMATCH GROUPS
# (cell, instance, group), first match wins. The extracted core names its devices X0, X1 and so
# on, so its groups go by the kit device alone.
GROUPS = (
    ("maycurv_core", r"pnp_05v5", "core_pnp"),
    ("maycurv_core", r"res_high_po", "core_res"),
    ("maycurv_ota", r"^XM[23]\b", "ota_pair"),
    ("maycurv_ota", r"^XM[45]\b", "ota_fold"),
    ("maycurv_ota", r"^XR[PM]\d", "ota_res"),
    ("maycurv_ota", r"", "ota_other"),
    ("maycurv_ladder", r"^XR(FIX|STEP)", "ladder"),
    ("maycurv_ladder", r"", "out_other"),
    ("maycurv_bank", r"^X\w*CLAMP", "out_other"),
    ("maycurv_bank", r"^X[MR]SENSE", "startup"),
    ("maycurv_bank", r"^X\w*?OUT", "bank_out"),
    ("maycurv_bank", r"^X\w*?C[12]", "bank_c"),
    ("maycurv_bank", r"^X\w*?[MR]C?A(_|\d|\[|$)", "bank_a"),
    ("maycurv_bank", r"^X\w*?[MR]C?B(_|\d|\[|$)", "bank_b"),
    ("maycurv_bank", r"", "out_other"),
    ("maycurv_bias", r"", "bias"),
    ("maycurv_startup", r"", "startup"),
    (r"", r"", "other"),
)
OFF = "1e12"
TEMPERATURES = (0, 100)
CODE = measure.TRIM_MID
REPEAT_VOLTS = 1e-6


class SplitError(Exception):
    pass


def group_of(cell, instance):
    for cell_pattern, pattern, group in GROUPS:
        if re.match(cell_pattern + r"\Z" if cell_pattern else "", cell) and re.search(pattern, instance):
            return group
    raise SplitError(f"no group for {instance} in {cell}")


def split_netlist(lines):
    """Lines with every kit instance's mult taken from its group's parameter, and the groups found."""
    cell = ""
    instances = []  # (first line, last line, group)
    output = list(lines)
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise SplitError(f"line {index + 1}: .subckt without a name")
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = ""
        elif words and words[0][0] in "Xx":
            last = index
            while last + 1 < len(lines) and lines[last + 1].startswith("+"):
                last += 1
            text = " ".join(lines[index:last + 1])
            if "sky130_fd_pr__" in text:
                instances.append((index, last, group_of(cell, text if cell == "maycurv_core" else words[0])))
            index = last
        index += 1
    if not instances:
        raise SplitError("no kit instance in the netlist")

    for first, last, group in instances:
        parameter = f"{{mm_{group}}}"
        block = output[first:last + 1]
        if any(re.search(r"\bmult\s*=", line) for line in block):
            block = [re.sub(r"\bmult\s*=\s*\S+", f"mult={parameter}", line) for line in block]
        else:
            block[-1] += f" mult={parameter}"
        output[first:last + 1] = block
    groups = sorted({group for _, _, group in instances})
    return [f".param {' '.join(f'mm_{group}=1' for group in groups)}"] + output, groups


def slope_ppm(cold, hot):
    """End-point slope from 0 C to 100 C against the mean, ppm/C."""
    if cold <= 0 or hot <= 0:
        raise SplitError(f"VREF of {cold} V and {hot} V is no working point")
    return (hot - cold) / ((hot + cold) / 2) / (TEMPERATURES[1] - TEMPERATURES[0]) * 1e6


def setting(groups, alone):
    values = {group: ("1" if alone in ("all", group) else OFF) for group in groups}
    return [f"alterparam mm_{group}={value}" for group, value in values.items()] + ["reset"]


def bench():
    env = trim_bench.environment()
    with open(env["SIGNOFF_NETLIST"]) as handle:
        lines = handle.read().splitlines()
    try:
        written, groups = split_netlist(lines)
    except SplitError as error:
        sys.exit(f"slope_split: {error}")
    path = os.path.join(env["SIGNOFF_DIR"], "split_cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(written) + "\n")
    env["SIGNOFF_NETLIST"] = path

    _, nodeset = trim_bench.start_point(env)
    order = ["all", *groups, "all"]
    steps = []
    for alone in order:
        for temperature in TEMPERATURES:
            steps.append([*setting(groups, alone), f"option temp={temperature}",
                          *trim_bench.code_steps(env, CODE)])
    points = trim_bench.session(env, "split", CODE, steps, nodeset)
    labels = [f"{alone}, {temperature} C" for alone in order for temperature in TEMPERATURES]
    healthy = all([trim_bench.check_currents(point, label) for point, label in zip(points, labels)])
    volts = [point["vref_v"] for point in points]
    pairs = list(zip(volts[0::2], volts[1::2]))
    if max(abs(a - b) for a, b in zip(pairs[0], pairs[-1])) > REPEAT_VOLTS:
        sys.exit("slope_split: the all-on point moved between the first and last run, so the draws changed")
    if not healthy:
        sys.exit(1)
    try:
        slopes = [slope_ppm(cold, hot) for cold, hot in pairs]
    except SplitError as error:
        sys.exit(f"slope_split: {error}")
    print(f"slope_all_ppm = {slopes[0]:.4f}")
    for group, slope in zip(groups, slopes[1:-1]):
        print(f"slope_{group}_ppm = {slope:.4f}")


def summary(folder):
    """Sigma over the samples of each group's slope, from the logs of a finished run."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "split", "*", "command.log")))
    if len(logs) < 2:
        raise SplitError(f"{folder} holds fewer than two samples of the split bench")
    figures = collections.defaultdict(list)
    for path in logs:
        try:
            found = measure.read_figures(path)
        except measure.MeasureError as error:
            raise SplitError(str(error))
        slopes = {name[6:-4]: value for name, value in found.items() if re.fullmatch(r"slope_\w+_ppm", name)}
        if "all" not in slopes:
            raise SplitError(f"{path} holds no slope_all_ppm")
        for group, value in slopes.items():
            figures[group].append(value)
    counts = {len(values) for values in figures.values()}
    if len(counts) != 1:
        raise SplitError(f"the logs under {folder} do not all hold the same groups")
    return {group: statistics.stdev(values) for group, values in figures.items()}, counts.pop()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--summary", metavar="RUN_FOLDER", help="sigma of each group over a finished run")
    args = parser.parse_args()
    if not args.summary:
        bench()
        return
    try:
        sigmas, count = summary(args.summary)
    except SplitError as error:
        sys.exit(f"slope_split: {error}")
    rest = math.sqrt(sum(sigma ** 2 for group, sigma in sigmas.items() if group != "all"))
    print(f"| Group | Slope sigma over {count} samples (ppm/C) |")
    print("|---|---|")
    for group, sigma in sorted(sigmas.items(), key=lambda item: -item[1]):
        print(f"| {group} | {sigma:.2f} |")
    print(f"| groups added as squares | {rest:.2f} |")


if __name__ == "__main__":
    main()
