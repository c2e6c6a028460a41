import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .figures import line_fit
from .model import OSDI, Parameters, deck_text, format_lines, model_enc, model_noise, run_ngspice, write_card
from .waves import MeasureError

LINEARITY_FC = 100
SWEEP_FC = 300
GAIN_FALLS_PCT = (1, 5, 10)
STRIPS_PF = (5, 10, 15, 20, 25, 30, 35, 40)


PEAK = re.compile(r"^peak (\S+) (\S+)$")
REST = re.compile(r"^rest (\S+)$")


def parse_sweep(text, top):
    """Peaks above rest for every charge of the sweep; a missing or garbled line fails."""
    rest = [float(match.group(1)) for match in map(REST.match, text.splitlines()) if match]
    if len(rest) != 1:
        raise MeasureError("the sweep printed no rest level")
    charges, peaks = [], []
    for line in text.splitlines():
        match = PEAK.match(line)
        if not match:
            continue
        try:
            charges.append(float(match.group(1)))
            peaks.append(float(match.group(2)) - rest[0])
        except ValueError:
            raise MeasureError(f"unparsed sweep line {line!r}") from None
    expected = np.arange(0, top + 1, dtype=float)
    if len(charges) != len(expected) or not np.allclose(charges, expected):
        raise MeasureError(f"the sweep gave {len(charges)} charges, expected {len(expected)}")
    return np.array(charges), np.array(peaks)


def gain_falls(charges, peaks, falls=GAIN_FALLS_PCT):
    """Charge at which the gain (peak over charge) falls by each share, from its value at the smallest charge."""
    positive = charges > 0
    charges, peaks = charges[positive], peaks[positive]
    gain = peaks / charges
    relative = gain / gain[0]
    found = {}
    for fall in falls:
        level = 1 - fall / 100
        below = np.nonzero(relative < level)[0]
        if len(below) == 0 or below[0] == 0:
            found[fall] = None
            continue
        index = below[0]
        x0, x1 = charges[index - 1], charges[index]
        y0, y1 = relative[index - 1], relative[index]
        found[fall] = float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return found


def linearity(parameters, folder, top=SWEEP_FC):
    charges = " ".join(str(charge) for charge in range(top + 1))
    deck = deck_text("sweep.sp", osdi=OSDI, card=write_card(parameters, folder, "linearity"), charges=charges)
    run_ngspice(deck, folder, "linearity", [])
    charges, peaks = parse_sweep((Path(folder) / "linearity.log").read_text(), top)
    inside = charges <= LINEARITY_FC
    slope, _, inl = line_fit(charges[inside], peaks[inside])
    return charges, peaks, slope, inl


def write_csv(path, header, columns):
    rows = np.column_stack(columns)
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def records(parameters_path, folder, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = Parameters.read(parameters_path)
    lines = []

    charges, peaks, slope, inl = linearity(parameters, folder)
    write_csv(folder / "linearity.csv", ["charge_fc", "peak_mv"], [charges, peaks * 1e3])
    lines.append(("gain_mv_fc", slope * 1e3))
    lines.append(("inl_pct", 100 * inl))
    for fall, charge in gain_falls(charges, peaks).items():
        lines.append((f"gain_falls_{fall}pct_fc", charge if charge is not None else float("nan")))

    encs = []
    for strip in STRIPS_PF:
        enc, _, _ = model_enc(parameters, folder, c_det=strip * 1e-12, name=f"strip_{strip}pf")
        encs.append(enc)
        lines.append((f"enc_{strip}pf_e", enc))
    write_csv(folder / "enc_vs_strip.csv", ["strip_pf", "enc_e"], [np.array(STRIPS_PF, dtype=float), np.array(encs)])

    freq, density = model_noise(parameters, folder, "spectrum")
    write_csv(folder / "spectrum.csv", ["frequency_hz", "density_v_rthz"], [freq, density])
    lines.append(("spectrum_points", len(freq)))

    header = f"from the model, parameters of {corner}"
    return header, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records")
    parser.add_argument("parameters")
    parser.add_argument("folder")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    if not OSDI.is_file():
        print(f"records: {OSDI} is missing (make model)", file=sys.stderr)
        return 1
    try:
        header, lines = records(args.parameters, args.folder, args.corner)
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    text = f"# {header}\n{format_lines(lines)}\n"
    (Path(args.folder) / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
