#!/usr/bin/env python3
"""Trim and TC benches of maycurv, run by signoff as command benches.

`codes` measures VREF at every code at 27 C and prints the smallest and largest step and the
two ends against code 16. `trim` finds the code-16 error and trims at 27 C as a tester would: it measures VREF at
mid-code, takes the code that the ladder's design ratio gives, measures that code and its
neighbours, and walks on while the nearest code lies at an edge of what it measured. `tc` trims
the same way, then takes VREF from 0 to 100 C in 10 C steps at the chosen code and the
box-method TC. Every point is a whole-circuit operating point built from signoff's header and
netlist, and the runs of one sample share its mismatch draws.

The code-16 point is solved from a guess of its main nets at their design values, or from nothing
(ngspice's gmin stepping) when that guess fails. Its bias, OTA, start-up and bank nets then seed
every other point of the sample as a .nodeset, solved to a tolerance of 1e-6; a point that does not
converge from that guess falls back to gmin stepping by itself.
"""
import argparse
import functools
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import branch_probe  # noqa: E402
import measure  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NGSPICE_SECONDS = 1200

# Device currents that show the circuit left the zero-current state (uA, any corner). The branch
# current is the sum over stack A's mirror devices, which tools/branch_probe.py finds in the netlist.
PROBES = {
    "ibranch_ua": None,
    "ibias_ua": "@m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id]",
    "istart_ua": "@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id]",
}
BANK = "xdut.xinner.xbank"


@functools.lru_cache(maxsize=None)
def mirror_devices(netlist):
    try:
        with open(netlist) as handle:
            return tuple(branch_probe.mirror_devices(handle.read()))
    except (OSError, branch_probe.ProbeError) as error:
        sys.exit(f"trim_bench: {error}")


def probe_terms(env):
    """(vectors to save, expression) of each probe current in the netlist that env names."""
    devices = mirror_devices(env["SIGNOFF_NETLIST"])
    terms = {name: ([vector], vector) for name, vector in PROBES.items() if vector}
    terms["ibranch_ua"] = (branch_probe.vectors(devices, BANK), branch_probe.expression(devices, BANK))
    return {name: terms[name] for name in PROBES}


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        value = os.environ.get(name)
        if not value:
            sys.exit(f"trim_bench: {name} is not set; run this through signoff")
        values[name] = value
    return values


def levels(env, code):
    """Pin level of each trim bit, TRIM0 first."""
    vdd = float(env["SIGNOFF_VDD"])
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(5)]


def deck(env, code, analysis, saves, nodeset="", solver=""):
    vdd = float(env["SIGNOFF_VDD"])
    pins = []
    for bit, level in enumerate(levels(env, code)):
        pins.append(f"vtrim{bit} trim{bit}_source 0 {level}\nrtrim{bit} trim{bit}_source trim{bit} 1k")
    probes = " ".join(vector for vectors, _ in probe_terms(env).values() for vector in vectors)
    return f"""* maycurv operating point at trim code {code}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/maycurv.spice
.include {ROOT}/build/trimdec/maycurv_trimdec.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
{chr(10).join(pins)}
cload vref 0 10p
xdut vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 maycurv
{nodeset}
{solver}
.control
set num_threads=1
save v(vref) {probes} {saves}
{analysis}
.endc
.end
"""


def run(env, name, text):
    path = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return ngspice_run.run(path, "trim_bench", NGSPICE_SECONDS, env["SIGNOFF_DIR"])


# A guess may set the bias, OTA, start-up and bank nets and the top-level nets; the trim pins,
# the decoder's selects and the ladder change with the code and are left free, and the probe
# vectors are not nets.
GUESS_NETS = re.compile(r"^(?!.*(trim|\.sel|_source|#|@|\[|^probe_))([^.]+|xdut\.[^.]+|xdut\.xinner\.[^.]+|"
                        r"xdut\.xinner\.x(bias|ota|start)\.[^.]+|xdut\.xinner\.xbank\.mid_[^.]+)$")
TIGHT = "option reltol=1e-6 vntol=1e-10 abstol=1e-15"
# Points from a guess converge from it under Sparse 1.3. Under the configuration's KLU they fell
# back to gmin stepping twice as often, and up to 0.45 uV away at the tight tolerance.
SEEDED_SOLVER = ".options sparse"


def read_points(path, count):
    """Rows that wrdata appended after each operating point: VREF and the probe currents.

    wrdata writes each vector as a pair of columns (scale, value), so the values are the odd columns.
    """
    names = ["vref_v", *PROBES]
    try:
        columns = measure.read_columns(path, 2 * len(names))
    except measure.MeasureError as error:
        sys.exit(f"trim_bench: {error}")
    rows = list(zip(*columns[1:2 * len(names):2]))
    if len(rows) != count:
        sys.exit(f"trim_bench: {path} holds {len(rows)} operating points, not {count}")
    return [{name: (abs(value) * 1e6 if name in PROBES else value) for name, value in zip(names, row)}
            for row in rows]


def solve(env, name, code, steps, nodeset="", saves="", tail=(), tight=None, dumps=None):
    """Operating points in one ngspice run, and whether any of them fell back to a transient.

    Points from a guess are solved to the tight tolerance unless tight is False. dumps maps a
    step's index to a file that gets every saved net after that step's point.
    """
    table = name + ".txt"
    path = os.path.join(env["SIGNOFF_DIR"], table)
    if os.path.exists(path):
        os.remove(path)
    if tight is None:
        tight = bool(nodeset)
    lines = ["set appendwrite"] + ([TIGHT] if tight else [])
    solver = SEEDED_SOLVER if nodeset else ""
    currents = [f"let probe_{name} = {expression}" for name, (_, expression) in probe_terms(env).items()]
    table_vectors = " ".join("probe_" + name for name in PROBES)
    for index, step in enumerate(steps):
        lines += [*step, "op", *currents, f"wrdata {table} v(vref) {table_vectors}"]
        if dumps and index in dumps:
            lines.append(f"print all > {dumps[index]}")
    run(env, name, deck(env, code, "\n".join([*lines, *tail]), saves, nodeset, solver))
    with open(os.path.join(env["SIGNOFF_DIR"], name + ".log")) as handle:
        fell_back = TRANSIENT_OP in handle.read()
    return read_points(path, len(steps)), fell_back


# When Newton, gmin and source stepping all fail, ngspice takes the operating point from a short
# transient and says so only in its log. That transient ends before the loop has settled, so
# such a point is solved again on its own, from the guess and then from nothing.
TRANSIENT_OP = "Transient op started"


def session(env, name, code, steps, nodeset="", saves="", tail=(), tight=None, dumps=None):
    """Operating points in one ngspice run, one for each step's control lines, in order."""
    points, fell_back = solve(env, name, code, steps, nodeset, saves, tail, tight, dumps)
    if not fell_back:
        return points
    points = []
    for index, step in enumerate(steps):
        dump = {0: dumps[index]} if dumps and index in dumps else None
        point, fell_back = solve(env, f"{name}_step{index}", code, [step], nodeset, saves, tail, tight, dump)
        if fell_back and nodeset:
            point, fell_back = solve(env, f"{name}_step{index}_fresh", code, [step], "", saves, tail,
                                     dumps=dump)
        if fell_back:
            sys.exit(f"trim_bench: no operating point at step {index} of {name}; see its logs")
        points += point
    return points


def code_steps(env, code):
    return [f"alter vtrim{bit} dc={level}" for bit, level in enumerate(levels(env, code))]


# DESIGN-VALUE GUESS
# The main nets of the working point as designed, in volts, the p-side ones below the supply, and
# the start-up's logic in its released state. Without the logic nets most mismatch samples fell
# back to gmin stepping from the guess.
GUESS = {"vref": 0.90, "xdut.xinner.a": 0.63, "xdut.xinner.b": 0.63, "xdut.xinner.c": 0.66,
         "xdut.xinner.ta": 0.57, "xdut.xinner.tb": 0.57, "xdut.xinner.vbn": 0.73,
         "xdut.xinner.vcn": 0.96, "xdut.xinner.xstart.boost": 0.0, "xdut.xinner.xstart.railbad": 0.0,
         "xdut.xinner.xstart.biasok": 0.0}
