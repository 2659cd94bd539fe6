#!/usr/bin/env python3
"""Model bench of maycurv: block benches, the Verilog-A model fitted to them, and the model
against the whole circuit over 0 to 100 C."""
import argparse
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_out  # noqa: E402
import measure  # noqa: E402
import ngspice_run  # noqa: E402
import trim_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "maycurv.osdi")
SOURCE = os.path.join(ROOT, "model", "maycurv.va")
NGSPICE_SECONDS = 600
TEMPERATURES = trim_bench.TEMPERATURES
TREF = 27.0                  # C, reference of every temperature polynomial
KELVIN = 273.15
K_OVER_Q = 8.617333262e-5
SUPPLY_STEP = 0.05           # V either side of the corner's supply


class FitError(ValueError):
    """Bench data that a fit cannot use."""


def fail(message):
    sys.exit(f"model_bench: {message}")


# KIT CARD OF THE PNP UNIT
PNP_SUBCKT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
CARD_NAMES = ("ise", "ne", "nf", "tnf1", "tnf2", "var", "ikf", "tikf1", "xti", "xtb", "eg", "tref")


def evaluate(expression, names):
    """Value of a card expression such as '5.0*( 1+mm_is)' with the given names."""
    text = expression.strip().strip("'{}")
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise FitError(f"cannot read the card expression {expression!r}")
    for word in set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", text)):
        if word not in names:
            raise FitError(f"the card expression {expression!r} needs {word}")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(names)))
    except (ArithmeticError, SyntaxError, TypeError) as error:
        raise FitError(f"cannot evaluate {expression!r}: {error}") from None


def read_card(text, subckt=PNP_SUBCKT):
    """The card parameters of the pnp unit, without mismatch (mm_* = 0)."""
    match = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise FitError(f"{subckt} is not in the kit's bjt models")
    lines = [line for line in match.group(1).splitlines() if not line.lstrip().startswith("*")]
    body = re.sub(r"\n\s*\+", " ", "\n".join(lines))
    names = {"mm_is": 0.0, "mm_bf": 0.0}
    for name, value in re.findall(r"\b(dk\w+)\s*=\s*([-+\d.eE]+)", body):
        names[name] = float(value)
    card = {}
    for name, value in re.findall(r"\b(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[-+\d.eE]+)", body):
        if name.lower() in CARD_NAMES and name.lower() not in card:
            card[name.lower()] = evaluate(value, names)
    missing = [name for name in CARD_NAMES if name not in card]
    if missing:
        raise FitError(f"the card of {subckt} lacks {', '.join(missing)}")
    return card


def kit_card(header):
    try:
        with open(header) as handle:
            includes = re.findall(r"^\.include\s+(\S*models_bjt\S*)", handle.read(), re.M)
    except OSError as error:
        fail(f"cannot read {header}: {error.strerror}")
    if not includes:
        fail(f"{header} includes no bjt models")
    try:
        with open(includes[0].strip("'\"")) as handle:
            return read_card(handle.read())
    except OSError as error:
        fail(f"cannot read {includes[0]}: {error.strerror}")
    except FitError as error:
        fail(str(error))


# GUMMEL-POON UNIT, THE SAME LAW AS THE MODEL'S
def unit_law(card, celsius):
    kelvin = celsius + KELVIN
    nominal = card["tref"] + KELVIN
    dt = celsius - card["tref"]
    vt = K_OVER_Q * kelvin
    factor_log = (kelvin / nominal - 1.0) * card["eg"] / vt + card["xti"] * math.log(kelvin / nominal)
    beta_factor = (kelvin / nominal) ** card["xtb"]
    return {
        "vtf": card["nf"] * (1.0 + card["tnf1"] * dt + card["tnf2"] * dt * dt) * vt,
        "vte": card["ne"] * vt,
        "is_factor": math.exp(factor_log),
        "beta_factor": beta_factor,
        "ise": card["ise"] * math.exp(factor_log / card["ne"]) / beta_factor,
        "ikf": card["ikf"] * (1.0 + card["tikf1"] * dt),
        "var": card["var"],
    }


