import os
import sys
from pathlib import Path

import numpy as np

from .figures import (
    ELECTRON_FC,
    baseline,
    charge_fc,
    crossings,
    edge_time,
    enc_electrons,
    line_fit,
    pulse_peak,
    rising_edges,
    spread,
    undershoot_pct,
)
from .waves import MeasureError, read_wrdata, reached_end

STOP = 2e-6
WALK_STOP = 1e-6
COLUMNS = ["v(edge)", "i(vinj)", "v(shaper_out)", "v(out)"]
PULSE_CHARGES = [0, 10, 25, 50, 75, 100]
CHANNEL_CHARGES = {0: 0, 1.5: 0, 10: 1, 100: 1}
WALK_CHARGES = [0, 1.5, 10, 20, 40, 70, 100]
WALK_TIMED = [10, 20, 40, 70, 100]
REST_COLUMNS = ["v(xdut.avg)", "v(thr)", "v(xdut.arm)", "v(xdut.fire)"]
DOUBLE_HIT_SEPARATIONS_NS = list(range(50, 301, 25))
DOUBLE_HIT_FIRST = 100e-9
DOUBLE_HIT_TAIL = 1e-6
DOUBLE_HIT_CHARGE_FC = 50
UNDERSHOOT_CHARGES = [10, 100]
LEAKAGE_CHARGE = 10
OVERLOAD_STOP = 7.1e-6
STARTUP_STOP = 102e-6
STARTUP_QUIET = (50e-6, 100e-6)
POLARITY_CHARGE_FC = 100

# printed where a run could not give a figure: each fails its row
FAILED = {
    "function_ok": 0,
    "gain_mv_fc": 0,
    "inl_pct": 999,
    "peaking_ns": 999,
    "walk_ns": 999,
    "enc_e": 99999,
    "undershoot_pct": 999,
    "arm_lead_ns": -999,
    "arm_delay_ns": 999,
    "double_hit_ns": 999,
    "leakage_gain_change_pct": 999,
}


def tag(charge):
    return "q" + f"{charge:g}"


def label(charge):
    """A figure name may not hold a dot, so 1.5 fC is labelled q1p5."""
    return tag(charge).replace(".", "p")


class Run:
    """One transient of a bench: injected charge, shaper pulse and out's edges.

    A run that stopped short of its end time keeps complete = False and no
    edges, so every figure that needs it fails instead of reading a part.
    """

    def __init__(self, path, vdd, stop=STOP, columns=COLUMNS):
        data = read_wrdata(path, columns)
        t = data["scale"]
        self.data = data
        self.vdd = vdd
        self.t = t
        self.shaper = data["v(shaper_out)"]
        self.out = data["v(out)"]
        self.complete = reached_end(t, stop)
        self.t0 = float("nan")
        self.measured_fc = float("nan")
        self.edges = np.array([])
        self.out_at_edge = float("nan")
        if not self.complete:
            return
        self.t0 = edge_time(t, data["v(edge)"])
        self.measured_fc = charge_fc(t, data["i(vinj)"])
        self.edges = rising_edges(t, self.out, 0.3 * vdd, 0.7 * vdd) - self.t0
        self.out_at_edge = float(np.interp(self.t0, t, self.out))

    def pulses_ok(self, expected):
        return self.complete and len(self.edges) == expected and self.out_at_edge < 0.3 * self.vdd


class ChargeRun(Run):
    """The run of one charge, from its file BENCH_qCHARGE.dat."""

    def __init__(self, folder, bench, charge, vdd, columns=COLUMNS, stop=STOP):
        self.charge = charge
        super().__init__(Path(folder) / f"{bench}_{tag(charge)}.dat", vdd, stop=stop, columns=columns)


def expected_pulses(charge):
    return 0 if charge < 2 else 1


def linearity(runs, reference):
    """Gain (mV/fC) and INL (share of full scale) of runs whose first is the 0 fC run.

    The 0 fC run has no peak of its own, so it is read at the peaking time of
    the reference charge.
    """
    quiet, loaded = runs[0], runs[1:]
    if quiet.charge != 0:
        raise MeasureError("linearity needs the 0 fC run first")
    peaks = {}
    for run in loaded:
        amplitude, peaking, _ = pulse_peak(run.t, run.shaper, run.t0)
        peaks[run.charge] = (amplitude, peaking)
    if reference not in peaks:
        raise MeasureError(f"no {reference:g} fC run to read the 0 fC run at")

    at = quiet.t0 + peaks[reference][1]
    amplitudes = [float(np.interp(at, quiet.t, quiet.shaper)) - baseline(quiet.t, quiet.shaper, quiet.t0)]
    amplitudes += [peaks[run.charge][0] for run in loaded]
    charges = [0.0] + [run.measured_fc for run in loaded]
    slope, _, inl = line_fit(charges, np.array(amplitudes) * 1e3)
    return slope, inl, peaks


