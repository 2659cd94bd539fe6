import math
import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

HEALTHY = "ibranch_ua = 3.659\nibias_ua = 0.9227\nistart_ua = 1.449e-11\n"
STUCK = "ibranch_ua = 1e-9\nibias_ua = 1e-9\nistart_ua = 0\n"


# CASE WRITERS
def bow(temperature):
    """Trimmed VREF with a 0.2 mV bow peaking at 50 C."""
    return 0.8998 + 0.2e-3 * (1 - ((temperature - 50) / 50) ** 2)


def write_tc(folder, code=17, curve=bow, tc=2.222, probes=HEALTHY, temperatures=plots.TEMPERATURES):
    os.makedirs(folder, exist_ok=True)
    lines = [probes, f"trim_code = {code}\n"]
    lines += [f"vref_{t}c_code{code}_v = {curve(t):.6f}\n" for t in temperatures]
    lines.append(f"tc_ppm = {tc:.3f}\n")
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.writelines(lines)


def write_codes(folder, ratio=1.003, step_min_pct=0.2979):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "codes_vref.txt"), "w") as handle:
        handle.writelines(f"{code} {0.9 * ratio ** (code - 16):.9g}\n" for code in range(32))
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(HEALTHY + f"step_min_pct = {step_min_pct}\nstep_max_pct = 0.3\n")


def write_psrr(folder, gain_at, log=HEALTHY):
    os.makedirs(folder, exist_ok=True)
    rows = [f" {10 ** (1 + k / 20):.10e}  {gain_at(10 ** (1 + k / 20)):.10e}\n" for k in range(121)]
    with open(os.path.join(folder, "psrr_ac.txt"), "w") as handle:
        handle.writelines(rows)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def write_startup(folder, settle_us=23.4, vref_time_shift=0.0):
    os.makedirs(folder, exist_ok=True)
    rows = []
    for step in range(801):
        time = step * 0.1e-6
        vdd = 1.62 * min(time / 10e-6, 1)
        vref = 0.9 * (1 - math.exp(-max(time - 10e-6, 0) / 3e-6))
        rows.append(f" {time:.10e} {vdd:.10e} {time + vref_time_shift:.10e} {vref:.10e}\n")
    with open(os.path.join(folder, "startup_tran.txt"), "w") as handle:
        handle.writelines(rows)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(HEALTHY + f"vfinal_v = 0.9\nrelease_pct = 62.4\nsettle_us = {settle_us}\n")


def write_loop(folder, pm_deg=65.5, ugf_khz=156.5, rows=None):
    os.makedirs(folder, exist_ok=True)
    if rows is None:
        rows = []
        for k in range(221):
            frequency = 10 ** (-3 + k / 20)
            gain = 1e6 / complex(1, frequency / 0.1) / complex(1, frequency / 300e3)
            degrees = math.degrees(-math.atan(frequency / 0.1) - math.atan(frequency / 300e3))
            rows.append(f" {frequency:.10e} {20 * math.log10(abs(gain)):.10e} {frequency:.10e} {degrees:.10e}\n")
    with open(os.path.join(folder, "loop_ac.txt"), "w") as handle:
        handle.writelines(rows)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(HEALTHY + f"pm_deg = {pm_deg}\nugf_khz = {ugf_khz}\n")


def write_noise(folder, log=HEALTHY + "noise_rms_uv = 187.5\n", rows=None):
    os.makedirs(folder, exist_ok=True)
    if rows is None:
        rows = [f" {10 ** (1 + k / 20):.10e}  {1e-6 / math.sqrt(1 + 10 ** (1 + k / 20) / 1e3):.10e}\n"
                for k in range(101)]
    with open(os.path.join(folder, "noise_density.txt"), "w") as handle:
        handle.writelines(rows)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


# TC CURVES
def test_tc_curve_reads_each_temperature_in_place(tmp_path):
    write_tc(tmp_path, temperatures=list(reversed(plots.TEMPERATURES)))
    temperatures, volts, code, tc = plots.tc_curve(str(tmp_path))
    assert temperatures == plots.TEMPERATURES
    assert volts[0] == pytest.approx(0.8998, abs=1e-6)
    assert volts[5] == pytest.approx(0.9000, abs=1e-6)
    assert volts[7] == pytest.approx(bow(70), abs=1e-6)
    assert code == 17
    assert tc == pytest.approx(2.222)


