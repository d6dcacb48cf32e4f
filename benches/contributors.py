"""Largest noise contributors of the noise bench."""

import math
import os
import re
import sys

ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19

# Largest mismatch accepted between the device sum and the total output noise
SUM_TOLERANCE = 0.02


def read_height(path):
    """Return the pulse height for 1 fC, in volts."""
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "height_v":
                height = float(value)
                if not math.isfinite(height) or height <= 0:
                    raise ValueError(f"no positive pulse height in {path}")
                return height
    raise ValueError(f"no pulse height in {path}")


def read_spectra(path):
    """Return the frequencies and every output noise density of an ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ASCII raw file")

    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"unreadable variable line in {path}: {line.strip()}")
        names.append(fields[1])

    tokens = " ".join(lines[values + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path} holds {len(tokens)} numbers, not {points} points of {count}")
    columns = [[] for _ in names]
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for column, text in zip(columns, row):
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(f"non-finite value in {path}")
            column.append(value)
    spectra = dict(zip(names, columns))
    if "frequency" not in spectra or "onoise_spectrum" not in spectra:
        raise ValueError(f"{path} has no output noise spectrum")
    return spectra.pop("frequency"), spectra


def integrate(frequency, density):
    """Integrated noise power of a density in V/sqrt(Hz), trapezoidal in frequency."""
    return sum(
        0.5 * (density[i] ** 2 + density[i + 1] ** 2) * (frequency[i + 1] - frequency[i])
        for i in range(len(frequency) - 1)
    )


def devices(spectra):
    """Keep whole devices, dropping the generators listed under a device."""
    names = sorted(name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum")
    return [
        name for name in names
        if not any(name.startswith(other + "_") for other in names if other != name)
    ]


def array_name(name):
    """Name of the array that a repeated instance belongs to: xm1_7 becomes xm1_*."""
    return re.sub(r"_\d+(?=\.|$)", "_*", name)


def largest(frequency, spectra, height, count=5):
    """Return the largest contributions in electrons, largest first, repeated instances summed."""
    powers = {}
    for name in devices(spectra):
        key = array_name(name[len("onoise_"):])
        powers[key] = powers.get(key, 0.0) + integrate(frequency, spectra[name])
    total = integrate(frequency, spectra["onoise_spectrum"])
    if total <= 0 or abs(sum(powers.values()) / total - 1) > SUM_TOLERANCE:
        raise ValueError("device contributions do not add up to the total output noise")
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)
    return [(name, math.sqrt(power) / height * ELECTRONS_PER_FC) for name, power in ranked[:count]]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        height = read_height(os.path.join(folder, "height.txt"))
        frequency, spectra = read_spectra(os.path.join(folder, "spectra.raw"))
        ranked = largest(frequency, spectra, height)
    except (OSError, ValueError) as error:
        print(f"contributors: {error}", file=sys.stderr)
        return 1
    for rank, (name, electrons) in enumerate(ranked, start=1):
        print(f"noise contributor {rank}: {name} {electrons:.0f} e-")
    return 0


if __name__ == "__main__":
    sys.exit(main())
