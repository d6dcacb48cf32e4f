# Device characterization in ngspice

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)

SPECTRUM_HEADER = ["frequency", "onoise_spectrum", "inoise_spectrum"]
OP_FIELDS = ["ids", "gm", "cgs", "cgd", "cgb", "cgsol", "cgdol"]
DONE_MARK = "characterization_done"


class SimulationError(RuntimeError):
    pass


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def strict_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{where}: cannot parse {text!r} as a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: simulator returned {text!r}")
    return value


@dataclass
class Sweep:
    """Bias points of one sg13_lv_pmos at one length, from one ngspice run."""
    L: float
    W: float
    ng: int
    VSD: float
    VSG: np.ndarray
    ID: np.ndarray
    gm: np.ndarray
    Cgs: np.ndarray
    Cgd: np.ndarray
    frequency: np.ndarray
    S_id: np.ndarray
    S_vg: np.ndarray


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the sg13g2 models cannot be found")
    ngspice_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = ngspice_dir / "models" / "cornerMOSlv.lib"
    osdi = [ngspice_dir / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for path in [library, *osdi]:
        if not path.is_file():
            raise SimulationError(f"kit file missing: {path}")
    return library, osdi


def device_deck(library, L, W, ng, VSD, VSG_values, VDD=1.2, temperature=27.0):
    device = "@n.xm1.nsg13_lv_pmos"
    lines = [
        "* sg13_lv_pmos characterization",
        f".lib {library} mos_tt",
        f".temp {temperature}",
        f"vsource s 0 {VDD}",
        f"vgate g 0 dc {VDD - VSG_values[0]:.6f} ac 1",
        f"vdrain dn 0 {VDD - VSD:.6f}",
        "vsense d dn 0",
        "hsense sense 0 vsense 1",
        f"xm1 d g s s sg13_lv_pmos w={W:.6e} l={L:.6e} ng={ng}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, VSG in enumerate(VSG_values):
        lets = [f"let {name}_v = {device}[{name}]" for name in OP_FIELDS]
        values = " ".join(f"$&{name}_v" for name in OP_FIELDS)
        lines += [
            f"alter vgate dc = {VDD - VSG:.6f}",
            "op",
            *lets,
            f'echo "bias_point {index} {VSG:.6f} {values}"',
            # The spectra sit in the plot before the integrated totals
            "noise v(sense) vgate dec 10 1 1e9",
            "setplot previous",
            f"wrdata noise_{index}.dat onoise_spectrum inoise_spectrum",
            "destroy all",
        ]
    lines += [f"echo {DONE_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def write_spiceinit(folder, osdi):
    # Give the osdi paths in full because PDK may name another kit
    text = "".join(f"osdi '{path}'\n" for path in osdi)
    (folder / ".spiceinit").write_text(text)


def run_ngspice(folder, deck_name="deck.sp", timeout=300):
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice not found on PATH")
    try:
        result = subprocess.run(
            [executable, "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        errors = [line.strip() for line in log.splitlines() if "error" in line.lower()]
        detail = f": {errors[0]}" if errors else ""
        raise SimulationError(f"ngspice exited with code {result.returncode} in {folder}{detail}")
    return log


def parse_log(log, count, where):
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise SimulationError(f"{where}: {errors[0]}")
    if DONE_MARK not in log.split():
        raise SimulationError(f"{where}: run ended before its last analysis")

    points = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "bias_point":
            continue
        if len(fields) != 3 + len(OP_FIELDS):
            raise SimulationError(f"{where}: garbled bias line {line.strip()!r}")
        index = int(strict_float(fields[1], where))
        points[index] = [strict_float(text, where) for text in fields[2:]]
    if sorted(points) != list(range(count)):
        raise SimulationError(f"{where}: expected {count} bias points, found {len(points)}")
    return np.array([points[index] for index in range(count)])


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: noise spectrum missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: noise spectrum is empty")
    if lines[0].split() != SPECTRUM_HEADER:
        raise SimulationError(f"{path}: unexpected header {lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise SimulationError(f"{path}:{number}: garbled line {line.strip()!r}")
        rows.append([strict_float(text, f"{path}:{number}") for text in fields])
    if len(rows) < 2:
        raise SimulationError(f"{path}: noise spectrum has no data")
    data = np.array(rows)
    if np.any(data <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: noise spectrum has non-positive or unordered values")
    return data[:, 0], data[:, 1] ** 2, data[:, 2] ** 2


def read_sweep(folder, L, W, ng, VSD, VSG_values):
    folder = Path(folder)
    log_path = folder / "ngspice.log"
    if not log_path.is_file():
        raise SimulationError(f"{log_path}: simulator log missing")
    log = log_path.read_text()
    if not log.strip():
        raise SimulationError(f"{log_path}: simulator log is empty")
    table = parse_log(log, len(VSG_values), str(log_path))
    op = dict(zip(OP_FIELDS, table[:, 1:].T))

    spectra = [read_spectrum(folder / f"noise_{index}.dat") for index in range(len(VSG_values))]
    frequency = spectra[0][0]
    for spectrum in spectra[1:]:
        if spectrum[0].shape != frequency.shape or not np.allclose(spectrum[0], frequency):
            raise SimulationError(f"{folder}: noise spectra have different frequency points")

    # Gate charge to AC ground counts bulk and source overlap with the intrinsic Cgs
    return Sweep(
        L=L, W=W, ng=ng, VSD=VSD, VSG=table[:, 0], ID=op["ids"], gm=op["gm"],
        Cgs=op["cgs"] + op["cgb"] + op["cgsol"], Cgd=op["cgd"] + op["cgdol"],
        frequency=frequency,
        S_id=np.array([spectrum[1] for spectrum in spectra]),
        S_vg=np.array([spectrum[2] for spectrum in spectra]))


def characterize(folder, L, W=20e-6, ng=2, VSD=0.4, VSG_values=None, temperature=27.0):
    if VSG_values is None:
        VSG_values = np.round(np.arange(0.15, 0.901, 0.025), 4)
    library, osdi = kit_models()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_spiceinit(folder, osdi)
    (folder / "deck.sp").write_text(device_deck(library, L, W, ng, VSD, VSG_values, temperature=temperature))
    run_ngspice(folder)
    return read_sweep(folder, L, W, ng, VSD, VSG_values)
