"""Shares of the channel's output noise power by block and by device, from ngspice's noise totals."""

import collections
import os
import re
import sys
from pathlib import Path

PARTS = {"1overf", "id", "igb", "rd", "rs", "rg", "igs", "igd", "ibd", "ibs", "corl", "corl_sq"}


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_totals.txt"
    if not path.is_file():
        print(f"noise_shares: {path} is missing", file=sys.stderr)
        return 1
    total = None
    devices = {}
    flicker = 0.0
    for line in path.read_text().splitlines():
        match = re.match(r"onoise_total(?:[._](\S+))? = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
        elif name.split(".")[-1] == "1overf":
            flicker += value**2
        elif name.split(".")[-1] not in PARTS and not name.endswith("_thermal"):
            devices[name] = value**2
    if not total or not devices:
        print("noise_shares: no noise totals in the file", file=sys.stderr)
        return 1

    blocks = collections.Counter()
    for name, power in devices.items():
        parts = name.split(".")
        blocks[parts[2] if len(parts) > 2 else name] += power
    print(f"output_noise_uv = {total * 1e6:.4g}")
    print(f"flicker_share_pct = {100 * flicker / total**2:.3g}")
    for block, power in blocks.most_common():
        print(f"share_{block}_pct = {100 * power / total**2:.3g}")
    for name, power in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        print(f"# {100 * power / total**2:5.1f} %  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