def unit_currents(law, saturation, beta, vbe):
    """(emitter, collector, base) current of one unit."""
    cbe = saturation * law["is_factor"] * math.expm1(vbe / law["vtf"])
    q1 = 1.0 / (1.0 - vbe / law["var"])
    qb = 0.5 * q1 * (1.0 + math.sqrt(max(1.0 + 4.0 * cbe / law["ikf"], 0.0)))
    collector = cbe / qb
    base = cbe / (beta * law["beta_factor"]) + law["ise"] * math.expm1(vbe / law["vte"])
    return collector + base, collector, base


def unit_vbe(law, saturation, beta, emitter):
    low, high = 0.0, 1.3
    for _ in range(60):
        middle = 0.5 * (low + high)
        if unit_currents(law, saturation, beta, middle)[0] > emitter:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fit_pnp(card, points):
    """IS and BF at the card's tref from (celsius, emitter, vbe, collector, base) points.

    IS comes from the collector current and BF from the base current, the kit's XTI, EG, XTB,
    ISE and NE carry them over temperature. Returns IS, BF and the largest VBE error of the law
    at the measured emitter currents.
    """
    if len(points) < 4:
        raise FitError("the pnp bench gave fewer than four points")
    logs, numerator, denominator, laws = [], 0.0, 0.0, []
    for celsius, emitter, vbe, collector, base in points:
        values = (celsius, emitter, vbe, collector, base)
        if not all(math.isfinite(value) for value in values) or min(emitter, vbe, collector, base) <= 0:
            raise FitError(f"pnp point {values} is not a forward-biased unit")
        law = unit_law(card, celsius)
        q1 = 1.0 / (1.0 - vbe / law["var"])
        cbe = collector * q1
        for _ in range(20):
            cbe = collector * 0.5 * q1 * (1.0 + math.sqrt(1.0 + 4.0 * cbe / law["ikf"]))
        logs.append(math.log(cbe / (law["is_factor"] * math.expm1(vbe / law["vtf"]))))
        slope = cbe / law["beta_factor"]
        weight = 1.0 / base ** 2
        numerator += weight * slope * (base - law["ise"] * math.expm1(vbe / law["vte"]))
        denominator += weight * slope * slope
        laws.append(law)
    saturation = math.exp(sum(logs) / len(logs))
    if numerator <= 0:
        raise FitError("the base currents leave no room for a finite BF")
    beta = denominator / numerator
    error = max(abs(unit_vbe(law, saturation, beta, point[1]) - point[2]) for law, point in zip(laws, points))
    return saturation, beta, error


# RESISTOR STRIPS
def polyfit(x, y, degree):
    """Least-squares polynomial coefficients, constant term first."""
    x, y = [float(v) for v in x], [float(v) for v in y]
    if len(x) != len(y):
        raise FitError("abscissa and ordinate differ in length")
    if len(x) <= degree:
        raise FitError(f"{len(x)} points cannot fix a polynomial of degree {degree}")
    if not all(math.isfinite(v) for v in x + y):
        raise FitError("a fitted value is not finite")
    size = degree + 1
    matrix = [[sum(v ** (i + j) for v in x) for j in range(size)] + [sum(w * v ** i for v, w in zip(x, y))]
              for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise FitError("the points do not fix the polynomial")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                ratio = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - ratio * b for a, b in zip(matrix[row], matrix[column])]
    return [matrix[row][size] / matrix[row][row] for row in range(size)]


def polyval(coefficients, x):
    return sum(c * x ** i for i, c in enumerate(coefficients))


def fit_strip(temperatures, lengths, ohms):
    """Head, body at zero length, body per um (at TREF) and the body's tc1 and tc2.

    ohms holds one list against temperature for each of two drawn lengths. The heads carry no
    TC, so the two lengths split what is fixed from what follows the body.
    """
    if len(lengths) != 2 or len(ohms) != 2 or lengths[0] == lengths[1]:
        raise FitError("a strip fit needs two different lengths")
    shifted = [t - TREF for t in temperatures]
    (a1, b1, c1), (a2, b2, c2) = (polyfit(shifted, column, 2) for column in ohms)
    span = lengths[1] - lengths[0]
    per_um = (a2 - a1) / span
    if per_um <= 0:
        raise FitError("the longer strip is not the larger resistor")
    tc1 = (b2 - b1) / (per_um * span)
    tc2 = (c2 - c1) / (per_um * span)
    if abs(tc1) < 1e-7:
        raise FitError("the body shows no temperature coefficient to split body from heads")
    body0 = b1 / tc1 - per_um * lengths[0]
    head = a1 - body0 - per_um * lengths[0]
    worst = 0.0
    for length, column in zip(lengths, ohms):
        for t, value in zip(shifted, column):
            model = head + (body0 + per_um * length) * (1 + tc1 * t + tc2 * t * t)
            worst = max(worst, abs(model / value - 1))
    return {"head": head, "body0": body0, "body_um": per_um, "tc1": tc1, "tc2": tc2, "error": worst}


