#!/usr/bin/env python3
"""Write the parameter defaults of the Verilog-A model from the model bench's fit at tt and the
ladder that tools/gen_out.py draws."""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_out  # noqa: E402
import model_records  # noqa: E402

FIT_CORNER = "tt"

# The core's unit counts, the wiring of the curvature stacks and the pin threshold width are
# design values of the model file, not fitted.
HAND_SET = ("q1_units", "q2_units", "q3_units", "r0_units", "r1_units", "r1b_units", "r3_units",
            "c_stacks", "vlogic")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DECLARATION = re.compile(r"^\s*parameter\s+real\s")
ASSIGNMENT = re.compile(r"\b([A-Za-z_]\w*)(\s*=\s*)([^,;\s]+)")


class DefaultsError(ValueError):
    """A model source or a fit that the defaults cannot be written from."""


def number(value):
    """The shortest text that keeps seven significant digits."""
    value = float(value)
    if not math.isfinite(value):
        raise DefaultsError(f"{value} is not a finite default")
    return re.sub(r"e([-+]?)0*(\d)", r"e\1\2", f"{value:.7g}")


def edit(source, change):
    """The source with change(name, text) applied to the default of every declared parameter."""
    lines = []
    for line in source.splitlines(keepends=True):
        if not DECLARATION.match(line):
            lines.append(line)
            continue
        code, mark, comment = line.partition("//")
        head, declarations = code.split("real", 1)

        def replace(match):
            name, equals, text = match.groups()
            if not re.fullmatch(NUMBER, text):
                raise DefaultsError(f"the default of {name} is not a number: {text}")
            return name + equals + change(name, text)

        # A range such as 'from (0:inf)' follows the default and holds no '='.
        lines.append(head + "real" + ASSIGNMENT.sub(replace, declarations) + mark + comment)
    return "".join(lines)


def current(source):
    """Name -> default of every parameter that the source declares."""
    found = {}

    def keep(name, text):
        found[name] = float(text)
        return text

    edit(source, keep)
    return found


def rewrite(source, values):
    """The source with every default in values written in; every other default must be hand-set."""
    declared = current(source)
    unknown = sorted(set(values) - set(declared))
    if unknown:
        raise DefaultsError(f"the model declares no parameter {', '.join(unknown)}")
    unwritten = sorted(set(declared) - set(values) - set(HAND_SET))
    if unwritten:
        raise DefaultsError(f"nothing writes the defaults of {', '.join(unwritten)}")
    return edit(source, lambda name, text: number(values[name]) if name in values else text)


def read_fit(path):
    """The parameters of a model bench run at FIT_CORNER."""
    found = model_records.read_parameters(path)
    if found.get("corner") != FIT_CORNER:
        raise DefaultsError(f"{path} is the fit at {found.get('corner')!r}, not at {FIT_CORNER}")
    return found["parameters"]


def defaults(fit):
    """The fit with the ladder's drawn values over it, so that only the drawing sets the ladder."""
    values = dict(fit)
    values.update(gen_out.model_ladder())
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="model/maycurv.va")
    parser.add_argument("--fit", help="model_parameters.json of a model bench run at tt; without it the "
                        "fitted defaults that the source holds are kept")
    parser.add_argument("--out", help="file to write, the source itself when not given")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            source = handle.read()
    except OSError as error:
        sys.exit(f"model_defaults: cannot read {args.source}: {error.strerror}")
    try:
        if args.fit:
            fit = read_fit(args.fit)
        else:
            fit = {name: value for name, value in current(source).items() if name not in HAND_SET}
        text = rewrite(source, defaults(fit))
    except DefaultsError as error:
        sys.exit(f"model_defaults: {error}")
    with open(args.out or args.source, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
