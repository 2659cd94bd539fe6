#!/usr/bin/env python3
"""Icarus benches of the trim decoder and the figures of its OpenROAD flow, run by signoff as command benches."""
import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import verilog_to_spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/maycurv_trimdec.sv"
NETLIST = "build/trimdec/maycurv_trimdec.v"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SECONDS = 120

BENCHES = {
    "logic": ("trimdec_tb", ["benches/logic/trimdec_tb.sv", "benches/logic/trimdec_view.sv",
                             "benches/logic/maycurv_ladder_model.sv"]),
    "reset": ("reset_tb", ["benches/logic/reset_tb.sv", "benches/logic/maycurv_pins.sv",
                           "benches/logic/trimdec_view.sv"]),
}
FIGURES = {
    "logic": ["checks", "failures"],
    "reset": ["states", "unknown_allowed", "optimistic_outputs", "wrong_outputs", "unknown_outputs"],
}
VIEWS = ("rtl", "gates")

# OpenSTA reports an unconstrained path with a slack of about 1e30
LARGEST_SLACK_NS = 1e3


def fail(message):
    sys.exit(f"logic_bench: {message}")


# FIGURES
def figures(text, names, kind=int):
    """The value of every name in names from its "name = number" line; each must appear once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            fail(f"{name} is printed twice")
        try:
            found[name] = kind(value)
        except ValueError:
            fail(f"unreadable {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no {', '.join(missing)} in the output")
    return found


def route_violations(report, log):
    """Violations listed in the detailed router's DRC report, which must agree with its log."""
    listed = len(re.findall(r"^violation type:", report, re.M))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        fail("the router's log holds no final violation count")
    if int(counts[-1]) != listed:
        fail(f"the router's log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def corner_slack(log):
    """Setup and hold slack of one corner's timing log, in ns."""
    if re.search(r"^\[ERROR", log, re.M):
        fail("the timing run reported an error")
    setup_warning = re.search(r"^Warning: There (?:is|are) \d+ .*$", log, re.M)
    if setup_warning:
        fail(f"the constraints leave paths out: {setup_warning.group(0)}")
    found = figures(log, ["endpoints", "setup_slack_ns", "hold_slack_ns"], float)
    if found["endpoints"] < 1:
        fail("the timing run found no endpoint")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(found[name]) > LARGEST_SLACK_NS:
            fail(f"{name} = {found[name]:g} means an unconstrained path")
    return found["setup_slack_ns"], found["hold_slack_ns"]


# ICARUS
def sources(bench, view, routed=None):
    """Top, defines and files of one view: the RTL, Yosys's netlist, or the flow's routed netlist."""
    top, files = BENCHES[bench]
    paths = [os.path.join(ROOT, name) for name in files]
    if view == "rtl":
        return top, [], paths + [os.path.join(ROOT, RTL)]
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], KIT_VERILOG)
    cells = [os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")]
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    if view == "routed":
        return top, defines, paths + cells + [routed]

    # Yosys splits the ports into single bits, which the view module joins again
    netlist = os.path.join(ROOT, NETLIST)
    if os.path.isfile(netlist) and os.path.getmtime(netlist) < os.path.getmtime(os.path.join(ROOT, RTL)):
        fail(f"{NETLIST} is older than {RTL}; run make decoder")
    return top, defines + ["-DGATE_LEVEL"], paths + cells + [netlist]


def run(command, log_path, label):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        fail(f"{label} ran past {SECONDS} s")
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{label} failed; see {log_path}")
    return result.stdout


def simulate(bench, view, work, routed=None):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    top, defines, files = sources(bench, view, routed)
    for path in files:
        if not os.path.isfile(path):
            fail(f"no {path}")
    stem = os.path.join(work, f"{bench}_{view}")
    run(["iverilog", "-g2012", "-s", top, "-o", stem + ".vvp", *defines, *files],
        stem + "_compile.log", f"the {view} compile of {bench}")
    return run(["vvp", "-n", stem + ".vvp"], stem + ".log", f"the {view} run of {bench}")


def work_folder():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    return work


def logic_bench():
    work = work_folder()
    results = {view: figures(simulate("logic", view, work), FIGURES["logic"]) for view in VIEWS}
    checks = {view: results[view]["checks"] for view in VIEWS}
    if min(checks.values()) < 1 or len(set(checks.values())) != 1:
        fail(f"the views ran different or no checks: {checks}")
    print(f"checks = {checks['rtl']}")
    for view in VIEWS:
        print(f"failures_{view} = {results[view]['failures']}")
    print(f"failures = {sum(results[view]['failures'] for view in VIEWS)}")


def reset_bench():
    work = work_folder()
    results = {view: figures(simulate("reset", view, work), FIGURES["reset"]) for view in VIEWS}
    for view in VIEWS:
        print(f"unknown_outputs_{view} = {results[view]['unknown_outputs']}")
    print(f"unknown_outputs = {sum(results[view]['unknown_outputs'] for view in VIEWS)}")

    # A known but wrong tap, or a known tap that the pins leave undecided, is no unknown output
    # and still a failed reset test.
    for view in VIEWS:
        if results[view]["states"] < 1:
            fail(f"the {view} reset test held no state")
        for name in ("wrong_outputs", "optimistic_outputs"):
            if results[view][name]:
                fail(f"{name} = {results[view][name]} in the {view} reset test; see {work}/reset_{view}.log")


def routed_check(netlist, work):
    """Both benches on the flow's routed netlist; any failure stops the flow."""
    logic = figures(simulate("logic", "routed", work, netlist), FIGURES["logic"])
    reset = figures(simulate("reset", "routed", work, netlist), FIGURES["reset"])
    if logic["checks"] < 1 or reset["states"] < 1:
        fail("a bench on the routed netlist ran no check")
    print(f"failures_routed = {logic['failures']}")
    print(f"unknown_outputs_routed = {reset['unknown_outputs']}")
    counts = {"failures": logic["failures"]}
    counts.update({name: reset[name] for name in ("optimistic_outputs", "wrong_outputs", "unknown_outputs")})
    for name, value in counts.items():
        if value:
            fail(f"{name} = {value} on the routed netlist; see the logs in {work}")


# FLOW
def read(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path) as handle:
        return handle.read()


def flow_figures(work):
    stage = "sky130hd/maycurv_trimdec/base"
    violations = route_violations(read(os.path.join(work, "reports", stage, "5_route_drc.rpt")),
                                  read(os.path.join(work, "logs", stage, "5_2_route.log")))
    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        setup, hold = corner_slack(read(os.path.join(work, f"sta_{corner}.log")))
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")


# ROUTED NETLIST
def cells_with_devices(kit_spice):
    """Kit cells whose subcircuit holds at least one device."""
    cells = set()
    current = None
    with open(kit_spice) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xmrcdq":
                cells.add(current)
    return cells


def keep_cells(verilog, keep):
    """The netlist without the instances of kit cells that are not in keep."""
    dropped = {}

    def drop(match):
        if match.group(1) in keep:
            return match.group(0)
        dropped[match.group(1)] = dropped.get(match.group(1), 0) + 1
        return ""

    text = re.sub(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(.*?\);\n?", drop, verilog, flags=re.S | re.M)
    return text, dropped


def routed_spice(verilog_path, kit_spice, output):
    keep = cells_with_devices(kit_spice)
    text, dropped = keep_cells(read(verilog_path), keep)
    try:
        spice = verilog_to_spice.convert(text, verilog_to_spice.kit_pin_orders(kit_spice))
    except ValueError as error:
        fail(str(error))
    body = [line for line in spice.splitlines() if not line.startswith("*")]
    header = [
        "* Trim decoder as routed by the OpenROAD flow, as sky130_fd_sc_hd cells.",
        "* Generated by tools/logic_bench.py routed-spice; tap and fill cells hold no device and are left out.",
    ]
    with open(output, "w") as handle:
        handle.write("\n".join(header + body) + "\n")
    used = {}
    for cell in re.findall(r"\b(sky130_fd_sc_hd__\w+)$", "\n".join(body), re.M):
        used[cell] = used.get(cell, 0) + 1
    for cell in sorted(used):
        print(f"kept {cell} {used[cell]}")
    for cell in sorted(dropped):
        print(f"dropped {cell} {dropped[cell]} (no device)")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("logic", help="self-checking bench on the RTL and the gate-level netlist")
    commands.add_parser("reset", help="reset test behind the pin defaults on both views")
    flow = commands.add_parser("flow-figures", help="route violations and slack of a finished flow")
    flow.add_argument("work", help="WORK_HOME of the flow")
    check = commands.add_parser("routed-check", help="both benches on the routed netlist")
    check.add_argument("netlist")
    check.add_argument("work", help="folder for the logs")
    routed = commands.add_parser("routed-spice", help="SPICE of the routed netlist, device-free cells dropped")
    routed.add_argument("verilog")
    routed.add_argument("kit_spice")
    routed.add_argument("output")
    args = parser.parse_args()

    if args.command == "logic":
        logic_bench()
    elif args.command == "reset":
        reset_bench()
    elif args.command == "flow-figures":
        flow_figures(args.work)
    elif args.command == "routed-check":
        routed_check(args.netlist, args.work)
    else:
        routed_spice(args.verilog, args.kit_spice, args.output)


if __name__ == "__main__":
    main()