@pytest.mark.parametrize("case", ["missing_point", "garbled_point", "failed_sweep", "stuck", "two_codes", "no_tc"])
def test_tc_curve_refuses_a_bad_run(tmp_path, case):
    if case == "missing_point":
        write_tc(tmp_path, temperatures=plots.TEMPERATURES[:-1])
    elif case == "failed_sweep":
        write_tc(tmp_path, tc=1000.0)
    elif case == "stuck":
        write_tc(tmp_path, probes=STUCK)
    else:
        write_tc(tmp_path)
        path = tmp_path / "command.log"
        text = path.read_text()
        if case == "garbled_point":
            text = text.replace("vref_40c_code17_v = 0.", "vref_40c_code17_v = 0.9.")
        elif case == "two_codes":
            text = text.replace("vref_40c_code17_v", "vref_40c_code18_v")
        else:
            text = text.replace("tc_ppm", "tc_typ")
        path.write_text(text)
    with pytest.raises(PlotError, match=str(tmp_path)):
        plots.tc_curve(str(tmp_path))


def test_tc_curve_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(PlotError, match="command.log"):
        plots.tc_curve(str(tmp_path / "tt_sample_3"))


def test_worst_takes_the_largest_in_either_order():
    assert plots.worst({1: 2.5, 2: 32.9}) == 2
    assert plots.worst({2: 32.9, 1: 2.5}) == 2
    assert plots.worst({1: -32.9, 2: -2.5}) == 2
    with pytest.raises(PlotError):
        plots.worst({})


# TRIM CODES
def test_codes_curve(tmp_path):
    write_codes(tmp_path)
    codes, volts = plots.codes_curve(str(tmp_path))
    assert codes == list(range(32))
    assert volts[16] == pytest.approx(0.9)
    assert volts[17] / volts[16] == pytest.approx(1.003, abs=1e-7)
    assert volts[0] < volts[31]


def test_codes_curve_refuses_a_code_off_its_working_point(tmp_path):
    write_codes(tmp_path, step_min_pct=-1.0)
    with pytest.raises(PlotError, match="command.log"):
        plots.codes_curve(str(tmp_path))


@pytest.mark.parametrize("case", ["short", "swapped", "garbled", "missing"])
def test_codes_curve_refuses_a_bad_table(tmp_path, case):
    write_codes(tmp_path)
    path = tmp_path / "codes_vref.txt"
    lines = path.read_text().splitlines(keepends=True)
    if case == "short":
        path.write_text("".join(lines[:-1]))
    elif case == "swapped":
        path.write_text("".join(lines[:3] + [lines[4], lines[3]] + lines[5:]))
    elif case == "garbled":
        path.write_text("".join(lines[:5] + ["5 0.8x\n"] + lines[6:]))
    else:
        path.unlink()
    with pytest.raises(PlotError, match="codes_vref.txt"):
        plots.codes_curve(str(tmp_path))


# SUPPLY REJECTION
def test_psrr_curve_spot_values(tmp_path):
    write_psrr(tmp_path, lambda f: 1e-3 * abs(complex(1, f / 1e4)))
    frequencies, psrr, at_1k, at_100k = plots.psrr_curve(str(tmp_path))
    assert frequencies[0] == pytest.approx(10)
    assert psrr[0] == pytest.approx(60.0, abs=0.01)
    assert at_1k == pytest.approx(59.96, abs=0.05)
    assert at_100k == pytest.approx(39.96, abs=0.05)
    write_psrr(tmp_path, lambda f: 2e-3 * abs(complex(1, f / 1e4)))
    assert plots.psrr_curve(str(tmp_path))[2] == pytest.approx(59.96 - 6.02, abs=0.05)


@pytest.mark.parametrize("case", ["stuck", "negative", "garbled", "missing"])
def test_psrr_curve_refuses_a_bad_run(tmp_path, case):
    write_psrr(tmp_path, lambda f: 1e-3, log=STUCK if case == "stuck" else HEALTHY)
    path = tmp_path / "psrr_ac.txt"
    if case == "negative":
        path.write_text(path.read_text().replace("1.0000000000e-03", "-1.0000000000e-03", 1))
    elif case == "garbled":
        path.write_text("10 0.001\n100 x\n")
    elif case == "missing":
        path.unlink()
    with pytest.raises(PlotError, match=str(tmp_path)):
        plots.psrr_curve(str(tmp_path))


# START-UP
def test_startup_curve(tmp_path):
    write_startup(tmp_path)
    times, vdd, vref, settle_us = plots.startup_curve(str(tmp_path))
    assert times[100] == pytest.approx(10e-6)
    assert vdd[50] == pytest.approx(0.81)
    assert vref[-1] == pytest.approx(0.9, rel=1e-6)
    assert vref[100] == pytest.approx(0.0)
    assert settle_us == pytest.approx(23.4)


@pytest.mark.parametrize("case", ["failed", "shifted", "missing_log"])
def test_startup_curve_refuses_a_bad_run(tmp_path, case):
    write_startup(tmp_path, settle_us=999 if case == "failed" else 23.4,
                  vref_time_shift=1e-9 if case == "shifted" else 0.0)
    if case == "missing_log":
        (tmp_path / "run.log").unlink()
    with pytest.raises(PlotError, match=str(tmp_path)):
        plots.startup_curve(str(tmp_path))


