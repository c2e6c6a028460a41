import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.benches import ChargeRun, PULSE_CHARGES, WALK_TIMED  # noqa: E402
from measure.figures import line_fit, pulse_peak  # noqa: E402
from measure.waves import MeasureError, read_wrdata  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff" / "baofe"
CORE = ROOT / "build" / "signoff" / "csa_core"
HOT = ROOT / "build" / "signoff" / "fast_hot"
RECORDS = ROOT / "build" / "records"
DOC = ROOT / "doc"
MODEL_CORNERS = ["tt_1v80_27C", "ss_1v62_85C"]
COLOURS = {"tt_1v80_27C": "k", "ss_1v62_85C": "tab:red", "ss_1v62_m20C": "tab:blue", "ff_1v98_m20C": "tab:green"}


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "baofe.limits.toml").read_text())
    return {corner["name"]: corner["vdd"] for corner in limits["corner"]}


def need(path):
    if not Path(path).exists():
        raise MeasureError(f"{path}: missing; run make signoff and make model-records first")
    return Path(path)


def figures(post_log):
    """Every 'name = value' line of a post or command log, as lists of values."""
    found = {}
    for line in need(post_log).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def read_csv(path):
    with open(need(path)) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise MeasureError(f"{path}: empty")
    return rows


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)