# DECKS
def environment():
    env = trim_bench.environment()
    if not os.path.isfile(OSDI):
        fail(f"{OSDI} is missing; run make model")
    if os.path.getmtime(SOURCE) > os.path.getmtime(OSDI):
        fail(f"{OSDI} is older than {SOURCE}; run make model")
    return env


def run_table(env, name, text, columns, rows):
    """Run a deck whose control lines wrdata one row per point into NAME.txt."""
    folder = os.path.abspath(env["SIGNOFF_DIR"])
    table = os.path.join(folder, name + ".txt")
    if os.path.exists(table):
        os.remove(table)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    ngspice_run.run(path, "model_bench", NGSPICE_SECONDS, folder)

    # Under wr_singlescale, wrdata writes one scale column ahead of the vectors.
    try:
        data = measure.read_columns(table, columns + 1)
    except measure.MeasureError as error:
        fail(str(error))
    found = list(zip(*data[1:columns + 1]))
    if len(found) != rows:
        fail(f"{table} holds {len(found)} rows, not {rows}")
    return found


def control(name, vectors, steps):
    lines = ["set num_threads=1", "set appendwrite", "set wr_singlescale", trim_bench.TIGHT,
             f"save {' '.join(vectors)}"]
    for step in steps:
        lines += [*step, "op", f"wrdata {name}.txt {' '.join(vectors)}"]
    return "\n".join([".control", *lines, ".endc", ".end", ""])


# Emitter currents of the pnp bench, per unit (A). Q2 runs near 25 nA, Q1 near 0.2 uA and Q3
# near 0.55 uA.
PNP_CURRENTS = (0.01e-6, 0.02e-6, 0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1.0e-6)
UNIT_LENGTHS = (gen_out.UNIT_L, gen_out.FIXED_TAIL_L)
STEP_LENGTHS = (5.0, 20.0)
STRIP_CURRENT = 1e-6


def device_deck(env):
    lines = ["* maycurv model bench, pnp unit and res_high_po strips",
             f".include {env['SIGNOFF_HEADER']}", "", "* PNP UNITS, BASE AND COLLECTOR AT GROUND"]
    vectors = []
    for index, current in enumerate(PNP_CURRENTS):
        lines += [f"ie{index} 0 e{index} {current:.6g}",
                  f"xq{index} c{index} b{index} e{index} {PNP_SUBCKT}",
                  f"vc{index} c{index} 0 0", f"vb{index} b{index} 0 0"]
        vectors += [f"v(e{index})", f"i(vc{index})", f"i(vb{index})"]
    lines += ["", "* STRIPS"]
    strips = [("2p85", length) for length in UNIT_LENGTHS] + [("5p73", length) for length in STEP_LENGTHS]
    for index, (width, length) in enumerate(strips):
        lines += [f"ir{index} 0 r{index} {STRIP_CURRENT}",
                  f"xr{index} r{index} 0 0 sky130_fd_pr__res_high_po_{width} l={length}"]
        vectors.append(f"v(r{index})")
    steps = [[f"option temp={temperature}"] for temperature in TEMPERATURES]
    return "\n".join([*lines, "", control("devices", vectors, steps)]), len(vectors)