# LOOP GAIN
def test_loop_curve(tmp_path):
    write_loop(tmp_path)
    frequencies, gain_db, phase_deg, margin, crossover = plots.loop_curve(str(tmp_path))
    assert gain_db[0] == pytest.approx(120.0, abs=0.01)
    assert phase_deg[0] == pytest.approx(-0.57, abs=0.01)
    assert phase_deg[-1] < -170
    assert margin == pytest.approx(65.5)
    assert crossover == pytest.approx(156.5e3)


@pytest.mark.parametrize("case", ["no_margin", "garbled", "falling"])
def test_loop_curve_refuses_a_bad_run(tmp_path, case):
    rows = None
    if case == "garbled":
        rows = [" 1e-3 120 1e-3 -0.5\n", " 2e-3 120 2e-3 nan?\n"]
    elif case == "falling":
        rows = [" 2e-3 120 2e-3 -0.5\n", " 1e-3 120 1e-3 -0.6\n"]
    write_loop(tmp_path, pm_deg=-999 if case == "no_margin" else 65.5, rows=rows)
    with pytest.raises(PlotError, match=str(tmp_path)):
        plots.loop_curve(str(tmp_path))


# OUTPUT NOISE
def test_noise_curve(tmp_path):
    write_noise(tmp_path)
    frequencies, density, rms = plots.noise_curve(str(tmp_path))
    assert frequencies[0] == pytest.approx(10)
    assert frequencies[-1] == pytest.approx(1e6)
    assert density[0] == pytest.approx(1e-6 / math.sqrt(1.01))
    assert rms == pytest.approx(187.5)


@pytest.mark.parametrize("case", ["stuck", "no_rms", "zero", "falling"])
def test_noise_curve_refuses_a_bad_run(tmp_path, case):
    log = {"stuck": STUCK + "noise_rms_uv = 187.5\n", "no_rms": HEALTHY}.get(case, HEALTHY + "noise_rms_uv = 187.5\n")
    rows = {"zero": [" 10 1e-6\n", " 20 0\n"], "falling": [" 20 1e-6\n", " 10 1e-6\n"]}.get(case)
    write_noise(tmp_path, log=log, rows=rows)
    with pytest.raises(PlotError, match=str(tmp_path)):
        plots.noise_curve(str(tmp_path))


# CORNER NAMES
def test_corner_labels_come_from_the_limits():
    labels = plots.corner_labels()
    assert labels["tt"] == ["tt", "1.80 V", "27 C"]
    assert labels["slow"] == ["ss", "1.62 V", "0 C", "R and C high"]
    assert labels["fast"] == ["ff", "1.98 V", "100 C", "R and C low"]


# WHOLE SET
def write_root(root, samples):
    for corner in plots.CORNERS:
        write_tc(os.path.join(root, "tc", "spec", "tc", corner))
        for seed in range(1, samples + 1):
            write_tc(os.path.join(root, "tc", "spec", "tc", f"{corner}_sample_{seed}"), code=16 + seed,
                     curve=lambda t, seed=seed: 0.9 + seed * 1e-5 * (50 - t), tc=seed * 11.1)
        write_psrr(os.path.join(root, "psrr", "spec", "psrr", f"{corner}_vdd_1.62"),
                   lambda f: 1e-3 * abs(complex(1, f / 1e4)))
    write_codes(os.path.join(root, "codes", "spec", "codes", "tt_temp_27"))
    write_startup(os.path.join(root, "startup", "spec", "startup", "slow"))
    write_loop(os.path.join(root, "loop", "spec", "loop", "tt"))
    for corner in plots.CORNERS:
        write_noise(os.path.join(root, "noise", "spec", "noise", corner))


def run_plots(root, out, samples):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "plots.py"), str(root), str(out),
                           "--samples", str(samples)], capture_output=True, text=True)


def test_whole_set_of_plots(tmp_path):
    write_root(tmp_path / "runs", 2)
    result = run_plots(tmp_path / "runs", tmp_path / "img", 2)
    assert result.returncode == 0, result.stderr
    names = sorted(os.listdir(tmp_path / "img"))
    assert names == ["maycurv_loop.png", "maycurv_noise.png", "maycurv_psrr.png", "maycurv_startup.png",
                     "maycurv_vref_code.png", "maycurv_vref_temperature.png"]
    for name in names:
        assert 10_000 < os.path.getsize(tmp_path / "img" / name) < plots.PNG_LIMIT
    assert str(tmp_path / "runs" / "tc" / "spec" / "tc") in result.stdout


def test_missing_seed_stops_the_plots(tmp_path):
    write_root(tmp_path / "runs", 2)
    result = run_plots(tmp_path / "runs", tmp_path / "img", 3)
    assert result.returncode != 0
    assert str(tmp_path / "runs" / "tc" / "spec" / "tc" / "tt_sample_3") in result.stderr
