"""Shares of the channel's output noise power by budget group, by block and by device, with each group's ENC."""

import collections
import fnmatch
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.benches import ChargeRun  # noqa: E402
from measure.figures import ELECTRON_FC, pulse_peak  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

# a device's total is followed by its parts, which must not be summed again
PARTS = {"1overf", "id", "igb", "rd", "rs", "rg", "igs", "igd", "ibd", "ibs", "corl", "corl_sq", "rbdb", "rbpb", "rbpd", "rbps", "rbsb"}

# groups of the ENC budget, first match wins, on block.device
RULES = [
    ("xcore.*", "csa_core"),
    ("xshaper.xmpz*", "rest"),
    ("xshaper.xr1", "r1"),
    ("xshaper.xpt0", "cr_amplifier"),
    ("xshaper.xa0*", "cr_amplifier"),
    ("xshaper.xr0?", "cr_amplifier"),
    ("xshaper.xps0", "cr_amplifier"),
    ("xshaper.xsg0", "cr_amplifier"),
    ("xshaper.*", "after_cr"),
    ("xcsa.xmsk", "fold_sink"),
    ("xcsa.xrsk*", "fold_sink"),
    ("xcsa.xrnf", "fold_sink"),
    ("xcsa.xmcap", "fold_sink"),
    ("xcsa.xmnr", "fold_sink"),
    ("xcsa.xrnr", "fold_sink"),
    ("xcsa.xmpn", "fold_sink"),
    ("xcsa.xmld", "load"),
    ("xcsa.xmlc", "load"),
    ("xcsa.xrp", "load"),
    ("xcsa.xmpcd", "load"),
    ("xcsa.xmncp", "load"),
    ("xcsa.xrncp", "load"),
    ("xcsa.xmpb", "load"),
    ("xcsa.xrpf", "load"),
    ("xcsa.xcpf*", "load"),
    ("xcsa.xrcpf", "load"),
    ("xcsa.xccpf", "load"),
    ("xcsa.xmpd", "load"),
    ("xcsa.xmnd", "load"),
    ("*", "rest"),
]
GROUPS = ["csa_core", "cr_amplifier", "fold_sink", "r1", "load", "after_cr", "rest"]


def group_of(name):
    parts = name.split(".")
    key = ".".join(parts[2:4]) if len(parts) > 3 else name
    for pattern, group in RULES:
        if fnmatch.fnmatchcase(key, pattern):
            return group
    raise MeasureError(f"no group for {name}")


def read_totals(path):
    """Total output noise and each device's noise power (V^2), from ngspice's noise totals."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    total = None
    devices = {}
    flicker = 0.0
    for line in path.read_text().splitlines():
        match = re.match(r"onoise_total(?:[._](\S+))? = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        last = name.split(".")[-1] if name else None
        if name is None:
            total = value
        elif last == "1overf" or last.endswith("_1overf"):
            flicker += value**2
        elif last not in PARTS and not last.endswith("_thermal"):
            devices[name] = value**2
    if not total or not devices:
        raise MeasureError(f"{path}: no noise totals")
    return total, devices, flicker


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        total, devices, flicker = read_totals(folder / "noise_totals.txt")
        run = ChargeRun(folder, "noise", 1, vdd)
        if not run.complete:
            raise MeasureError("the 1 fC run stopped short")
        amplitude, _, _ = pulse_peak(run.t, run.shaper, run.t0)
        if amplitude <= 0:
            raise MeasureError("the 1 fC run gave no positive pulse")
        enc = total / (amplitude / (run.measured_fc / ELECTRON_FC))
        groups = collections.Counter({group: 0.0 for group in GROUPS})
        blocks = collections.Counter()
        for name, power in devices.items():
            groups[group_of(name)] += power
            parts = name.split(".")
            blocks[parts[2] if len(parts) > 2 else name] += power
    except MeasureError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1

    print(f"output_noise_uv = {total * 1e6:.4g}")
    print(f"enc_total_e = {enc:.4g}")
    print(f"flicker_share_pct = {100 * flicker / total**2:.3g}")
    for group in GROUPS:
        share = groups[group] / total**2
        print(f"group_{group}_e = {enc * share**0.5:.4g}")
        print(f"group_{group}_pct = {100 * share:.3g}")
    for block, power in blocks.most_common():
        print(f"share_{block}_pct = {100 * power / total**2:.3g}")
    for name, power in sorted(devices.items(), key=lambda item: -item[1])[:15]:
        print(f"# {100 * power / total**2:5.1f} %  {group_of(name):13s} {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