def pulse(folder, vdd):
    runs = [ChargeRun(folder, "pulse", charge, vdd) for charge in PULSE_CHARGES]
    lines = []
    ok = all(run.pulses_ok(expected_pulses(run.charge)) for run in runs)
    lines.append(("pulse_count_ok", int(ok)))
    if not ok:
        return lines + [(name, FAILED[name]) for name in ("gain_mv_fc", "inl_pct", "peaking_ns")]

    slope, inl, peaks = linearity(runs, PULSE_CHARGES[1])
    lines.append(("gain_mv_fc", slope))
    lines.append(("inl_pct", 100 * inl))
    for run in runs[1:]:
        lines.append(("peaking_ns", peaks[run.charge][1] * 1e9))
    for run in runs:
        lines.append((f"charge_{label(run.charge)}_fc", run.measured_fc))
    for run in runs:
        if run.charge in UNDERSHOOT_CHARGES:
            lines.append(("undershoot_pct", undershoot_pct(run.t, run.shaper, run.t0)))
    return lines


def channel(folder, vdd):
    runs = [ChargeRun(folder, "channel", charge, vdd) for charge in CHANNEL_CHARGES]
    lines = [(f"pulses_{label(run.charge)}", len(run.edges) if run.complete else -1) for run in runs]
    ok = all(run.pulses_ok(CHANNEL_CHARGES[run.charge]) for run in runs)
    return lines + [("function_ok", int(ok))]


def walk(folder, vdd):
    runs = [ChargeRun(folder, "walk", charge, vdd, columns=COLUMNS + REST_COLUMNS, stop=WALK_STOP) for charge in WALK_CHARGES]
    timed = [run for run in runs if run.charge in WALK_TIMED]
    first = timed[0]
    lines = [(f"pulses_{label(run.charge)}", len(run.edges) if run.complete else -1) for run in runs]
    lines.append(("function_ok", int(all(run.pulses_ok(expected_pulses(run.charge)) for run in runs))))
    if not all(run.complete for run in runs):
        return lines + [
            ("walk_pulses_ok", 0),
            ("inl_pct", FAILED["inl_pct"]),
            ("walk_ns", FAILED["walk_ns"]),
            ("arm_lead_ns", FAILED["arm_lead_ns"]),
            ("arm_delay_ns", FAILED["arm_delay_ns"]),
        ]

    _, inl, _ = linearity(runs, WALK_TIMED[0])
    lines.append(("inl_pct", 100 * inl))

    before = first.t0 - 1e-9
    rest = {name: float(np.interp(before, first.t, first.data[name])) for name in REST_COLUMNS}
    baseline = float(np.interp(before, first.t, first.shaper))
    threshold = rest["v(thr)"] + rest["v(xdut.avg)"] - baseline
    arm_rest = rest["v(xdut.arm)"]
    fire_rest = rest["v(xdut.fire)"]
    lines += [
        ("baseline_v", baseline),
        ("threshold_above_baseline_mv", threshold * 1e3),
        ("arm_rest_v", arm_rest),
        ("fire_rest_v", fire_rest),
    ]
    quiet = arm_rest < 0.3 * vdd and fire_rest < 0.3 * vdd
    ok = quiet and all(run.pulses_ok(1) for run in timed)
    lines.append(("walk_pulses_ok", int(ok)))
    if not ok:
        return lines + [
            ("walk_ns", FAILED["walk_ns"]),
            ("arm_lead_ns", FAILED["arm_lead_ns"]),
            ("arm_delay_ns", FAILED["arm_delay_ns"]),
        ]
    for run in timed:
        lines.append((f"delay_{label(run.charge)}_ns", run.edges[0] * 1e9))
    lines.append(("walk_ns", spread([run.edges[0] for run in timed]) * 1e9))
    lines.append(("arm_lead_ns", arm_lead(first) * 1e9))
    lines.append(("arm_delay_ns", arm_delay(first) * 1e9))
    return lines


def arm_edge(run):
    """arm's 50 % rising edge after the hit, where arm rises exactly once before out's first edge; else None."""
    if len(run.edges) == 0:
        return None
    arm = rising_edges(run.t, run.data["v(xdut.arm)"], 0.3 * run.vdd, 0.7 * run.vdd) - run.t0
    before = arm[(arm > 0) & (arm <= run.edges[0])]
    return float(before[0]) if len(before) == 1 else None


