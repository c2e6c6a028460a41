"""Waveform files in ngspice's wrdata layout, made from a case description."""

import json
from pathlib import Path

import numpy as np

EDGE = 100e-9
STEP = 0.5e-9


def shaper_pulse(t, t0, amplitude, peaking, baseline):
    x = np.clip((t - t0) / peaking, 0, None)
    return baseline + amplitude * x**3 * np.exp(3 * (1 - x))


def logic_pulses(t, starts, width, vdd, rise=0.5e-9):
    v = np.zeros_like(t)
    for start in starts:
        up = np.clip((t - start) / rise + 0.5, 0, 1)
        down = np.clip((t - start - width) / rise + 0.5, 0, 1)
        v += vdd * (up - down)
    return v


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def charge_run(case, charge):
    """Columns of one charge's transient as the benches write them."""
    vdd = case["vdd"]
    stop = case.get("stop_ns", 2000) * 1e-9
    t = np.arange(0, stop + STEP / 2, STEP)
    t0 = EDGE + 0.5e-9
    gain = case.get("gain_mv_fc", 5.0) * 1e-3
    compression = case.get("compression", {}).get(f"{charge:g}", 1.0)
    peaking = case.get("peaking_ns", 50) * 1e-9
    baseline = case.get("baseline_v", 0.5)
    sign = case.get("charge_sign", 1)

    marker = np.clip((t - EDGE) / 1e-9, 0, 1)
    current = sign * charge * 1e-15 * np.exp(-0.5 * ((t - t0) / 1e-9) ** 2) / (np.sqrt(2 * np.pi) * 1e-9)
    shaper = shaper_pulse(t, t0, gain * charge * compression, peaking, baseline)
    delays = case.get("out_delays_ns", {}).get(f"{charge:g}", [])
    out = logic_pulses(t, [t0 + delay * 1e-9 for delay in delays], 20e-9, vdd)
    if case.get("out_high_from_start"):
        out = np.full_like(t, vdd)

    columns = {"time": t, "v(edge)": marker, "i(vinj)": current, "v(shaper_out)": shaper, "v(out)": out}
    if case["bench"] == "walk":
        columns["v(xdut.avg)"] = np.full_like(t, baseline)
        columns["v(thr)"] = np.full_like(t, 0.015)
        columns["v(xdut.arm)"] = np.full_like(t, vdd if case.get("arm_high_at_rest") else 0.0)
        columns["v(xdut.fire)"] = np.zeros_like(t)
    return columns


def make(case_path, folder):
    """Writes every file of a case into folder; returns the case."""
    case = json.loads(Path(case_path).read_text())
    for charge in case["charges"]:
        columns = charge_run(case, charge)
        write(Path(folder) / f"{case['bench']}_q{charge:g}.dat", columns)
    if "noise_density" in case:
        freq = np.logspace(1, 10, 181)
        write(Path(folder) / "noise_spectrum.dat", {"frequency": freq, "onoise_spectrum": np.full_like(freq, case["noise_density"])})
    return case
