"""Largest noise contributors of the noise bench."""

import math
import os
import re
import sys

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19


def read_totals(path):
    """Return the integrated output noise of each generator and the 1 fC height."""
    totals = {}
    height = None
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"unreadable value in {path}: {line.strip()}")
            if not math.isfinite(value):
                raise ValueError(f"non-finite value in {path}: {line.strip()}")
            if name == "height_v":
                height = value
            elif name.startswith("onoise_total_"):
                totals[name[len("onoise_total_"):]] = value
    if height is None or height <= 0:
        raise ValueError(f"no positive pulse height in {path}")
    if not totals:
        raise ValueError(f"no noise contributions in {path}")
    return totals, height


def devices(totals):
    """Keep whole devices, dropping the generators listed under a device."""
    names = sorted(totals)
    return {
        name: totals[name]
        for name in names
        if not any(name.startswith(other + "_") for other in names if other != name)
    }


def largest(totals, height, count=5):
    """Return the largest device contributions in electrons, largest first."""
    ranked = sorted(devices(totals).items(), key=lambda item: item[1], reverse=True)
    return [(name, value / height * ELECTRONS_PER_FC) for name, value in ranked[:count]]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "contributors.txt")
    try:
        totals, height = read_totals(path)
    except (OSError, ValueError) as error:
        print(f"contributors: {error}", file=sys.stderr)
        return 1
    for rank, (name, electrons) in enumerate(largest(totals, height), start=1):
        print(f"noise contributor {rank}: {name} {electrons:.1f} e-")
    return 0


if __name__ == "__main__":
    sys.exit(main())
