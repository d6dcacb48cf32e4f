"""Largest noise contributors of the noise bench."""

import math
import os
import re
import sys
from pathlib import Path

# Share the raw-file reader with the channel model
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bodrin.noise_raw import read_spectra, whole_devices  # noqa: E402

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


def integrate(frequency, density):
    """Integrated noise power of a density in V/sqrt(Hz), trapezoidal in frequency."""
    return sum(
        0.5 * (density[i] ** 2 + density[i + 1] ** 2) * (frequency[i + 1] - frequency[i])
        for i in range(len(frequency) - 1)
    )


def array_name(name):
    """Name of the array that a repeated instance belongs to: xm1_7 becomes xm1_*."""
    return re.sub(r"_\d+(?=\.|$)", "_*", name)


def largest(frequency, spectra, height, count=5):
    """Return the largest contributions in electrons, largest first, repeated instances summed."""
    powers = {}
    for name in whole_devices(spectra):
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
