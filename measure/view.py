"""Picture of one channel run: shaper_out and out at 10 and 100 fC, for a first look at the channel."""

import argparse
import sys
import tomllib
from pathlib import Path

from .benches import ChargeRun
from .waves import MeasureError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "baofe.limits.toml"
VIEW_CHARGES = (10, 100)
WINDOW = (-20e-9, 300e-9)


def corner_vdd(corner, limits=LIMITS):
    """Supply of a corner of the locked limits; an unknown corner fails."""
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise MeasureError(f"no corner {corner!r} in {limits}")


def draw(folder, vdd, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [ChargeRun(folder, "channel", charge, vdd) for charge in VIEW_CHARGES]
    for run in runs:
        if not run.complete:
            raise MeasureError(f"{folder}: the {run.charge:g} fC run stopped short")
    figure, axes = plt.subplots(2, len(runs), figsize=(7, 4), sharex=True)
    for column, run in enumerate(runs):
        window = (run.t >= run.t0 + WINDOW[0]) & (run.t <= run.t0 + WINDOW[1])
        time_ns = (run.t[window] - run.t0) * 1e9
        axes[0, column].plot(time_ns, run.shaper[window], "k")
        axes[0, column].set_title(f"{run.charge:g} fC")
        axes[1, column].plot(time_ns, run.out[window], "tab:red")
        axes[1, column].set_xlabel("time after injection (ns)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("shaper_out (V)")
    axes[1, 0].set_ylabel("out (V)")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.view")
    parser.add_argument("runs", help="folder given to signoff sim as --out")
    parser.add_argument("corner")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.runs) / "spec" / "channel" / args.corner
        draw(folder, corner_vdd(args.corner), args.png)
    except MeasureError as error:
        print(f"view: {error}", file=sys.stderr)
        return 1
    print(f"view: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
