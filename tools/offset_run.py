#!/usr/bin/env python3
"""VREF shift for 1 mV in series with the OTA's INP, at tt and code 16, on the schematic.

The top cell is copied into build/offset with the source inserted, so the product netlist
is never changed.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "offset")
CELLS = ["maycurv_core", "maycurv_ota", "maycurv_bias", "maycurv_startup", "maycurv_bank", "maycurv_ladder"]
OFFSET_V = 1e-3


def top_with_offset(text, offset):
    pattern = re.compile(r"^(xota VDD VSS )TB( TA .*)$", re.M)
    if len(pattern.findall(text)) != 1:
        sys.exit("offset_run: the OTA instance line of spice/maycurv.spice was not found once")
    text = pattern.sub(r"\1TB_OFFSET\2", text)
    return text.replace(".ends maycurv_inner", f"voffset TB_OFFSET TB {offset}\n.ends maycurv_inner")


def vref(offset):
    with open(os.path.join(ROOT, "spice", "maycurv.spice")) as handle:
        top = top_with_offset(handle.read(), offset)
    top_path = os.path.join(FOLDER, "maycurv_offset.spice")
    with open(top_path, "w") as handle:
        handle.write(top)
    includes = [os.path.join(ROOT, "build", "sim", "tt.spice"), top_path,
                os.path.join(ROOT, "build", "trimdec", "maycurv_trimdec.spice")]
    includes += [os.path.join(ROOT, "build", "xschem", cell + ".spice") for cell in CELLS]
    deck = "* maycurv offset sensitivity\n" + "".join(f".include {path}\n" for path in includes)
    deck += """.include {kit}
vdd vdd 0 1.8
vpd pd_source 0 0
rpd pd_source pd 1k
vtrim4 trim4_source 0 1.8
rtrim4 trim4_source trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
cload vref 0 10p
xdut vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 maycurv
.control
set num_threads=1
op
let vref_v = v(vref)
echo "RESULT vref_v = $&vref_v"
.endc
.end
""".replace("{kit}", os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"))
    path = os.path.join(FOLDER, f"offset_{offset * 1e3:.0f}mv.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=300)
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    match = re.search(r"^RESULT vref_v = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        sys.exit(f"offset_run: ngspice failed; see {path[:-3]}.log")
    return float(match.group(1))


def main():
    os.makedirs(FOLDER, exist_ok=True)
    base = vref(0.0)
    shifted = vref(OFFSET_V)
    print(f"vref_v = {base:.6f}")
    print(f"vref_offset_v = {shifted:.6f}")
    print(f"shift_pct_per_mv = {(shifted / base - 1) * 100:.4f}")


if __name__ == "__main__":
    main()