GUESS_BELOW_SUPPLY = {"xdut.gp": 1.21, "xdut.xinner.vbp": 1.23, "xdut.xinner.vbpo": 1.23,
                      "xdut.xinner.vcp": 1.55, "xdut.xinner.det": 0.0, "xdut.xinner.coreok": 0.0,
                      "xdut.xinner.xstart.railok": 0.0}


def design_guess(env):
    vdd = float(env["SIGNOFF_VDD"])
    values = {**GUESS, **{net: vdd - drop for net, drop in GUESS_BELOW_SUPPLY.items()}}
    return "\n".join(f".nodeset v({net})={value:.4f}" for net, value in values.items())


def start_point(env):
    """Code 16 at 27 C and the .nodeset lines that its nets give.

    The point is solved from the design-value guess at ngspice's own tolerance, as a point from
    nothing is, because Newton from so rough a guess does not reach the tight tolerance and falls
    back to gmin stepping. A point that fell back or sits in a wrong state is solved from nothing.
    """
    name = "op_code16"
    steps, tail = [["option temp=27"]], [f"print all > {name}_nets.txt"]
    point = session(env, name, measure.TRIM_MID, steps, design_guess(env), saves="all", tail=tail,
                    tight=False)[0]
    if measure.operating_faults(point):
        point = session(env, name + "_fresh", measure.TRIM_MID, steps, saves="all", tail=tail)[0]
    return point, seed(env, name + "_nets.txt")


def seed(env, dump):
    """.nodeset lines for the guess nets of a point that print all wrote."""
    path = os.path.join(env["SIGNOFF_DIR"], dump)
    guesses = []
    try:
        with open(path) as handle:
            for line in handle:
                net, _, value = line.partition(" = ")
                if GUESS_NETS.match(net.strip()):
                    guesses.append(f".nodeset v({net.strip()})={float(value):.10g}")
    except (OSError, ValueError) as error:
        sys.exit(f"trim_bench: cannot read {path}: {error}")
    if len(guesses) < 20:
        sys.exit(f"trim_bench: only {len(guesses)} nets of {path} can seed the other points")
    return "\n".join(guesses)


def operating_points(env, codes, nodeset):
    """VREF and the probe currents at 27 C for each code, in one ngspice run."""
    name = "op_codes" + "_".join(f"{code:02d}" for code in codes)
    if len(codes) > 3:
        name = f"op_codes{codes[0]:02d}_to_{codes[-1]:02d}"
    steps = [["option temp=27", *code_steps(env, code)] for code in codes]
    return dict(zip(codes, session(env, name, codes[0], steps, nodeset)))


def check_currents(found, where):
    bad = measure.operating_faults(found)
    if bad:
        print(f"zero-current or wrong operating point at {where}: {', '.join(bad)}")
    return not bad


def trim(env):
    middle, nodeset = start_point(env)
    points = {measure.TRIM_MID: middle}

    def vref_of(codes):
        missing = [code for code in codes if code not in points]
        if missing:
            points.update(operating_points(env, missing, nodeset))
        return [points[code]["vref_v"] for code in codes]

    try:
        start = measure.predicted_code(middle["vref_v"])
        code, vref, visited = measure.trim_search(vref_of, start)
    except measure.MeasureError as error:
        sys.exit(f"trim_bench: {error}")
    healthy = all(check_currents(points[c], f"code {c}") for c in sorted(points))
    return middle, code, vref, healthy, nodeset


TEMPERATURES = list(range(0, 101, 10))


# A guess from 27 C brings 20 to 80 C straight up, but 0, 10 and 100 C fell back to gmin stepping
# from it, which took as long as the other eight points together. The middle of the sweep is
# therefore solved from that guess, and each point beyond it from its solved neighbour.
MIDDLE = (20, 80)


def sweep(env, name, code, nodeset):
    """VREF at one code at 0 to 100 C; True if every point is healthy."""
    def step(temperature):
        return [f"option temp={temperature}", *code_steps(env, code)]

    middle = [t for t in TEMPERATURES if MIDDLE[0] <= t <= MIDDLE[1]]
    dumps = {middle.index(t): f"{name}_nets_{t}c.txt" for t in MIDDLE}
    found = dict(zip(middle, session(env, name, code, [step(t) for t in middle], nodeset, saves="all",
                                     dumps=dumps)))
    for edge, outer in ((MIDDLE[0], [t for t in reversed(TEMPERATURES) if t < MIDDLE[0]]),
                        (MIDDLE[1], [t for t in TEMPERATURES if t > MIDDLE[1]])):
        neighbour = edge
        for temperature in outer:
            onward = temperature != outer[-1]
            dumps = {0: f"{name}_nets_{temperature}c.txt"} if onward else None
            found[temperature] = session(env, f"{name}_{temperature}c", code, [step(temperature)],
                                         seed(env, f"{name}_nets_{neighbour}c.txt"),
                                         saves="all" if onward else "", dumps=dumps)[0]
            neighbour = temperature
    points = [found[t] for t in TEMPERATURES]
    healthy = all([check_currents(point, f"code {code}, {temperature} C")
                   for temperature, point in zip(TEMPERATURES, points)])
    return [point["vref_v"] for point in points], healthy


def sweep_tc(env, code, nodeset):
    """Box-method TC at one code from operating points at 0 to 100 C; True if every point is healthy."""
    voltages, healthy = sweep(env, f"tc_code{code:02d}", code, nodeset)
    try:
        tc = measure.box_tc_ppm(TEMPERATURES, voltages)
    except measure.MeasureError as error:
        sys.exit(f"trim_bench: {error}")
    for temperature, voltage in zip(TEMPERATURES, voltages):
        print(f"vref_{temperature}c_code{code}_v = {voltage:.6f}")
    return tc, healthy


def codes(env):
    """Every code at 27 C: the steps between neighbours and the two ends against code 16."""
    middle, nodeset = start_point(env)
    others = [code for code in range(measure.TRIM_CODES) if code != measure.TRIM_MID]
    points = operating_points(env, others, nodeset)
    points[measure.TRIM_MID] = middle
    healthy = all(check_currents(points[code], f"code {code}") for code in sorted(points))
    vref = [points[code]["vref_v"] for code in range(measure.TRIM_CODES)]
    steps = [(upper / lower - 1) * 100 for lower, upper in zip(vref, vref[1:])]
    with open(os.path.join(env["SIGNOFF_DIR"], "codes_vref.txt"), "w") as handle:
        handle.writelines(f"{code} {value:.9g}\n" for code, value in enumerate(vref))
    for name in PROBES:
        print(f"{name} = {middle[name]:.4g}")
    values = {
        "step_min_pct": min(steps), "step_max_pct": max(steps),
        "vref_c0_pct": (vref[0] / vref[measure.TRIM_MID] - 1) * 100,
        "vref_c31_pct": (vref[-1] / vref[measure.TRIM_MID] - 1) * 100,
    }
    if not healthy:
        values = {"step_min_pct": -1.0, "step_max_pct": 100.0, "vref_c0_pct": 0.0, "vref_c31_pct": 0.0}
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return healthy


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["trim", "tc", "codes"])
    parser.add_argument("--codes", type=int, nargs="+", help="TC at these codes, untrimmed")
    args = parser.parse_args()
    env = environment()

    if args.bench == "codes":
        sys.exit(0 if codes(env) else 1)

    if args.codes:
        middle, nodeset = start_point(env)
        healthy = check_currents(middle, f"code {measure.TRIM_MID}")
        for code in args.codes:
            tc, swept = sweep_tc(env, code, nodeset)
            healthy = healthy and swept
            print(f"tc_code{code}_ppm = {tc if swept else 1000.0:.3f}")
        sys.exit(0 if healthy else 1)

    middle, code, vref, healthy, nodeset = trim(env)
    for name in PROBES:
        print(f"{name} = {middle[name]:.4g}")
    print(f"trim_code = {code}")
    if args.bench == "trim":
        deviation = (middle["vref_v"] / measure.VREF_TARGET - 1) * 100
        error = abs(vref / measure.VREF_TARGET - 1) * 100
        print(f"vref_code16_v = {middle['vref_v']:.6f}")
        print(f"vref_dev_pct = {deviation if healthy else 100.0:.4f}")
        print(f"trim_err_pct = {error if healthy else 100.0:.4f}")
    else:
        tc, swept = sweep_tc(env, code, nodeset)
        healthy = healthy and swept
        print(f"tc_ppm = {tc if healthy else 1000.0:.3f}")
    if not healthy:
        sys.exit(1)


if __name__ == "__main__":
    main()
