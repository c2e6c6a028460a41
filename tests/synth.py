"""Waveform files in ngspice's wrdata layout, made from a case description."""

import json
from pathlib import Path

import numpy as np

EDGE = 100e-9
STEP = 0.5e-9


def shaper_pulse(t, t0, amplitude, peaking, baseline):
    x = np.clip((t - t0) / peaking, 0, None)
    return baseline + amplitude * x**3 * np.exp(3 * (1 - x))


def undershoot_lobe(t, t0, depth, centre=400e-9, width=100e-9):
    """A smooth negative lobe of the given depth, well after a 50 ns peak."""
    return depth * np.exp(-0.5 * ((t - t0 - centre) / width) ** 2)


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
    quiet = case.get("quiet_pulse") if charge == 0 else None

    marker = np.clip((t - EDGE) / 1e-9, 0, 1)
    current = sign * charge * 1e-15 * np.exp(-0.5 * ((t - t0) / 1e-9) ** 2) / (np.sqrt(2 * np.pi) * 1e-9)
    shaper = shaper_pulse(t, t0, gain * charge * compression, peaking, baseline)
    shaper -= undershoot_lobe(t, t0, gain * charge * compression * case.get("undershoot_pct", 0) / 100)
    if quiet:
        amplitude_mv, quiet_peaking_ns = quiet
        shaper += shaper_pulse(t, t0, amplitude_mv * 1e-3, quiet_peaking_ns * 1e-9, 0)
    delays = case.get("out_delays_ns", {}).get(f"{charge:g}", [])
    out = logic_pulses(t, [t0 + delay * 1e-9 for delay in delays], 20e-9, vdd)
    if case.get("out_high_from_start"):
        out = np.full_like(t, vdd)

    columns = {"time": t, "v(edge)": marker, "i(vinj)": current, "v(shaper_out)": shaper, "v(out)": out}
    if case["bench"] == "walk":
        columns["v(xdut.avg)"] = np.full_like(t, baseline + case.get("avg_offset_mv", 0) * 1e-3)
        columns["v(thr)"] = np.full_like(t, 0.015)
        columns["v(xdut.arm)"] = np.full_like(t, vdd if case.get("arm_high_at_rest") else 0.0)
        arm = case.get("arm_delays_ns", {}).get(f"{charge:g}", [])
        if arm:
            columns["v(xdut.arm)"] = logic_pulses(t, [t0 + delay * 1e-9 for delay in arm], 40e-9, vdd)
        columns["v(xdut.fire)"] = np.zeros_like(t)
    return columns


def transient(run, vdd):
    """Columns of a run described by its hits and absolute edge times, for the detector benches.

    Each hit is [time_ns, charge_fc]: charge positive for electrons, as the benches count it.
    """
    step = run.get("step_ns", 0.5) * 1e-9
    t = np.arange(0, run["stop_ns"] * 1e-9 + step / 2, step)
    gain = run.get("gain_mv_fc", 5.0) * 1e-3
    baseline = run.get("baseline_v", 0.5)
    columns = {"time": t, "i(vinj)": np.zeros_like(t), "v(shaper_out)": np.full_like(t, baseline)}
    for index, (start_ns, charge) in enumerate(run["hits"]):
        start = start_ns * 1e-9
        columns["v(edge)" if index == 0 else "v(edge2)"] = np.clip((t - start) / 1e-9, 0, 1)
        centre = start + 0.5e-9
        columns["i(vinj)"] += charge * 1e-15 * np.exp(-0.5 * ((t - centre) / 1e-9) ** 2) / (np.sqrt(2 * np.pi) * 1e-9)
        columns["v(shaper_out)"] += shaper_pulse(t, centre, gain * charge, 50e-9, 0)
        columns["v(shaper_out)"] -= undershoot_lobe(t, centre, gain * charge * run.get("undershoot_pct", 0) / 100)
    columns["v(out)"] = logic_pulses(t, [time * 1e-9 for time in run.get("out_ns", [])], run.get("out_width_ns", 20) * 1e-9, vdd)
    for start_ns, stop_ns in run.get("out_high_ns", []):
        columns["v(out)"] = np.maximum(columns["v(out)"], logic_pulses(t, [start_ns * 1e-9], (stop_ns - start_ns) * 1e-9, vdd))
    return columns


def double_hit_runs(case):
    """Runs of two 50 fC hits, one a separation, each with out's pulses given after the first hit."""
    runs = []
    first = EDGE * 1e9
    for separation, delays in case["separations"].items():
        second = first + case.get("second_hit_ns", {}).get(separation, float(separation))
        stop = case.get("stop_ns", {}).get(separation, first + float(separation) + 1000)
        run = {
            "file": f"double_hit_s{separation}.dat",
            "stop_ns": stop,
            "hits": [[first, 50], [second, case.get("second_charge_fc", {}).get(separation, 50)]],
            "out_ns": [first + delay for delay in delays],
            "out_high_ns": [[first + start, first + end] for start, end in case.get("out_high_ns", {}).get(separation, [])],
        }
        runs.append(run)
    return runs


def make(case_path, folder):
    """Writes every file of a case into folder; returns the case."""
    case = json.loads(Path(case_path).read_text())
    runs = case.get("runs", []) + (double_hit_runs(case) if case["bench"] == "double_hit" else [])
    for run in runs:
        write(Path(folder) / run["file"], transient(run, case["vdd"]))
    for charge in case.get("charges", []):
        columns = charge_run(case, charge)
        write(Path(folder) / f"{case['bench']}_q{charge:g}.dat", columns)
    if "noise_density" in case:
        freq = np.logspace(1, 10, 181)
        write(Path(folder) / "noise_spectrum.dat", {"frequency": freq, "onoise_spectrum": np.full_like(freq, case["noise_density"])})
    return case
