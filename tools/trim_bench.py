#!/usr/bin/env python3
"""Trim and TC benches of maycurv, run by signoff as command benches.

`trim` finds the code-16 error and trims at 27 C; `tc` trims the same way, then sweeps the
temperature from 0 to 100 C at the chosen code and takes the box-method TC. Every point is a
whole-circuit operating point in its own ngspice run, built from signoff's header and netlist.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NGSPICE_SECONDS = 1200

# Device currents that show the circuit left the zero-current state (uA, any corner).
PROBES = {
    "ibranch_ua": "@m.xdut.xinner.xout.xma.msky130_fd_pr__pfet_01v8[id]",
    "ibias_ua": "@m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id]",
    "istart_ua": "@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id]",
}


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        value = os.environ.get(name)
        if not value:
            sys.exit(f"trim_bench: {name} is not set; run this through signoff")
        values[name] = value
    return values


def deck(env, code, analysis, saves):
    vdd = float(env["SIGNOFF_VDD"])
    pins = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        pins.append(f"vtrim{bit} trim{bit}_source 0 {level}\nrtrim{bit} trim{bit}_source trim{bit} 1k")
    probes = " ".join(PROBES.values())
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


def figures(output):
    return ngspice_run.figures(output, "trim_bench", prefix="RESULT ")


def operating_point(env, code):
    lines = ["option temp=27", "op", "let vref_v = v(vref)", 'echo "RESULT vref_v = $&vref_v"']
    for name, probe in PROBES.items():
        lines += [f"let {name} = abs({probe})*1e6", f'echo "RESULT {name} = $&{name}"']
    found = figures(run(env, f"op_code{code:02d}", deck(env, code, "\n".join(lines), "")))
    missing = [name for name in ["vref_v", *PROBES] if name not in found]
    if missing:
        sys.exit(f"trim_bench: code {code} printed no {', '.join(missing)}")
    return found


def check_currents(found, code):
    bad = measure.operating_faults(found)
    if bad:
        print(f"zero-current or wrong operating point at code {code}: {', '.join(bad)}")
    return not bad


def trim(env):
    points = {}

    def vref_at(code):
        if code not in points:
            points[code] = operating_point(env, code)
        return points[code]["vref_v"]

    middle = operating_point(env, measure.TRIM_MID)
    points[measure.TRIM_MID] = middle
    code, vref, visited = measure.trim_search(vref_at)
    healthy = all(check_currents(points[c], c) for c in sorted(points))
    return middle, code, vref, healthy


def sweep_tc(env, code):
    name = f"tc_sweep_code{code:02d}"
    sweep = f"dc temp 0 100 5\nwrdata {name}.txt v(vref)"
    run(env, name, deck(env, code, sweep, ""))
    try:
        temperatures, voltages = measure.read_columns(os.path.join(env["SIGNOFF_DIR"], name + ".txt"), 2)[:2]
        tc = measure.box_tc_ppm(temperatures, voltages)
    except measure.MeasureError as error:
        sys.exit(f"trim_bench: {error}")
    print(f"vref_0c_code{code}_v = {voltages[0]:.6f}")
    print(f"vref_100c_code{code}_v = {voltages[-1]:.6f}")
    return tc


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["trim", "tc"])
    parser.add_argument("--codes", type=int, nargs="+", help="TC at these codes, untrimmed")
    args = parser.parse_args()
    env = environment()

    if args.codes:
        healthy = True
        for code in args.codes:
            point = operating_point(env, code)
            healthy = check_currents(point, code) and healthy
            tc = sweep_tc(env, code)
            print(f"tc_code{code}_ppm = {tc if healthy else 1000.0:.3f}")
        sys.exit(0 if healthy else 1)

    middle, code, vref, healthy = trim(env)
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
        tc = sweep_tc(env, code)
        print(f"tc_ppm = {tc if healthy else 1000.0:.3f}")
    if not healthy:
        sys.exit(1)


if __name__ == "__main__":
    main()
