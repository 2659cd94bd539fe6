#!/usr/bin/env python3
"""Output noise of the noise bench grouped by block, from ngspice's per-device shares."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Each device's noise is filed under the first block whose prefix its path starts with.
BLOCKS = [
    ("core_pnp", "onoise_total_q.xdut.xinner.xcore."),
    ("core_res", "onoise_total_r.xdut.xinner.xcore."),
    ("ota_pair", "onoise_total.m.xdut.xinner.xota.xm2."),
    ("ota_pair", "onoise_total.m.xdut.xinner.xota.xm3."),
    ("ota_fold", "onoise_total.m.xdut.xinner.xota.xm4."),
    ("ota_fold", "onoise_total.m.xdut.xinner.xota.xm5."),
    ("ota_res", "onoise_total_r.xdut.xinner.xota."),
    ("ota_other", "onoise_total.m.xdut.xinner.xota."),
    ("bias", "onoise_total.m.xdut.xinner.xbias."),
    ("bias", "onoise_total_r.xdut.xinner.xbias."),
    ("bank", "onoise_total.m.xdut.xinner.xbank."),
    ("bank_res", "onoise_total_r.xdut.xinner.xbank."),
    ("ladder", "onoise_total.m.xdut.xinner.xladder."),
    ("ladder", "onoise_total_r.xdut.xinner.xladder."),
    ("startup", "onoise_total.m.xdut.xinner.xstart."),
    ("startup", "onoise_total_r.xdut.xinner.xstart."),
]
OTHER = "other"
ORDER = ["core_pnp", "core_res", "ota_pair", "ota_fold", "ota_res", "ota_other", "bias", "bank",
         "bank_res", "ladder", "startup", OTHER]

# The bodies of the core's poly resistors must carry at least this share of the output noise
# power (17% before the OTA and bias were made quieter). With the body noise switched off, the
# contact heads alone still give about 1%, so a check on the whole resistor would pass.
CORE_BODY_PREFIX = "onoise_total_r.xdut.xinner.xcore."
CORE_BODY_SUFFIX = ".rbody"
CORE_BODY_MIN_SHARE = 0.05

# Devices whose squared shares miss the total by more than this point to a garbled file.
SUM_TOLERANCE = 0.02


class NoiseError(Exception):
    pass


def read_raw_ascii(path):
    """Names and first-point values of an ngspice ASCII raw file with one point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected 1")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: unreadable variable line '{line}'")
        name = words[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    index += 1 + count
    if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
        raise NoiseError(f"{path}: variable list is cut short")
    words = " ".join(lines[index + 1:]).split()
    if not words:
        raise NoiseError(f"{path}: no values")
    values = words[1:]
    if len(values) != count:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    return dict(zip(names, numbers))


def device_totals(values):
    """Integrated noise of each device, without its parts (.id, .1overf, _thermal and so on)."""
    names = [name for name in values if name.startswith("onoise_total") and name != "onoise_total"]
    known = set(names)
    devices = {}
    for name in names:
        is_part = False
        for position, character in enumerate(name):
            if character in "._" and name[:position] in known:
                is_part = True
                break
        if not is_part:
            devices[name] = values[name]
    return devices


def block_of(name):
    for block, prefix in BLOCKS:
        if name.startswith(prefix):
            return block
    return OTHER


def split(values):
    """Total rms, the rms of each block and that of the core's resistor bodies, in volts."""
    if "onoise_total" not in values:
        raise NoiseError("no onoise_total in the file")
    total = values["onoise_total"]
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"onoise_total is {total}")
    devices = device_totals(values)
    if not devices:
        raise NoiseError("no device shares in the file")
    power = dict.fromkeys(ORDER, 0.0)
    body_power = 0.0
    for name, value in devices.items():
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} is {value}")
        power[block_of(name)] += value * value
        if name.startswith(CORE_BODY_PREFIX) and name.endswith(CORE_BODY_SUFFIX):
            body_power += value * value
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"device shares sum to {summed:.4g} V, total is {total:.4g} V")
    return total, {block: math.sqrt(value) for block, value in power.items()}, math.sqrt(body_power)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit("noise_post: SIGNOFF_DIR is not set")
    try:
        total, blocks, core_body = split(read_raw_ascii(os.path.join(folder, "noise_parts.txt")))
        operating = measure.read_figures(os.path.join(folder, "run.log"))
    except (NoiseError, measure.MeasureError) as error:
        sys.exit(f"noise_post: {error}")

    for block in ORDER:
        print(f"noise_{block}_uv = {blocks[block] * 1e6:.3f}")
    core_body_share = (core_body / total) ** 2
    print(f"core_body_share_pct = {100 * core_body_share:.2f}")

    faults = measure.operating_faults(operating)
    if core_body_share < CORE_BODY_MIN_SHARE:
        faults.append(f"core resistor bodies give {100 * core_body_share:.3g}% of the noise power")
    if faults:
        print("noise_post: " + ", ".join(faults))
        print("noise_rms_uv = 1e6")
        sys.exit(1)


if __name__ == "__main__":
    main()