def devices(env, card):
    text, columns = device_deck(env)
    rows = run_table(env, "devices", text, columns, len(TEMPERATURES))
    count = len(PNP_CURRENTS)
    points = []
    for temperature, row in zip(TEMPERATURES, rows):
        for index, current in enumerate(PNP_CURRENTS):
            vbe, collector, base = row[3 * index:3 * index + 3]
            points.append((temperature, current, vbe, collector, base))
    strips = [[row[3 * count + k] / STRIP_CURRENT for row in rows] for k in range(4)]
    try:
        saturation, beta, pnp_error = fit_pnp(card, points)
        unit = fit_strip(TEMPERATURES, UNIT_LENGTHS, strips[:2])
        step = fit_strip(TEMPERATURES, STEP_LENGTHS, strips[2:])
    except FitError as error:
        fail(str(error))
    return {"is": saturation, "bf": beta, "pnp_error": pnp_error, "unit": unit, "step": step}


def model_parameters(card, fitted, vdd, leaves=None):
    unit, step = fitted["unit"], fitted["step"]
    values = {
        "is": fitted["is"], "bf": fitted["bf"], "ise": card["ise"], "ne": card["ne"], "nf": card["nf"],
        "tnf1": card["tnf1"], "tnf2": card["tnf2"], "var": card["var"], "ikf": card["ikf"],
        "tikf1": card["tikf1"], "xti": card["xti"], "xtb": card["xtb"], "eg": card["eg"],
        "tnom": card["tref"],
        "unit_head": unit["head"], "unit_body0": unit["body0"],
        "unit_body_um": unit["body_um"], "step_head": step["head"], "step_body0": step["body0"],
        "step_body_um": step["body_um"], "tc1": unit["tc1"], "tc2": unit["tc2"], "tref": TREF,
        **gen_out.model_ladder(), "vdd_fit": vdd,
    }
    if leaves:
        values.update(leaves)
    return values


def ideal_leaves():
    """Leaf figures of the first model run, which biases the leaf benches: ideal stacks, no offset
    or start-up current and the switch at its design value. Every one is given, so that the fit
    does not depend on the model's defaults, which are written from it."""
    values = {f"{name}{order}": 0.0 for name in ("bank_b", "bank_c", "bank_out", "vos", "istart", "switch")
              for order in range(4)}
    values.update({f"{name}_vdd{order}": 0.0 for name in SUPPLY_FIGURES for order in range(4)})
    values.update(bank_b0=1.0, bank_c0=1.0, bank_out0=1.0, switch0=gen_out.SWITCH_OHM)
    return values


# Operating figures of the model that the leaf benches are biased from.
MODEL_VECTORS = ("v(vref)", "@nmodel[va]", "@nmodel[vb]", "@nmodel[vc]", "@nmodel[vtap]",
                 "@nmodel[i_bank]", "@nmodel[ie1]", "@nmodel[ie3]", "@nmodel[i_nl]", "@nmodel[r_out]")
MODEL_NAMES = ("vref", "va", "vb", "vc", "vtap", "i_bank", "ie1", "ie3", "i_nl", "r_out")