def arm_lead(run):
    """Time from arm's rising edge to out's, for one run with exactly one out pulse."""
    edge = arm_edge(run)
    if edge is None:
        return FAILED["arm_lead_ns"] * 1e-9
    return float(run.edges[0] - edge)


def arm_delay(run):
    """Time from shaper_out minus avg rising through thr after the hit to arm's rising edge.

    shaper_out minus avg must start below thr at the hit, so that a misplaced
    threshold gives the failing value and not a later crossing.
    """
    edge = arm_edge(run)
    over = run.shaper - run.data["v(xdut.avg)"] - run.data["v(thr)"]
    after = run.t >= run.t0
    rise = crossings(run.t[after], over[after], 0.0, "rise")
    if edge is None or len(rise) == 0 or float(np.interp(run.t0, run.t, over)) >= 0:
        return FAILED["arm_delay_ns"] * 1e-9
    return edge - float(rise[0] - run.t0)


def noise(folder, vdd):
    spectrum = read_wrdata(Path(folder) / "noise_spectrum.dat", ["onoise_spectrum"])
    run = ChargeRun(folder, "noise", 1, vdd)
    if not run.complete:
        return [("enc_e", FAILED["enc_e"])]
    amplitude, peaking, _ = pulse_peak(run.t, run.shaper, run.t0)
    electrons = run.measured_fc / ELECTRON_FC
    if electrons <= 0 or amplitude <= 0:
        raise MeasureError("1 fC run gave no positive pulse")
    enc = enc_electrons(spectrum["scale"], spectrum["onoise_spectrum"], amplitude / electrons)
    return [("gain_1fc_mv", amplitude * 1e3), ("peaking_1fc_ns", peaking * 1e9), ("enc_e", enc)]


def leakage(folder, vdd):
    nominal = Run(Path(folder) / "leakage_nominal.dat", vdd)
    leaky = Run(Path(folder) / f"leakage_{tag(LEAKAGE_CHARGE)}.dat", vdd)
    ok = nominal.pulses_ok(1) and leaky.pulses_ok(1)
    lines = [("leakage_pulses", len(leaky.edges) if leaky.complete else -1), ("leakage_ok", int(ok))]
    if not (nominal.complete and leaky.complete):
        return lines + [("leakage_gain_change_pct", FAILED["leakage_gain_change_pct"])]
    reference, _, base = pulse_peak(nominal.t, nominal.shaper, nominal.t0)
    amplitude, _, leaky_base = pulse_peak(leaky.t, leaky.shaper, leaky.t0)
    if reference <= 0:
        raise MeasureError("nominal run of the leakage bench gave no positive pulse")
    lines.append(("leakage_baseline_shift_mv", (leaky_base - base) * 1e3))
    lines.append(("leakage_gain_change_pct", 100 * (amplitude / reference - 1)))
    return lines


def overload(folder, vdd):
    """A large hit at edge, then a 10 fC hit at edge2: one pulse for each.

    overload_first_pulses counts out's pulses between the two hits, and reads -1
    where the run stopped short or out was already high at the first hit.
    """
    columns = COLUMNS + ["v(edge2)"]
    run = Run(Path(folder) / "overload.dat", vdd, stop=OVERLOAD_STOP, columns=columns)
    if not run.complete:
        return [("overload_first_pulses", -1), ("overload_pulses", -1), ("overload_ok", 0)]
    t2 = edge_time(run.t, run.data["v(edge2)"])
    if t2 <= run.t0:
        raise MeasureError("second hit of the overload bench comes before the first")
    edges = run.edges + run.t0
    first = int(np.count_nonzero((edges > run.t0) & (edges <= t2))) if run.out_at_edge < 0.3 * vdd else -1
    late = edges[edges > t2]
    low_before = float(np.interp(t2, run.t, run.out)) < 0.3 * vdd
    ok = len(late) == 1 and low_before
    lines = [("overload_first_pulses", first), ("overload_pulses", len(late))]
    if ok:
        lines.append(("overload_delay_ns", (late[0] - t2) * 1e9))
    return lines + [("overload_ok", int(ok))]


def polarity(folder, vdd):
    run = Run(Path(folder) / "polarity.dat", vdd)
    if not run.complete:
        return [("polarity_pulses", -1), ("polarity_ok", 0)]
    # the benches count the electrons' charge as positive, so this hit must measure negative
    if not run.measured_fc < -0.5 * POLARITY_CHARGE_FC:
        raise MeasureError(f"polarity bench injected {-run.measured_fc:.3g} fC, expected a positive charge")
    quiet_end = float(run.out[-1]) < 0.3 * vdd
    ok = len(run.edges) == 0 and run.out_at_edge < 0.3 * vdd and quiet_end
    return [("polarity_charge_fc", -run.measured_fc), ("polarity_pulses", len(run.edges)), ("polarity_ok", int(ok))]


def startup(folder, vdd):
    """Supply ramp from zero: out quiet over the quiet window, then exactly one pulse for the hit."""
    run = Run(Path(folder) / "startup.dat", vdd, stop=STARTUP_STOP)
    if not run.complete:
        return [("startup_quiet_edges", -1), ("startup_pulses", -1), ("startup_ok", 0)]
    start, stop = STARTUP_QUIET
    if run.t0 < stop:
        raise MeasureError("start-up hit comes before the end of the quiet window")
    edges = rising_edges(run.t, run.out, 0.3 * vdd, 0.7 * vdd)
    window = (run.t >= start) & (run.t <= stop)
    quiet_edges = int(np.count_nonzero((edges >= start) & (edges <= stop)))
    high = float(np.max(run.out[window])) if np.any(window) else float("inf")
    hit = int(np.count_nonzero(edges > run.t0))
    ok = quiet_edges == 0 and high < 0.3 * vdd and hit == 1
    return [("startup_quiet_edges", quiet_edges), ("startup_quiet_max_v", high), ("startup_pulses", hit), ("startup_ok", int(ok))]


class PairRun(Run):
    """The run of two hits at one separation, from its file double_hit_sSEPARATION.dat."""

    def __init__(self, folder, separation_ns, vdd):
        self.separation = separation_ns * 1e-9
        stop = DOUBLE_HIT_FIRST + self.separation + DOUBLE_HIT_TAIL
        path = Path(folder) / f"double_hit_s{separation_ns}.dat"
        super().__init__(path, vdd, stop=stop, columns=COLUMNS + ["v(edge2)"])
        self.t2 = float("nan")
        if not self.complete:
            return
        self.t2 = edge_time(self.t, self.data["v(edge2)"]) - self.t0
        if abs(self.t2 - self.separation) > 1e-9:
            raise MeasureError(f"{path}: hits {self.t2 * 1e9:.4g} ns apart, expected {separation_ns} ns")
        for start in (self.t0, self.t0 + self.t2):
            window = (self.t >= start - 5e-9) & (self.t <= start + 20e-9)
            charge = charge_fc(self.t[window], self.data["i(vinj)"][window])
            if abs(charge - DOUBLE_HIT_CHARGE_FC) > 0.05 * DOUBLE_HIT_CHARGE_FC:
                raise MeasureError(f"{path}: a hit of {charge:.4g} fC, expected {DOUBLE_HIT_CHARGE_FC} fC")

    def resolved(self):
        """Exactly two out pulses, out low at the first hit, the first pulse after the first hit and the second after the second."""
        return self.pulses_ok(2) and self.edges[0] > 0 and self.edges[1] > self.t2


def double_hit(folder, vdd):
    """Out pulses of two 50 fC hits at each separation, and the least separation resolved from there up.

    A run that is missing, unreadable or cut short counts -1 pulses, fails the
    least separation and counts as a separation with extra pulses.
    """
    counts = {}
    resolved = {}
    for separation in DOUBLE_HIT_SEPARATIONS_NS:
        try:
            run = PairRun(folder, separation, vdd)
        except MeasureError as error:
            print(f"measure: {error}", file=sys.stderr)
            run = None
        good = run is not None and run.complete
        counts[separation] = len(run.edges) if good else -1
        resolved[separation] = good and run.resolved()

    least = FAILED["double_hit_ns"]
    if all(count >= 0 for count in counts.values()):
        for separation in reversed(DOUBLE_HIT_SEPARATIONS_NS):
            if not resolved[separation]:
                break
            least = separation
    extra = sum(1 for count in counts.values() if count < 0 or count > 2)

    lines = [(f"pulses_s{separation}", count) for separation, count in counts.items()]
    return lines + [("double_hit_ns", least), ("double_hit_extra", extra)]


BENCHES = {
    "pulse": pulse,
    "channel": channel,
    "walk": walk,
    "double_hit": double_hit,
    "noise": noise,
    "leakage": leakage,
    "overload": overload,
    "polarity": polarity,
    "startup": startup,
}


def format_lines(lines):
    return "\n".join(f"{name} = {value:.6g}" for name, value in lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("measure: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        print(format_lines(BENCHES[argv[0]](folder, float(vdd))))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0