def pulse_plot(vdds):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=False)
    for axis, charge in zip(axes, (10, 100)):
        for corner, vdd in vdds.items():
            run = ChargeRun(need(SIGNOFF / "spec" / "pulse" / corner), "pulse", charge, vdd)
            _, _, base = pulse_peak(run.t, run.shaper, run.t0)
            window = (run.t >= run.t0 - 20e-9) & (run.t <= run.t0 + 400e-9)
            axis.plot((run.t[window] - run.t0) * 1e9, (run.shaper[window] - base) * 1e3, COLOURS[corner], label=corner)
        axis.set_title(f"{charge} fC")
        axis.set_xlabel("time after injection (ns)")
        axis.set_ylabel("shaper_out above rest (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    save(figure, "pulse_corners.png")


def linearity_plot(vdds):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, vdd in vdds.items():
        runs = [ChargeRun(need(SIGNOFF / "spec" / "pulse" / corner), "pulse", charge, vdd) for charge in PULSE_CHARGES]
        charges = [0.0] + [run.measured_fc for run in runs[1:]]
        peaks = [0.0] + [pulse_peak(run.t, run.shaper, run.t0)[0] * 1e3 for run in runs[1:]]
        slope, intercept, _ = line_fit(charges, peaks)
        residual = 100 * (np.array(peaks) - (slope * np.array(charges) + intercept)) / max(peaks)
        top.plot(charges, peaks, "o", color=COLOURS[corner], label=f"{corner}, transistors")
        bottom.plot(charges, residual, "o-", color=COLOURS[corner])
    model = read_csv(RECORDS / "model_tt_1v80_27C" / "records" / "linearity.csv")
    charge = np.array([float(row["charge_fc"]) for row in model])
    peak = np.array([float(row["peak_mv"]) for row in model])
    inside = charge <= 100
    slope, intercept, _ = line_fit(charge[inside], peak[inside])
    top.plot(charge[charge <= 150], peak[charge <= 150], "k--", label="tt_1v80_27C, model")
    bottom.plot(charge[inside], 100 * (peak[inside] - slope * charge[inside] - intercept) / peak[inside].max(), "k--")
    top.set_ylabel("peak (mV)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_xlabel("charge (fC)")
    bottom.set_ylabel("residual (% of 100 fC peak)")
    bottom.grid(alpha=0.3)
    save(figure, "gain_linearity.png")


def enc_plot():
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in MODEL_CORNERS:
        rows = read_csv(RECORDS / f"model_{corner}" / "records" / "enc_vs_strip.csv")
        strips = [float(row["strip_pf"]) for row in rows]
        encs = [float(row["enc_e"]) for row in rows]
        axis.plot(strips, encs, "--", color=COLOURS[corner], label=f"{corner}, model")
        enc = figures(SIGNOFF / "spec" / "noise" / corner / "post.log")["enc_e"][0]
        axis.plot([20], [enc], "o", color=COLOURS[corner], label=f"{corner}, transistors")
    axis.axhline(1500, color="grey", linewidth=0.8)
    axis.set_xlabel("strip capacitance (pF)")
    axis.set_ylabel("ENC (e rms)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "enc_strip.png")


def walk_plot(vdds):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in vdds:
        found = figures(SIGNOFF / "spec" / "walk" / corner / "post.log")
        delays = [found[f"delay_q{charge}_ns"][0] for charge in WALK_TIMED]
        axis.plot(WALK_TIMED, delays, "o-", color=COLOURS[corner], label=corner)
    axis.set_xscale("log")
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("out after injection (ns)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "walk_charge.png")


def spectrum_plot():
    figure, axis = plt.subplots(figsize=(6, 3.5))
    corner = "tt_1v80_27C"
    transistors = read_wrdata(need(RECORDS / f"model_{corner}" / "spec" / "model" / corner / "noise_c20.dat"), ["onoise_spectrum"])
    axis.loglog(transistors["scale"], transistors["onoise_spectrum"] * 1e9, "k", label=f"{corner}, transistors")
    rows = read_csv(RECORDS / f"model_{corner}" / "records" / "spectrum.csv")
    axis.loglog(
        [float(row["frequency_hz"]) for row in rows], [float(row["density_v_rthz"]) * 1e9 for row in rows], "k--", label=f"{corner}, model"
    )
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("shaper_out noise (nV/rtHz)")
    axis.set_ylim(1e-1, 1e5)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise_spectrum.png")


# tables

CORNER_ORDER = ["tt_1v80_27C", "ss_1v62_85C", "ss_1v62_m20C", "ff_1v98_m20C"]
HOT_ORDER = ["ff_1v62_85C", "ff_1v98_85C"]
# signoff names the netlist of a row; in baofe.toml csa_core is extracted and the rest schematic
# and "configured" where a bench holds kit devices of its own, not cells
SOURCES = {
    "baofe.toml": {"schematic": "schematic, csa_core extracted", "configured": "schematic, one pole's devices"},
    "csa_core.toml": {"layout": "extracted"},
    "fast_hot.toml": {"schematic": "schematic, csa_core extracted"},
}


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"{number(row['max'])}{unit} or less"
    return f"{number(row['min'])}{unit} or more"


def spec_rows(config):
    own = tomllib.loads(need(ROOT / "signoff" / config).read_text())
    rows = []
    if "include" in own:
        rows += tomllib.loads(need(ROOT / own["include"]).read_text()).get("spec", [])
    return rows + own.get("spec", [])


def run_values(folder):
    values = {}
    for line in read_csv(Path(folder) / "spec" / "values.csv"):
        values.setdefault(line["row"], []).append(line)
    statuses = {}
    for line in need(Path(folder) / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            statuses[cells[0]] = cells[7]
    return values, statuses


def row_cells(row, found, sources, order=CORNER_ORDER):
    """Per-corner values of one row; a mismatch row gives its range over the samples at tt."""
    cells = {corner: "" for corner in order}
    if not found:
        return cells, ""
    by_corner = {}
    for line in found:
        corner = line["where"].split("_sample_")[0].split(" ")[0]
        by_corner.setdefault(corner, []).append(float(line["value"]))
    for corner, numbers in by_corner.items():
        if corner not in cells:
            raise MeasureError(f"row {row['name']}: unknown corner {corner}")
        low, high = number(min(numbers)), number(max(numbers))
        if row.get("samples"):
            span = f"{low} in every sample" if low == high else f"{low} to {high} over the samples"
            cells[corner] = f"{span} ({len(numbers)})"
        else:
            cells[corner] = low if low == high else f"{low} to {high}"
    names = sorted({sources.get(line["netlist"], line["netlist"]) for line in found})
    return cells, "; ".join(names)


def table_lines(configs, order):
    lines = ["| Row | Limit | " + " | ".join(order) + " | Source | Status |"]
    lines.append("|---|---|" + "---|" * len(order) + "---|---|")
    for config, folder, prefix in configs:
        values, statuses = run_values(folder)
        for row in spec_rows(config):
            cells, source = row_cells(row, values.get(row["name"]), SOURCES[config], order)
            status = statuses.get(row["about"], "not in the run's table")
            name = f"{prefix}{row['about']}"
            lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells[corner] for corner in order) + f" | {source} | {status} |")
    return lines


def results_table(run):
    lines = [f"Run: {run}.", ""]
    lines += table_lines((("baofe.toml", SIGNOFF, ""), ("csa_core.toml", CORE, "csa_core: ")), CORNER_ORDER)
    lines += ["", "Fast transistors at 85 C, with res and cap low (signoff/fast_hot.toml in the same run):", ""]
    lines += table_lines((("fast_hot.toml", HOT, ""),), HOT_ORDER)
    return "\n".join(lines)


MODEL_FIGURES = [
    ("csa_gain_mv_fc", "CSA gain, mV/fC"),
    ("csa_tau_reset_us", "reset, us"),
    ("csa_tau_rise_ns", "rise at 20 pF, ns"),
    ("input_cap_pf", "input capacitance, pF"),
    ("shaper_gain", "shaper gain"),
    ("shaper_tau_zero_us", "pole-zero, us"),
    ("pole_zero_pct", "zero against the CSA's reset, %"),
    ("shaper_tau_cr_ns", "CR pole, ns"),
    ("shaper_amp_f_mhz", "CR amplifier, MHz"),
    ("shaper_amp_q", "CR amplifier Q"),
    ("shaper_tau_ac_us", "coupling, us"),
    ("shaper_tau_rc_ns", "RC poles, ns"),
    ("shaper_swing_v", "output limit, V"),
    ("baseline_v", "rest level, V"),
    ("noise_white_nv", "series white, nV/rtHz"),
    ("noise_late_nv", "later stages at csa_out, nV/rtHz"),
    ("noise_parallel_fa", "parallel, fA/rtHz"),
    ("noise_out_white_nv", "after the CR network, nV/rtHz"),
    ("model_enc_e", "ENC of the model, e"),
    ("model_peak_q10_mv", "model peak at 10 fC, mV"),
    ("transistor_peak_q10_mv", "transistor peak at 10 fC, mV"),
    ("model_peak_q100_mv", "model peak at 100 fC, mV"),
    ("transistor_peak_q100_mv", "transistor peak at 100 fC, mV"),
    ("peak_error_pct", "largest peak error, %"),
]

RECORD_FIGURES = [
    ("gain_mv_fc", "gain over 0 to 100 fC, mV/fC"),
    ("inl_pct", "INL over 0 to 100 fC in 1 fC steps, %"),
    ("gain_falls_1pct_fc", "gain 1 % down at, fC"),
    ("gain_falls_5pct_fc", "gain 5 % down at, fC"),
    ("gain_falls_10pct_fc", "gain 10 % down at, fC"),
    ("enc_5pf_e", "ENC on 5 pF, e"),
    ("enc_20pf_e", "ENC on 20 pF, e"),
    ("enc_40pf_e", "ENC on 40 pF, e"),
]


def model_table(run, records_run):
    lines = [f"Parameters and comparison from the model bench of {run}:", ""]
    lines.append("| Parameter | " + " | ".join(CORNER_ORDER) + " |")
    lines.append("|---|" + "---|" * len(CORNER_ORDER))
    printed = {corner: figures(SIGNOFF / "spec" / "model" / corner / "command.log") for corner in CORNER_ORDER}
    for name, text in MODEL_FIGURES:
        missing = [corner for corner in CORNER_ORDER if name not in printed[corner]]
        if missing:
            raise MeasureError(f"the model bench printed no {name} at {missing}")
        lines.append(f"| {text} | " + " | ".join(number(printed[corner][name][0]) for corner in CORNER_ORDER) + " |")
    lines += ["", f"Records from the model (`make model-records`, which fits the parameters again with the model bench at each corner; {records_run}):", ""]
    lines.append("| Record | " + " | ".join(MODEL_CORNERS) + " |")
    lines.append("|---|" + "---|" * len(MODEL_CORNERS))
    summaries = {corner: figures(RECORDS / f"model_{corner}" / "records" / "summary.txt") for corner in MODEL_CORNERS}
    for name, text in RECORD_FIGURES:
        cells = []
        for corner in MODEL_CORNERS:
            if name not in summaries[corner]:
                raise MeasureError(f"the records of {corner} have no {name}")
            value = summaries[corner][name][0]
            cells.append("not reached" if np.isnan(value) else number(value))
        lines.append(f"| {text} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def fill(path, marker, text):
    """Replace what stands between a file's generated markers."""
    content = need(path).read_text()
    start = re.search(rf"<!-- {marker}: generated by doc/datasheet.py; do not edit by hand -->\n", content)
    end = re.search(rf"<!-- end of {marker} -->", content)
    if not start or not end or end.start() < start.end():
        raise MeasureError(f"{path}: no {marker} markers")
    Path(path).write_text(content[: start.end()] + text + "\n" + content[end.start() :])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("--run", required=True, help="the signoff run, as the tables name it")
    parser.add_argument("--records-run", required=True, help="the run of make model-records, as the model table names it")
    args = parser.parse_args(argv)
    vdds = corners()
    try:
        pulse_plot(vdds)
        linearity_plot(vdds)
        enc_plot()
        walk_plot(vdds)
        spectrum_plot()
        table = results_table(args.run)
        fill(ROOT / "doc" / "datasheet.md", "results", table)
        fill(ROOT / "README.md", "results", table)
        fill(ROOT / "doc" / "datasheet.md", "model", model_table(args.run, args.records_run))
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
