#!/usr/bin/env python3
"""Whole-circuit deck at a crossing that the locked corners do not hold, run by signoff as a command bench.

The deck is one of benches/ with its own model header for the crossing, written from the kit
like the design-time headers, and the configuration's KLU solver. The cells come from signoff's
netlist. Every figure the deck prints as "name = number" is passed on, and the figures named with
--figures must be there.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_header  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NGSPICE_SECONDS = 600


def deck(netlist, crossing, body_path):
    with open(body_path) as handle:
        lines = handle.read().splitlines()
    # $ROOT is the project's root, as signoff writes it into a deck.
    body = [line.replace("$ROOT", ROOT) for line in lines[1:] if not line.lower().startswith(".include")]
    header = corner_header.header(crossing, os.environ["PDK_ROOT"], False)
    return "\n".join([
        f"* maycurv {os.path.basename(body_path)} at crossing {crossing}",
        header.rstrip("\n"),
        ".option klu",
        f".include {netlist}",
        f".include {ROOT}/spice/maycurv.spice",
        f".include {ROOT}/build/trimdec/maycurv_trimdec.spice",
        *body,
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("crossing", choices=sorted(corner_header.CORNERS))
    parser.add_argument("deck", help="deck under benches/, such as startup.sp")
    parser.add_argument("--figures", nargs="+", required=True, help="figures the deck must print")
    args = parser.parse_args()
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"crossing_bench: {name} is not set; run this through signoff")

    stem = os.path.splitext(os.path.basename(args.deck))[0]
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"{stem}_{args.crossing}.sp")
    with open(path, "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_NETLIST"], args.crossing, os.path.join(ROOT, "benches", args.deck)))
    output = ngspice_run.run(path, "crossing_bench", NGSPICE_SECONDS, os.environ["SIGNOFF_DIR"])
    found = ngspice_run.figures(output, "crossing_bench")
    missing = [name for name in args.figures if name not in found]
    if missing:
        sys.exit(f"crossing_bench: no {', '.join(missing)} in the log")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
