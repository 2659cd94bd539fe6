#!/usr/bin/env python3
"""Start-up bench at a crossing that the locked corners do not hold, run by signoff as a command bench.

The deck is the start-up deck of benches/, with its own model header for slow transistors,
resistors and capacitors low, 1.98 V and 100 C, written from the kit like the design-time
headers. The cells come from signoff's netlist.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_header  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NGSPICE_SECONDS = 300
FIGURES = ("vfinal_v", "ibranch_ua", "ibias_ua", "istart_ua", "release_pct", "settle_us")


def deck(netlist, crossing, body_path):
    with open(body_path) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    header = corner_header.header(crossing, os.environ["PDK_ROOT"], False)
    return "\n".join([
        f"* maycurv start-up at crossing {crossing}",
        header.rstrip("\n"),
        f".include {netlist}",
        f".include {ROOT}/spice/maycurv.spice",
        f".include {ROOT}/build/trimdec/maycurv_trimdec.spice",
        *body,
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("crossing", choices=sorted(corner_header.CORNERS))
    parser.add_argument("--deck", default=os.path.join(ROOT, "benches", "startup.sp"))
    args = parser.parse_args()
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"startup_crossing: {name} is not set; run this through signoff")

    path = os.path.join(os.environ["SIGNOFF_DIR"], f"startup_{args.crossing}.sp")
    with open(path, "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_NETLIST"], args.crossing, args.deck))
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=os.environ["SIGNOFF_DIR"],
                                capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        sys.exit(f"startup_crossing: ngspice ran past {NGSPICE_SECONDS} s")
    output = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", output, re.M):
        sys.exit(f"startup_crossing: ngspice failed; see {path[:-3]}.log")

    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        sys.exit(f"startup_crossing: no {', '.join(missing)} in the log")
    for name in FIGURES:
        print(f"{name} = {float(found[name]):.5g}")


if __name__ == "__main__":
    main()