def model_deck(parameters, points, name):
    """The compiled model at each (temperature, supply, code[, PD level]) point, one operating point each."""
    card = [f"+ {key}={value:.12g}" for key, value in parameters.items()]
    pins = []
    for bit in range(5):
        pins += [f"vtrim{bit} trim{bit}_source 0 0", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    steps = []
    for temperature, supply, code, *power_down in points:
        steps += [f"option temp={temperature}", f"alter vdd dc={supply}", f"alter vpd dc={sum(power_down)}"]
        steps += [f"alter vtrim{bit} dc={supply if (int(code) >> bit) & 1 else 0}" for bit in range(5)]
        steps += ["op", f"wrdata {name}.txt {' '.join(MODEL_VECTORS)}"]
    return "\n".join([
        "* maycurv Verilog-A model",
        ".model maycurv_model maycurv", *card, "",
        "vdd vdd 0 1.8", "vpd pd_source 0 0", "rpd pd_source pd 1k", *pins, "cload vref 0 10p",
        "nmodel vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 maycurv_model", "",
        ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set appendwrite", "set wr_singlescale",
        *steps, ".endc", ".end", ""])


def run_model(env, parameters, points, name="model"):
    rows = run_table(env, name, model_deck(parameters, points, name), len(MODEL_VECTORS), len(points))
    return [dict(zip(MODEL_NAMES, row)) for row in rows]


# LEAF BENCHES
# Bank: one copy of the bank's stack (degeneration strips, mirror device and cascode, the sizes
# of stack A in the bank's schematic) for each drain voltage of the bank, A, B, C and VREF, held at the
# model's voltages, with VCP from maycurv_bias and GP servoed so that the stack at VA carries
# the model's branch current, and one tap switch carrying the output current. Which stack feeds
# which node is the model's. Amplifier: maycurv_ota with maycurv_bias and maycurv_startup,
# inputs at the model's tap voltage, servoed so that its output sits on the bank's GP; the
# start-up cell's A pin is held at VA, and a copy of the bank's sense copy feeds its DET pin. The
# two run apart, because one deck with both servos does not converge.
BIAS_PROBE = "m.xbias.xm3.msky130_fd_pr__pfet_01v8"
STACKS = ("a", "b", "c", "out")
BANK_NAMES = ("id_a", "id_b", "id_c", "id_out", "v_switch", "gp", "ibias_bank")
AMPLIFIER_NAMES = ("vos", "istart", "coreok", "ibias_ota")
SERVO_GAIN = 1e9             # V/A; a larger gain stops the first operating point
SWITCH_L = 0.15              # um, the tap switch as tools/gen_out.py draws it
MOS_ATTRS = " ".join(gen_out.MOS_ATTRS.replace("\"'", "'").replace("'\"", "'").split())


BANK_NETLIST = os.path.join(ROOT, "build", "xschem", "maycurv_bank.spice")


def bank_sizes(path=BANK_NETLIST):
    """Stack A's mirror device, cascode and degeneration strips, as the bank's schematic has them."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.startswith("X")]
    except OSError as error:
        fail(f"cannot read the bank's schematic netlist: {error}")

    def device(name):
        found = [fields for fields in lines if fields[0] == name]
        if len(found) != 1:
            fail(f"{path} holds {len(found)} devices {name}")
        values = dict(field.split("=", 1) for field in found[0] if "=" in field)
        try:
            return float(values["W"]), float(values["L"]), int(values["nf"])
        except (KeyError, ValueError):
            fail(f"no W, L and nf on {name} in {path}")

    def strips(prefix):
        found = [fields for fields in lines if re.match(prefix + r"\[\d+\]$", fields[0])]
        models = {fields[4] for fields in found}
        lengths = {fields[5] for fields in found}
        if not found or models != {f"sky130_fd_pr__{gen_out.UNIT_MODEL}"} or lengths != {f"L={gen_out.UNIT_L}"}:
            fail(f"the strips {prefix} in {path} are not the core's unit")
        return len(found)

    return {"mirror": device("XMA"), "cascode": device("XMCA"), "strips": strips("XRA"),
            "sense": device("XMSENSE"), "sense_strips": strips("XRSENSE")}


def mos(name, drain, gate, source, body, kind, width, length, fingers):
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 L={length} W={width} "
            f"nf={fingers} {MOS_ATTRS} mult=1")


def bias_guess(vdd):
    """Guesses that select the working state of the self-biased generator, which also balances at zero current."""
    return (f".nodeset v(vbn)=0.73 v(vbp)={vdd - 1.23:.4f} v(vcp)={vdd - 1.46:.4f} "
            f"v(vcn)=0.96 v(vbpo)={vdd - 1.23:.4f}")


def bank_deck(env, operating):
    vdd = float(env["SIGNOFF_VDD"])
    sizes = bank_sizes()
    devices = []
    for stack in STACKS:
        nets = ["vdd"] + [f"strip{unit}_{stack}" for unit in range(1, sizes["strips"])] + [f"source_{stack}"]
        devices += [f"xstrip{unit + 1}_{stack} {nets[unit + 1]} {nets[unit]} 0 sky130_fd_pr__{gen_out.UNIT_MODEL} "
                    f"L={gen_out.UNIT_L} mult=1" for unit in range(sizes["strips"])]
        devices += [
            mos(f"mirror_{stack}", f"mid_{stack}", "gp", f"source_{stack}", "vdd", "pfet", *sizes["mirror"]),
            mos(f"cascode_{stack}", f"drain_{stack}", "vcp", f"mid_{stack}", "vdd", "pfet", *sizes["cascode"]),
            f"vsense_{stack} drain_{stack} hold_{stack} 0", f"vhold_{stack} hold_{stack} 0 0.6"]
    vectors = [f"i(vsense_{stack})" for stack in STACKS] + ["v(tap)", "v(gp)", f"@{BIAS_PROBE}[id]"]
    steps = [[f"option temp={temperature}", f"alter vdd dc={supply}", f"alter vhold_a dc={point['va']:.9g}",
              f"alter vhold_b dc={point['vb']:.9g}", f"alter vhold_c dc={point['vc']:.9g}",
              f"alter vhold_out dc={point['vref']:.9g}", f"alter viset dc={point['i_bank']:.9g}",
              f"alter iswitch dc={point['i_bank']:.9g}"]
             for temperature, point, supply in operating]
    return "\n".join([
        "* maycurv model bench, bank stacks and tap switch",
        f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", "",
        f"vdd vdd 0 {vdd}", "vpdi pdi 0 0", "epdb pdb 0 vdd 0 1",
        "xbias vdd 0 vbp vbn vcp vcn pdi pdb vbpo maycurv_bias", "", *devices, "",
        "viset iset 0 3.5e-6",
        f"bgp gp 0 v = v(vdd) - 1.22 + {SERVO_GAIN:g}*(i(vsense_a) - v(iset))", "",
        mos("switch", "tap", "vdd", "0", "0", "nfet", gen_out.SWITCH_W, SWITCH_L, gen_out.SWITCH_NF),
        "iswitch 0 tap 3.5e-6", "",
        bias_guess(vdd), f".nodeset v(gp)={vdd - 1.22:.4f}", "",
        "* Under KLU the servo's operating point once failed gmin and source stepping at fast, 100 C",
        "* and 2.03 V, where Sparse 1.3 solved every point.",
        ".options sparse", "",
        control("bank", vectors, steps)]), vectors


def sense_copy(sizes):
    """The start-up's sense copy as the bank's schematic has it, on the OTA's output, drain on DET."""
    count = sizes["sense_strips"]
    nets = ["vdd"] + [f"sense_strip{unit}" for unit in range(1, count)] + ["sense_source"]
    devices = [f"xsense_strip{unit + 1} {nets[unit + 1]} {nets[unit]} 0 sky130_fd_pr__{gen_out.UNIT_MODEL} "
               f"L={gen_out.UNIT_L} mult=1" for unit in range(count)]
    return devices + [mos("sense", "det", "gpo", "sense_source", "vdd", "pfet", *sizes["sense"])]


def amplifier_deck(env, operating, bank_points):
    vdd = float(env["SIGNOFF_VDD"])
    vectors = ["v(ota_vos)", "i(vhold_start)", "v(coreok)", f"@{BIAS_PROBE}[id]"]
    steps = [[f"option temp={temperature}", f"alter vdd dc={supply}", f"alter vtap dc={point['vtap']:.9g}",
              f"alter vgp dc={bank['gp']:.9g}", f"alter vhold_start dc={point['va']:.9g}"]
             for (temperature, point, supply), bank in zip(operating, bank_points)]
    return "\n".join([
        "* maycurv model bench, amplifier, bias and start-up",
        f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", "",
        f"vdd vdd 0 {vdd}", "vpdi pdi 0 0", "epdb pdb 0 vdd 0 1", "",
        "xbias vdd 0 vbp vbn vcp vcn pdi pdb vbpo maycurv_bias",
        "xota vdd 0 tb ta gpo vbpo vbn vcp vcn pdi pdb coreok maycurv_ota",
        "xstart vdd 0 gpo vbp vbn pdi pdb start_a vbpo coreok det maycurv_startup",
        *sense_copy(bank_sizes()),
        "vtap tb 0 0.55", "vgp gp 0 0.58", "eservo ta tb gpo gp 1", "eoffset ota_vos 0 ta tb 1",
        "vhold_start start_a 0 0.6",
        bias_guess(vdd), f".nodeset v(gpo)={vdd - 1.22:.4f} v(coreok)={vdd:.4f}", "",
        "* Under KLU every point of this servo deck fails gmin and source stepping; Sparse 1.3 solves it.",
        ".options sparse", "",
        control("amplifier", vectors, steps)]), vectors


# Ranges of a healthy leaf point; the zero-current state of either generator fails them.
LEAF_RANGES = {"ibias_bank": (0.5e-6, 3e-6), "ibias_ota": (0.5e-6, 3e-6), "vos": (-2e-3, 2e-3),
               "istart": (-50e-9, 50e-9)}


def leaf_faults(point, operating):
    faults = []
    for name, (low, high) in LEAF_RANGES.items():
        if not low <= point[name] <= high:
            faults.append(f"{name} = {point[name]:.4g} outside {low:g}..{high:g}")
    if abs(point["id_a"] / operating["i_bank"] - 1) > 1e-3:
        faults.append(f"the stack at VA carries {point['id_a']:.5g} A, not {operating['i_bank']:.5g} A")
    if point["coreok"] < 0.5 * point["supply"]:
        faults.append("the start-up cell has not released")
    return faults


SUPPLY_FIGURES = ("bank_b", "bank_c", "bank_out", "vos")


def leaves(env, operating_by_temperature):
    """Leaf figures at each temperature, at the corner's supply and SUPPLY_STEP either side."""
    vdd = float(env["SIGNOFF_VDD"])
    operating = [(t, operating_by_temperature[t], vdd + step) for t in TEMPERATURES
                 for step in (0.0, -SUPPLY_STEP, SUPPLY_STEP)]
    text, vectors = bank_deck(env, operating)
    bank = [dict(zip(BANK_NAMES, row)) for row in run_table(env, "bank", text, len(vectors), len(operating))]
    text, vectors = amplifier_deck(env, operating, bank)
    amplifier = run_table(env, "amplifier", text, len(vectors), len(operating))
    points = []
    for (temperature, point, supply), found, row in zip(operating, bank, amplifier):
        found.update(zip(AMPLIFIER_NAMES, row))
        found["supply"] = supply
        found["i_switch"] = point["i_bank"]
        faults = leaf_faults(found, point)
        if faults:
            fail(f"leaf benches at {temperature} C, {supply} V: {'; '.join(faults)}")
        points.append(found)
    return points


def leaf_figures(point):
    return {
        "bank_b": point["id_b"] / point["id_a"], "bank_c": point["id_c"] / point["id_a"],
        "bank_out": point["id_out"] / point["id_a"], "vos": point["vos"], "istart": point["istart"],
        "switch": point["v_switch"] / point["i_switch"],
    }


def leaf_parameters(points):
    """Cubic temperature polynomials of the bank ratios, offset, start-up current and switch,
    and of the supply slopes of the ratios and the offset.

    points holds, for each temperature, the corner's supply and then SUPPLY_STEP below and above.
    """
    if len(points) != 3 * len(TEMPERATURES):
        raise FitError(f"{len(points)} leaf points, not three at each of {len(TEMPERATURES)} temperatures")
    shifted = [t - TREF for t in TEMPERATURES]
    series = [leaf_figures(point) for point in points[0::3]]
    for figures, low, high in zip(series, points[1::3], points[2::3]):
        low, high = leaf_figures(low), leaf_figures(high)
        for name in SUPPLY_FIGURES:
            figures[f"{name}_vdd"] = (high[name] - low[name]) / (2 * SUPPLY_STEP)
    parameters, residuals = {}, {}
    for name in series[0]:
        values = [figures[name] for figures in series]
        coefficients = polyfit(shifted, values, 3)
        for order, value in enumerate(coefficients):
            parameters[f"{name}{order}"] = value
        residuals[name] = max(abs(polyval(coefficients, t) - v) for t, v in zip(shifted, values))
    return parameters, residuals, series


def largest_error(temperatures, model, circuit):
    """Largest |model - circuit| in mV and its temperature."""
    if not (len(temperatures) == len(model) == len(circuit)) or not temperatures:
        raise FitError("model and circuit curves differ in length")
    values = [float(v) for v in list(model) + list(circuit)]
    if not all(math.isfinite(v) for v in values):
        raise FitError("a VREF value is not finite")
    differences = [abs(m - c) * 1e3 for m, c in zip(model, circuit)]
    worst = max(range(len(differences)), key=differences.__getitem__)
    return differences[worst], temperatures[worst]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    env = environment()
    card = kit_card(env["SIGNOFF_HEADER"])

    # TRIM ON THE WHOLE CIRCUIT
    middle, code, _, healthy, nodeset = trim_bench.trim(env)
    if not healthy:
        fail("the whole circuit left its working state during the trim")

    # DEVICES, THEN THE MODEL'S OPERATING POINT FOR THE LEAVES
    fitted = devices(env, card)
    vdd = float(env["SIGNOFF_VDD"])
    first = run_model(env, model_parameters(card, fitted, vdd, ideal_leaves()),
                      [(t, vdd, code) for t in TEMPERATURES], "model_devices")
    operating = dict(zip(TEMPERATURES, first))

    # LEAVES, THEN THE WHOLE MODEL
    leaf_points = leaves(env, operating)
    try:
        fitted_leaves, residuals, series = leaf_parameters(leaf_points)
    except FitError as error:
        fail(str(error))
    parameters = model_parameters(card, fitted, vdd, fitted_leaves)
    with open(os.path.join(env["SIGNOFF_DIR"], "model_parameters.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
                   "code": code, "parameters": parameters}, handle, indent=1)
    model = run_model(env, parameters, [(t, vdd, code) for t in TEMPERATURES])

    # THE MODEL AS SHIPPED
    # A user instantiates the model with nothing on its .model line, so its defaults are run too.
    shipped = run_model(env, {}, [(t, vdd, code) for t in TEMPERATURES], "model_shipped")

    # WHOLE CIRCUIT AT THE SAME CODE
    circuit, swept = trim_bench.sweep(env, f"circuit_code{code:02d}", code, nodeset)
    try:
        error_mv, error_temperature = largest_error(TEMPERATURES, [p["vref"] for p in model], circuit)
        shipped_mv, _ = largest_error(TEMPERATURES, [p["vref"] for p in shipped], circuit)
    except FitError as error:
        fail(str(error))

    for t, point, default, vref in zip(TEMPERATURES, model, shipped, circuit):
        print(f"vref_{t}c_model_v = {point['vref']:.7f}")
        print(f"vref_{t}c_shipped_v = {default['vref']:.7f}")
        print(f"vref_{t}c_circuit_v = {vref:.7f}")
    unit, step = fitted["unit"], fitted["step"]
    figures = {
        "trim_code": code, "ibranch_ua": middle["ibranch_ua"],
        "pnp_is_a": fitted["is"], "pnp_bf": fitted["bf"], "pnp_fit_uv": fitted["pnp_error"] * 1e6,
        "unit_head_ohm": unit["head"], "unit_body_ohm": unit["body0"] + unit["body_um"] * gen_out.UNIT_L,
        "body_tc1_ppm": unit["tc1"] * 1e6, "body_tc2_ppm": unit["tc2"] * 1e6,
        "step_head_ohm": step["head"], "step_body_um_ohm": step["body_um"], "step_tc1_ppm": step["tc1"] * 1e6,
        "strip_fit_ppm": max(unit["error"], step["error"]) * 1e6,
        "bank_b_27c": fitted_leaves["bank_b0"], "bank_c_27c": fitted_leaves["bank_c0"],
        "bank_out_27c": fitted_leaves["bank_out0"], "bank_fit_ppm": max(residuals[name] for name in
                                                                          ("bank_b", "bank_c", "bank_out")) * 1e6,
        "vos_27c_uv": fitted_leaves["vos0"] * 1e6, "vos_fit_uv": residuals["vos"] * 1e6,
        "istart_max_na": max(abs(point["istart"]) for point in series) * 1e9,
        "switch_27c_ohm": fitted_leaves["switch0"],
        "vos_vdd_27c_uv_per_v": fitted_leaves["vos_vdd0"] * 1e6,
        "bank_out_vdd_27c_ppm_per_v": fitted_leaves["bank_out_vdd0"] * 1e6,
        "err_temp_c": error_temperature,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"err_mv = {error_mv if swept else 1000.0:.4f}")
    print(f"shipped_err_mv = {shipped_mv if swept else 1000.0:.4f}")
    if not swept:
        sys.exit(1)


if __name__ == "__main__":
    main()
