#!/usr/bin/env python3
"""Write the model header of one corner for block decks and for the crossing benches.

The lines follow the continuous model set of the kit's combined library, which loads
several times faster than its .lib sections. Sign-off runs get their own header from
signoff at the locked corners; the crossings outside them take theirs from here.
"""
import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The locked corners and the crossings outside them, each defined once, in sign-off's terms.
CORNER_FILES = ("signoff/maycurv.limits.toml", "benches/crossings.toml")
# Resistor and capacitor corner: (parameter set, name of the rescap file).
RESCAP = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def read_corners(files=CORNER_FILES):
    """Every [[corner]] of the files, as (process, res, cap, res_name, cap_name, vdd, temp)."""
    corners = {}
    for name in files:
        with open(os.path.join(ROOT, name), "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                res, res_name = RESCAP[corner.get("res", "typical")]
                cap, cap_name = RESCAP[corner.get("cap", "typical")]
                corners[corner["name"]] = (corner["process"], res, cap, res_name, cap_name,
                                           corner["vdd"], corner["temp"])
    return corners


CORNERS = read_corners()


def header(corner, pdk_root, mismatch):
    process, res, cap, res_name, cap_name, vdd, temp = CORNERS[corner]
    combined = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res_name}__cap_{cap_name}.spice",
        f".include {combined}/rescap/res_{res_name}__cap_{cap_name}__lin.spice",
        f".param vdd={vdd}",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("output")
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not os.path.isdir(os.path.join(pdk_root, "sky130A")):
        sys.exit("corner_header: PDK_ROOT does not hold sky130A")
    with open(args.output, "w") as handle:
        handle.write(header(args.corner, pdk_root, args.mismatch))


if __name__ == "__main__":
    main()
