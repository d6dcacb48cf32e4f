# Noise spectra of ngspice ASCII raw files

import math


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


def whole_devices(spectra):
    """Keep whole devices, dropping the generators listed under a device."""
    names = sorted(name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum")
    return [
        name for name in names
        if not any(name.startswith(other + "_") for other in names if other != name)
    ]
