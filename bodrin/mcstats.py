"""Mismatch statistics"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(log):
    """Return the figures that a deck printed as name = number."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def sample_number(folder):
    return int(folder.name.rsplit("_", 1)[1])


def statistics(bench_dir, names):
    """Mean, sigma and the extreme samples of each figure over every sample folder."""
    folders = sorted(bench_dir.glob("*_sample_*"), key=sample_number)
    if not folders:
        raise ValueError(f"no sample folders in {bench_dir}")
    samples = [(folder, sample_number(folder), read_figures(folder / "run.log")) for folder in folders]
    rows = []
    for name in names:
        values = []
        for folder, number, figures in samples:
            if name not in figures or not math.isfinite(figures[name]):
                raise ValueError(f"{folder}: no value of {name}")
            values.append((figures[name], number))
        count = len(values)
        mean = sum(value for value, _ in values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value, _ in values) / (count - 1))
        rows.append((name, count, mean, sigma, min(values), max(values)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_dir", type=Path, help="a bench's folder of sample runs")
    parser.add_argument("names", nargs="+", help="figures to summarise")
    args = parser.parse_args(argv)
    try:
        rows = statistics(args.bench_dir, args.names)
    except (OSError, ValueError) as error:
        print(f"mcstats: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<16} {'samples':>7} {'mean':>11} {'sigma':>11} {'least':>20} {'greatest':>20}")
    for name, count, mean, sigma, least, greatest in rows:
        print(f"{name:<16} {count:>7} {mean:>11.5g} {sigma:>11.4g} "
              f"{least[0]:>11.5g} (#{least[1]:>2})  {greatest[0]:>11.5g} (#{greatest[1]:>2})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
