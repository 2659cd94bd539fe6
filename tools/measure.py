"""Figures of the maycurv benches: box-method TC, PSRR at a spot frequency, trim search."""
import math

VREF_TARGET = 0.900  # V
TRIM_CODES = 32
TRIM_MID = 16
TRIM_RATIO = 1.00298  # ladder ratio between adjacent codes


# Device currents of the working state (uA, any corner); the zero-current state fails them.
OPERATING_RANGES = {"ibranch_ua": (2.0, 6.0), "ibias_ua": (0.5, 3.0), "istart_ua": (-0.05, 0.05)}


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def _finite(values, what):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError(f"no {what}")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError(f"{what} holds a value that is not finite")
    return values


def box_tc_ppm(temperatures, voltages, t_low=0.0, t_high=100.0):
    """Box-method TC in ppm/C: (Vmax - Vmin) / (Vmean x (Thigh - Tlow)).

    The sweep must reach both ends of the range; Vmean is taken as the middle of the box.
    """
    temperatures = _finite(temperatures, "temperatures")
    voltages = _finite(voltages, "voltages")
    if len(temperatures) != len(voltages):
        raise MeasureError("temperature and voltage columns differ in length")
    if len(temperatures) < 3:
        raise MeasureError("a TC needs at least three temperatures")
    if min(temperatures) > t_low + 1e-6 or max(temperatures) < t_high - 1e-6:
        raise MeasureError(f"sweep {min(temperatures)}..{max(temperatures)} C does not span {t_low}..{t_high} C")
    inside = [v for t, v in zip(temperatures, voltages) if t_low - 1e-6 <= t <= t_high + 1e-6]
    high, low = max(inside), min(inside)
    if low <= 0:
        raise MeasureError("VREF is not positive over the sweep")
    middle = 0.5 * (high + low)
    return (high - low) / (middle * (t_high - t_low)) * 1e6


def psrr_db_at(frequencies, gains, frequency):
    """PSRR in dB at one frequency, from |VREF/VDD| against frequency, interpolated in log-log."""
    frequencies = _finite(frequencies, "frequencies")
    gains = _finite(gains, "gains")
    if len(frequencies) != len(gains):
        raise MeasureError("frequency and gain columns differ in length")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    if any(gain <= 0 for gain in gains):
        raise MeasureError("a supply gain is not positive")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency} Hz lies outside the sweep")
    for index in range(len(frequencies) - 1):
        f_a, f_b = frequencies[index], frequencies[index + 1]
        if f_a <= frequency <= f_b:
            share = math.log(frequency / f_a) / math.log(f_b / f_a)
            log_gain = math.log10(gains[index]) + share * (math.log10(gains[index + 1]) - math.log10(gains[index]))
            return -20.0 * log_gain
    raise MeasureError("interpolation failed")


def predicted_code(vref_mid, target=VREF_TARGET, ratio=TRIM_RATIO, codes=TRIM_CODES):
    """Code that the ladder's design ratio gives from VREF at mid-code, as a tester's first guess."""
    if not (math.isfinite(vref_mid) and vref_mid > 0):
        raise MeasureError(f"VREF at mid-code is {vref_mid}")
    code = TRIM_MID + round(math.log(target / vref_mid) / math.log(ratio))
    return min(max(code, 0), codes - 1)


def trim_search(vref_of, start, target=VREF_TARGET, codes=TRIM_CODES):
    """Code whose VREF is nearest the target, on a ladder that rises with the code.

    vref_of takes a list of codes and returns their VREF in the same order, so that one
    simulation can measure several codes. The search measures the start code and its two
    neighbours, then walks one code at a time while the nearest code lies at an edge of what
    was measured. On a rising ladder the distance to the target falls and then rises, so a
    nearest code inside the measured run is the nearest of all. Returns (code, vref, visited
    codes in order).
    """
    cache = {}
    visited = []

    def measure(wanted):
        new = [code for code in wanted if 0 <= code < codes and code not in cache]
        if not new:
            return
        values = [float(value) for value in vref_of(new)]
        if len(values) != len(new):
            raise MeasureError(f"asked for {len(new)} codes and got {len(values)} values")
        for code, value in zip(new, values):
            if not math.isfinite(value):
                raise MeasureError(f"VREF at code {code} is not finite")
            cache[code] = value
            visited.append(code)

    start = min(max(int(start), 0), codes - 1)
    measure([start - 1, start, start + 1])
    while True:
        known = sorted(cache)
        best = min(known, key=lambda code: (abs(cache[code] - target), code))
        if best == known[0] and best > 0:
            measure([best - 1])
        elif best == known[-1] and best < codes - 1:
            measure([best + 1])
        else:
            break
    known = sorted(cache)
    for lower, upper in zip(known, known[1:]):
        if cache[upper] < cache[lower]:
            raise MeasureError(f"VREF falls from code {lower} to {upper}; the ladder is not monotonic")
    return best, cache[best], visited


def read_columns(path, columns):
    """Read whitespace-separated numbers, as ngspice's wrdata writes them, into lists."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    values = [float(word) for word in words]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a row of numbers") from None
                if len(values) < columns:
                    raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} expected")
                rows.append(values)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


def operating_faults(figures):
    """Names and values of the operating-point currents that are missing or out of range."""
    faults = []
    for name, (low, high) in OPERATING_RANGES.items():
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            faults.append(f"{name} missing")
        elif not low <= value <= high:
            faults.append(f"{name} {value:.3g} outside {low}..{high}")
    return faults


def read_figures(path):
    """The 'name = number' lines of a log; a name printed twice keeps its last value."""
    figures = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name, value = words[0].strip(), words[1].strip()
        if not name.isidentifier():
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures
