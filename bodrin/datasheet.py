# Datasheet writer

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bodrin.ekv import q  # noqa: E402
from bodrin.mcstats import read_figures, sample_number  # noqa: E402
from bodrin.model import LABELS  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CORNER_LABELS = {
    "tt": "tt, 1.20 V, 27 °C",
    "ss_hot": "ss, 1.14 V, 85 °C, wcs",
    "ss_cold": "ss, 1.14 V, −20 °C, wcs",
    "ff_cold": "ff, 1.26 V, −20 °C, bcs",
    "ff_hot": "ff, 1.26 V, 85 °C, bcs",
}
CROSSING_CONFIG = Path(__file__).resolve().parents[1] / "benches" / "crossings.toml"
CROSSINGS = tuple(corner["name"] for corner in tomllib.loads(CROSSING_CONFIG.read_text())["corner"])
CROSSING_FIGURES = (
    ("noise", "enc_e", "ENC (e-)", ".0f"),
    ("pulse", "gain_mv_fc", "Gain (mV/fC)", ".1f"),
    ("pulse", "peaking_ns", "Peaking (ns)", ".1f"),
    ("linearity", "inl_pct", "INL (%)", ".2f"),
    ("recovery", "recovery_us", "Recovery (µs)", ".2f"),
    ("loop_csa", "pm_deg", "CSA PM (°)", ".1f"),
    ("loop_csa", "loopgain_5mhz_db", "CSA loop gain 5 MHz (dB)", ".1f"),
    ("loop_int", "pm1_deg", "integrator1 PM (°)", ".1f"),
    ("loop_int", "pm2_deg", "integrator2 PM (°)", ".1f"),
    ("fast_pulse", "fast_gain_mv_fc", "Fast gain (mV/fC)", ".1f"),
    ("fast_pulse", "fast_peaking_ns", "Fast peaking (ns)", ".1f"),
    ("fast_noise", "fast_enc_e", "Fast ENC (e-)", ".0f"),
    ("timing", "walk_ns", "Walk (ns)", ".1f"),
    ("timing", "jitter_ns", "Jitter, estimate (ns)", ".2f"),
    ("fast_recovery", "fast_recovery_us", "Fast recovery (µs)", ".2f"),
    ("fast_recovery", "false_edges", "False hit edges", ".0f"),
    ("loop_fast", "pm_holder_deg", "Holder PM (°)", ".1f"),
)
FAST_FIGURES = (
    ("fast_pulse", "fast_baseline_v", "Baseline at `fout` (V)", ".3f"),
    ("fast_pulse", "fast_gain_mv_fc", "Gain Gf at 1 fC (mV/fC)", ".1f"),
    ("fast_pulse", "fast_peaking_ns", "Peaking time, 4 fC (ns)", ".1f"),
    ("fast_noise", "fast_enc_e", "ENC, 20 pF (e-)", ".0f"),
    ("fast_noise", "noise_hits_hz", "Noise hits at 1.5 fC, estimate (Hz)", ".1e"),
    ("timing", "walk_ns", "Walk, 2 to 15 fC (ns)", ".1f"),
    ("timing", "jitter_ns", "Jitter at 4 fC, estimate (ns)", ".2f"),
    ("fast_recovery", "fast_recovery_us", "Recovery after 15 fC (µs)", ".2f"),
    ("fast_recovery", "false_edges", "`hit` edges in 5 µs without charge", ".0f"),
    ("fast_leakage", "fast_baseline_fc", "Baseline move, 0 to 50 nA (fC)", ".3f"),
    ("loop_fast", "pm_holder_deg", "Holder loop phase margin (°)", ".1f"),
    ("startup", "fast_startup_us", "Start-up of `fout` (µs)", ".0f"),
)
HIT_LINE = re.compile(r"^hit_(\d+)fc_ns$")
CHARGE_LINE = re.compile(r"^charge\s+([-+0-9.eE]+)\s+fC:\s+height\s+([-+0-9.eE]+)\s+mV\s*$")
PLOT_SIZE = (6.0, 3.6)
PLOT_DPI = 100
GENERATOR = "make datasheet (bodrin/datasheet.py)"


class DatasheetError(RuntimeError):
    pass


@dataclass
class Sources:
    run: Path
    records: Path
    crossings: Path
    areas: Path
    pending: Path


# Reading runs

def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing; the run has no {bench} bench at {corner}")
    return folder


def figures_of(folder, log="run.log"):
    path = folder / log
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = read_figures(path)
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def figure(run, bench, corner, name, log="run.log"):
    figures = figures_of(bench_folder(run, bench, corner), log)
    if name not in figures or not math.isfinite(figures[name]):
        raise DatasheetError(f"{bench} at {corner} printed no {name}")
    return figures[name]


def columns(path, count):
    """Numeric columns of an ngspice wrdata file."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < count or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a waveform")
    return data.T


def charge_heights(log):
    """Charges and pulse heights that the linearity bench printed, in fC and mV."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    pairs = [(float(m.group(1)), float(m.group(2)))
             for m in map(CHARGE_LINE.match, log.read_text().splitlines()) if m]
    if len(pairs) < 3:
        raise DatasheetError(f"{log} holds {len(pairs)} charge lines, too few for a line")
    return np.array(pairs).T


def sample_values(run, bench, name):
    folders = sorted((run / "spec" / bench).glob("tt_sample_*"), key=sample_number)
    if not folders:
        raise DatasheetError(f"the run has no mismatch samples of {bench}")
    values = []
    for folder in folders:
        figures = figures_of(folder)
        if name not in figures:
            raise DatasheetError(f"{folder} printed no {name}")
        values.append(figures[name])
    return np.array(values)


def read_table(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    return "\n".join(lines)


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0]:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_areas(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; make layout-png writes it")
    areas = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        areas[fields[0]] = (float(fields[1]), float(fields[2]))
    return areas


def read_verdict(run):
    """Version and verdict of the sign-off run, from its report."""
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
        return report["version"], report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no version and verdict ({error})") from None


def read_pending(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


# Plots

def save(figure_, path, about):
    figure_.tight_layout()
    figure_.savefig(path, dpi=PLOT_DPI, metadata={"Software": GENERATOR, "Description": about})
    plt.close(figure_)
    print(f"datasheet: wrote {path}")


def finish(figure_, axes, xlabel, ylabel, path, about, legend="best"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3 if len(axes.get_lines()) > 6 else 1, loc=legend)
    save(figure_, path, about)


def plot_waves(waves, path, about):
    """Pulses at out against the time after the charge starts, which every pulse bench puts at 100 ns."""
    figure_, axes = plt.subplots(figsize=PLOT_SIZE)
    for label, wave in waves:
        time, out = columns(wave, 2)[:2]
        axes.plot((time - 100e-9) * 1e9, out * 1e3, label=label)
    axes.set_xlim(-50, 400)
    finish(figure_, axes, "Time after the charge starts (ns)", "out (mV)", path, about)


def plot_pulses(run, path):
    folder = bench_folder(run, "linearity", "tt")
    charges, _ = charge_heights(folder / "run.log")
    waves = [(f"{charge:g} fC", folder / f"wave_{round(charge * 10)}.txt") for charge in charges]
    plot_waves(waves, path, "Shaped pulse for 0.5 to 15 fC at tt, linearity bench")


def plot_corners(run, path):
    waves = [(CORNER_LABELS[corner], bench_folder(run, "pulse", corner) / "pulse.txt") for corner in CORNERS]
    plot_waves(waves, path, "Shaped pulse for 4 fC at the five corners, pulse bench")


def plot_fast_corners(run, path):
    """4 fC pulses at fout, which the fast pulse bench starts at 1.1 us."""
    figure_, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        time, fout = columns(bench_folder(run, "fast_pulse", corner) / "fast_pulse.txt", 2)[:2]
        axes.plot((time - 1100e-9) * 1e9, fout * 1e3, label=CORNER_LABELS[corner])
    axes.set_xlim(-20, 200)
    finish(figure_, axes, "Time after the charge starts (ns)", "fout (mV)", path,
           "Fast pulse for 4 fC at the five corners, fast_pulse bench")


def hit_delays(run, corner):
    """Charges and the times at which hit rose after the charge started, as the timing bench printed them."""
    figures = figures_of(bench_folder(run, "timing", corner))
    pairs = sorted((int(match.group(1)), value) for match, value in
                   ((HIT_LINE.match(name), value) for name, value in figures.items()) if match)
    if len(pairs) < 3:
        raise DatasheetError(f"timing at {corner} printed {len(pairs)} hit times, too few for a walk curve")
    return np.array(pairs, dtype=float).T


def plot_walk(run, path):
    figure_, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        charges, delays = hit_delays(run, corner)
        axes.plot(charges, delays, marker="o", markersize=3, label=CORNER_LABELS[corner])
    finish(figure_, axes, "Charge (fC)", "hit after the charge starts (ns)", path,
           "Time of the hit edge against charge, threshold 1.5 fC above the fast baseline, timing bench")


def plot_linearity(run, path):
    figure_, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        charges, heights = charge_heights(bench_folder(run, "linearity", corner) / "run.log")
        slope, offset = np.polyfit(charges, heights, 1)
        residual = 100 * (heights - (offset + slope * charges)) / heights[-1]
        axes.plot(charges, residual, marker="o", markersize=3, label=CORNER_LABELS[corner])
    axes.axhspan(-2, 2, color="0.9", zorder=0, label="limit ±2 %")
    finish(figure_, axes, "Charge (fC)", "Deviation from the line (% of 15 fC)", path,
           "Deviation of the pulse height from its best-fit line, linearity bench")


def plot_baseline(values, path):
    figure_, axes = plt.subplots(figsize=PLOT_SIZE)
    axes.hist(values, bins=10, color="tab:blue", edgecolor="white")
    axes.set_xlabel("Baseline at out (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{len(values)} samples, mean {values.mean():.1f} mV, sigma {values.std(ddof=1):.2f} mV",
                   fontsize=9)
    save(figure_, path, "Baseline histogram of the mismatch samples at tt, baseline bench")


def plot_bode(run, path):
    figure_, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.0, 4.8), sharex=True)
    for corner in CORNERS:
        frequency, gain, _, phase = columns(bench_folder(run, "loop_csa", corner) / "loop_csa.txt", 4)[:4]
        gain_axes.semilogx(frequency, gain, label=CORNER_LABELS[corner])
        phase_axes.semilogx(frequency, np.unwrap(np.radians(phase)) * 180 / np.pi)
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("Loop gain (dB)")
    gain_axes.grid(alpha=0.3, which="both")
    gain_axes.legend(fontsize=7)
    phase_axes.set_ylabel("Phase (°)")
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.grid(alpha=0.3, which="both")
    save(figure_, path, "CSA loop gain from the loop_csa bench")


def plot_enc(model_curves, points, path):
    figure_, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        cdet, enc = model_curves[corner]
        axes.plot(cdet, enc, label=f"model, {CORNER_LABELS[corner]}", linewidth=2 if corner == "tt" else 1)
    axes.plot([c for c, _ in points], [e for _, e in points], "ko", label="transistors, .noise, tt")
    axes.axhline(900, color="tab:red", linestyle="--", linewidth=0.8, label="limit at 20 pF")
    finish(figure_, axes, "Detector capacitance (pF)", "ENC (e- rms)", path,
           "ENC against detector capacitance, model and noise bench", legend="lower right")


# Tables

def corner_range(values, style):
    low, high = min(values.values()), max(values.values())
    return f"{low:{style}} to {high:{style}}"


def per_corner(run, bench, name, log="run.log"):
    return {corner: figure(run, bench, corner, name, log) for corner in CORNERS}


def pin_table(run):
    in_v = per_corner(run, "csa_dc", "in_v")
    vref_v = per_corner(run, "bias_dc", "vref_v")
    ibias_v = per_corner(run, "bias_dc", "ibias_v")
    base_v = per_corner(run, "pulse", "baseline_v")
    gain = per_corner(run, "pulse", "gain_mv_fc")
    peak_v = {corner: base_v[corner] + 15e-3 * gain[corner] for corner in CORNERS}
    fast_v = per_corner(run, "fast_pulse", "fast_baseline_v")
    vth_v = {corner: fast_v[corner] + 1.5e-3 * value
             for corner, value in per_corner(run, "fast_pulse", "fast_gain_mv_fc").items()}
    rows = [
        ("in", "input", f"{in_v['tt']:.3f} V", f"{corner_range(in_v, '.3f')} V",
         "Strip through its series resistors. Holes arrive here, and the CSA holds it as a virtual ground."),
        ("vref", "output", f"{vref_v['tt']:.3f} V", f"{corner_range(vref_v, '.3f')} V",
         "Strip bias, through the 1.5 MΩ bias resistor, a few mV above in."),
        ("out", "output", f"{base_v['tt']:.3f} V baseline", f"{corner_range(base_v, '.3f')} V baseline, "
         f"{corner_range(peak_v, '.3f')} V at the 15 fC peak", "Rises from its baseline. Load 1 pF."),
        ("fout", "output", f"{fast_v['tt']:.3f} V baseline", f"{corner_range(fast_v, '.3f')} V baseline",
         "Fast pulse, brought out for test. Rises from a baseline held at vbl."),
        ("vth", "input", f"{vth_v['tt']:.3f} V", f"{corner_range(vth_v, '.3f')} V",
         "Threshold of the discriminator, vbl + Qth·Gf from the chip (1.5 fC here)."),
        ("hit", "output", "0 V, vdd while `fout` is above `vth`", "", "CMOS, load 20 fF."),
        ("ibias", "input", f"{ibias_v['tt']:.3f} V", f"{corner_range(ibias_v, '.3f')} V",
         "10 µA reference current into the cell, from a source of 10 MΩ or more."),
        ("vdd", "supply", "1.20 V", "1.14 to 1.26 V", ""),
        ("vss", "supply", "0 V", "", "Substrate and ground."),
    ]
    lines = ["| Pin | Direction | DC level at tt | Over the five corners | Notes |", "|---|---|---|---|---|"]
    lines += [f"| `{pin}` | {direction} | {level} | {span} | {note} |" for pin, direction, level, span, note in rows]
    return "\n".join(lines)


def fast_table(run):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench, name, label, style in FAST_FIGURES:
        cells = [f"{figure(run, bench, corner, name):{style}}" for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def power_table(records):
    folder = records / "power_split-tt" / "spec" / "power_split" / "tt"
    figures = figures_of(folder)
    blocks = [("Bias cell and reference", "bias_mw"), ("CSA, its boosters and follower", "csa_mw"),
              ("integrator1", "integrator1_mw"), ("integrator2 with the vref and vbl buffers", "integrator2_mw"),
              ("Fast shaper, baseline holder and discriminator", "fast_mw")]
    for _, name in blocks + [("", "total_mw")]:
        if name not in figures:
            raise DatasheetError(f"{folder}/run.log printed no {name}")
    lines = ["| Block | Power at tt (mW) |", "|---|---|"]
    lines += [f"| {label} | {figures[name]:.3f} |" for label, name in blocks]
    lines.append(f"| Channel | {figures['total_mw']:.3f} |")
    return "\n".join(lines)


def area_table(areas):
    lines = ["| Cell | Width (µm) | Height (µm) | Area (µm²) |", "|---|---|---|---|"]
    for cell, (width, height) in areas.items():
        lines.append(f"| `{cell}` | {width:.1f} | {height:.1f} | {width * height:.0f} |")
    return "\n".join(lines)


def fallbacks(log):
    """Operating points that ngspice reached only through its transient fallback."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    return log.read_text().count("Transient op started")


# The leakage record reaches this point only through ngspice's transient fallback, with the CSA output at
# the supply, so its figures describe no state of the channel (signoff/pending, records)
NO_OPERATING_POINT = {("ff_hot", "50")}


def leakage_table(records):
    lines = ["| Corner | Leakage (nA) | Baseline (mV) | Gain (mV/fC) | INL (%) |", "|---|---|---|---|---|"]
    notes = []
    for corner in ("tt", "ff_hot"):
        folder = records / f"leakage-{corner}" / "spec" / "leakage" / corner
        figures = figures_of(folder)
        count = fallbacks(folder / "run.log")
        if count:
            notes.append(f"At {corner}, {count} of the record's operating points converged only through ngspice's "
                         "transient fallback, which can leave the CSA at the supply. Its rows there are therefore not all "
                         "measurements: a gain far below the others marks a run with the CSA at the supply.")
        for label in ("0", "5", "50"):
            if (corner, label) in NO_OPERATING_POINT:
                lines.append(f"| {corner} | {label} | not measured, no operating point | | |")
                continue
            names = [f"baseline_{label}na_mv", f"gain_{label}na_mv_fc", f"inl_{label}na_pct"]
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"leakage at {corner} printed no {', '.join(missing)}")
            lines.append(f"| {corner} | {label} | {figures[names[0]]:.1f} | {figures[names[1]]:.2f} | "
                         f"{figures[names[2]]:.2f} |")
    return "\n".join(lines + [""] + notes)


def supply_table(records):
    lines = ["| Corner | out per mV of supply step (mV) | Charge per mV (fC) | ENC per µV/√Hz of supply noise (e-) |",
             "|---|---|---|---|"]
    for corner in ("tt", "ff_hot"):
        figures = figures_of(records / f"supply-{corner}" / "spec" / "supply" / corner)
        names = ["step_out_mv_per_mv", "step_fc_per_mv", "supply_enc_e_per_uv"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"supply at {corner} printed no {', '.join(missing)}")
        lines.append(f"| {corner} | {figures[names[0]]:.3g} | {figures[names[1]]:.3g} | {figures[names[2]]:.3g} |")
    return "\n".join(lines)


def crossing_table(crossings, pending):
    lines = ["| Figure | " + " | ".join(CROSSINGS) + " |", "|---|" + "---|" * len(CROSSINGS)]
    for bench, name, label, style in CROSSING_FIGURES:
        cells = []
        for crossing in CROSSINGS:
            folder = crossings / f"{bench}-{crossing}" / "spec" / bench / crossing
            if fallbacks(folder / "run.log"):
                cells.append("no operating point")
                continue
            cells.append(f"{figure_from(folder, bench, crossing, name):{style}}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    misses = [reason for key, reason in pending if key == "crossings"]
    return "\n".join(lines), misses


def figure_from(folder, bench, corner, name):
    figures = figures_of(folder)
    if name not in figures:
        raise DatasheetError(f"{bench} at {corner} printed no {name}")
    return figures[name]


# Noise model

MODEL_KEYS = ("cdet_pf", "enc_e", "enc_model_e", "enc_noise_e", "terms_e", "gain_mv_fc", "baseline_sigma_mv",
              "sensitivities")
MODEL_TABLE_PF = (5.0, 10.0, 20.0, 30.0, 40.0)
SOURCE_LABELS = {
    "integrator1": "integrator1 op-amp offset",
    "integrator2": "integrator2 op-amp offset",
    "vref_buffer": "vref buffer offset",
    "vbl_buffer": "vbl buffer and follower offset",
    "vref_in": "vref − in, M1 against its replica",
    "mpz": "Mf against the Mpz copies",
    "vbl": "vbl divider ratio",
}


def model_results(run):
    """The model bench's tables at each corner, with the agreement it printed."""
    results = {}
    for corner in CORNERS:
        folder = bench_folder(run, "model", corner)
        path = folder / "model.json"
        try:
            tables = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        missing = [key for key in MODEL_KEYS if key not in tables]
        if missing:
            raise DatasheetError(f"{path} has no {', '.join(missing)}")
        if len(tables["cdet_pf"]) != len(tables["enc_e"]) or len(tables["cdet_pf"]) < 2:
            raise DatasheetError(f"{path}: ENC and CDET lists differ in length or are too short")
        figures = figures_of(folder, "command.log")
        if "enc_error_pct" not in figures:
            raise DatasheetError(f"{folder / 'command.log'} has no enc_error_pct")
        tables["enc_error_pct"] = figures["enc_error_pct"]
        results[corner] = tables
    return results


def model_curves(model):
    return {corner: (np.array(tables["cdet_pf"], dtype=float), np.array(tables["enc_e"], dtype=float))
            for corner, tables in model.items()}


def model_section(model, curves):
    """Tables of the model bench: ENC against CDET, its terms at 20 pF, gain and baseline spread."""
    lines = [
        "From the `model` bench of the sign-off run, which simulates the blocks at each corner, sums the ENC terms",
        "with weights from the channel's own transfer function, and compares the sum with the channel's `.noise`",
        "in the same run.",
        "",
        "| Corner | " + " | ".join(f"{cdet:.0f} pF" for cdet in MODEL_TABLE_PF)
        + " | Model, 20 pF | .noise, 20 pF | Error (%) |",
        "|---|" + "---|" * (len(MODEL_TABLE_PF) + 3),
    ]
    for corner, tables in model.items():
        cdet, enc = curves[corner]
        cells = [f"{np.interp(point, cdet, enc):.0f}" for point in MODEL_TABLE_PF]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {tables['enc_model_e']:.1f} | "
                     f"{tables['enc_noise_e']:.1f} | {tables['enc_error_pct']:.1f} |")

    # ENC terms at 20 pF, largest at tt first
    order = sorted(model["tt"]["terms_e"], key=lambda name: -model["tt"]["terms_e"][name])
    lines += ["", "ENC terms at 20 pF (e- rms), which add in quadrature:", "",
              "| Term | " + " | ".join(model) + " |", "|---|" + "---|" * len(model)]
    for name in order:
        cells = [f"{tables['terms_e'].get(name, float('nan')):.0f}" for tables in model.values()]
        lines.append(f"| {LABELS.get(name, name)} | " + " | ".join(cells) + " |")

    # gain and baseline
    gains = {corner: tables["gain_mv_fc"] for corner, tables in model.items()}
    sigmas = {corner: tables["baseline_sigma_mv"] for corner, tables in model.items()}
    lines += ["", "| Figure | " + " | ".join(model) + " | Spread |", "|---|" + "---|" * (len(model) + 1),
              "| Gain (mV/fC) | " + " | ".join(f"{value:.2f}" for value in gains.values())
              + f" | {corner_range(gains, '.2f')} |",
              "| Baseline sigma (mV) | " + " | ".join(f"{value:.2f}" for value in sigmas.values())
              + f" | {corner_range(sigmas, '.2f')} |"]
    sources = model["tt"]["sensitivities"]
    lines += ["", "Baseline offset sources at tt, each with its sensitivity at `out` (V/V, or V/A for the current",
              "between Mf and the Mpz copies) and its sigma (V, or A):", "",
              "| Source | Sensitivity | Sigma of the source | Sigma at out (mV) |", "|---|---|---|---|"]
    for name, source in sources.items():
        lines.append(f"| {SOURCE_LABELS.get(name, name)} | {source['gain']:.4g} | {source['sigma_source']:.3g} | {source['sigma_mv']:.2f} |")
    return "\n".join(lines)


TEMPLATE = """<!-- Generated by {generator} from the runs that each section names. Edit the generator, not this file. -->
# Bodrin channel datasheet

Bodrin is one channel of a multi-channel silicon-strip readout chip in IHP SG13G2, delivered as hard IP. A
charge-sensitive amplifier with a PMOS input and an AC-coupled NMOS input beside it integrates the holes collected
on a DC-coupled strip. A pole-zero-cancelled CR-RC² shaper turns its step into a pulse that rises from a
ground-referenced baseline and peaks about 90 ns after the charge arrives. The channel needs one 1.2 V supply and
one 10 µA reference current, and has no trim.

Unless a section says otherwise, every figure comes from one `signoff run signoff/bodrin.toml`, in which the CSA
core and its feedback are simulated from their extracted layout and every other block from its schematic. The
corners are tt (1.20 V, 27 °C), ss at 1.14 V with wcs passives at 85 °C (ss_hot) and −20 °C (ss_cold), and ff at
1.26 V with bcs passives at −20 °C (ff_cold) and 85 °C (ff_hot). The bench detector is 20 pF with a 1.5 MΩ bias
resistor, 5 nA of leakage and 69.7 Ω of strip, cable and interconnect in series. The `pulse` bench injects its
4 fC in 0.5 ns (0.2 ns edges, 0.3 ns flat) and the other pulse benches their charge in 10 ns (1 ns edges). The
peaking time is timed from the start of a charge of at most 1 ns, and a longer collection delays the peak by about
half its length.

## Pins

Levels from the `csa_dc`, `bias_dc`, `pulse` and `fast_pulse` benches of the sign-off run.

{pins}

## Supply and bias

| Item | Value |
|---|---|
| Supply `vdd` | 1.14 to 1.26 V |
| Temperature | −20 to 85 °C |
| Reference current `ibias` | 10 µA |
| Power at tt (`power` bench) | {power_tt:.2f} mW |

The split by block comes from the `power_split` record at tt (`make records`), in which each block has its own
supply branch.

{power}

## Performance

The specification table of the sign-off run (its `spec/table.md`, signoff {version}, verdict SIGNOFF
{verdict}). Where lists the corner of the worst figure, and Least and Greatest span every corner. The Status
column is the sign-off tool's wording for this configuration, in which the CSA core and its feedback are
nevertheless simulated extracted. Rows that are not measured or missed are in the open items below.

{table}

### Shaped pulse

The pulse for 0.5 to 15 fC at tt, from the `linearity` bench, and for 4 fC at the five corners, from the `pulse`
bench.

![Shaped pulse for 0.5 to 15 fC at tt](datasheet/pulses_tt.png)

![Shaped pulse for 4 fC at the five corners](datasheet/pulse_corners.png)

### Linearity

The deviation of each pulse height from the best-fit line through 0.5 to 15 fC, as a share of the 15 fC height,
from the `linearity` bench at the five corners.

![Linearity](datasheet/linearity.png)

### Noise against detector capacitance

The lines are the noise model of the `model` bench at each corner. The points are the transistor-level `.noise`
of the `noise` bench at tt: {enc_points}. The 20 pF point is from the sign-off run, the others from the
`noise_cdet` record (`make records`).

![ENC against detector capacitance](datasheet/enc_cdet.png)

### Baseline

The baseline at `out` of {baseline_count} fixed-seed mismatch samples at tt, from the `baseline` bench of the
sign-off run: mean {baseline_mean:.1f} mV, sigma {baseline_sigma:.2f} mV.

![Baseline histogram](datasheet/baseline.png)

### CSA loop

The loop gain of the CSA from the `loop_csa` bench at the five corners.

![CSA loop gain](datasheet/loop_csa.png)

## Fast path

The fast path shapes the CSA's buffered output as CR-RC³ with about 40 ns of peaking time, holds its baseline at
vbl and compares it with `vth` in the discriminator. `hit` rises when `fout` crosses `vth`, so its rising edge
gives the time of the hit, and it falls when `fout` returns below `vth`. You set the threshold as
`vth` = vbl + Qth·Gf, with Gf from the table below at the corner of operation. For Qth = 1.5 fC that is
{vth_step:.0f} mV above the fast baseline at tt. Between channels the threshold spreads by {threshold_sigma:.3f} fC σ
over {threshold_count} fixed-seed mismatch samples at tt (`threshold` bench), with its mean at
{threshold_mean:.2f} fC.

Every figure below is from the sign-off run, at the five corners. The noise-hit rate and the jitter are estimates
from `.noise` at `fout`, because ngspice's transient analysis is noiseless. Their limits, and those of the other
rows, are in the performance table above.

{fast}

![Fast pulse for 4 fC at the five corners](datasheet/fast_corners.png)

The time of the `hit` edge after the charge starts, with the threshold 1.5 fC above the fast baseline, from the
`timing` bench. The spread from 2 to 15 fC is the time walk, which the slow path's amplitude lets the chip
correct.

![Time walk against charge](datasheet/walk.png)

## Noise model

{model}

## Layout

The CSA core and its feedback are drawn in Magic (`make layout`). Their sizes are read from the GDS by
`doc/layout_png.py`.

{areas}

![CSA layout](csa_layout.png)

![Feedback layout](feedback_layout.png)

## Records outside the specification

### Leakage

The `leakage` record (`make records`) steps the detector's leakage current.

{leakage}

### Supply rejection

The `supply` record (`make records`) steps the supply and reads the step at `out`, and refers the supply's noise
to the input.

{supply}

Noise between `vdd` and the detector's return therefore reaches the input as charge, {supply_fc:.1f} fC for every
mV at tt. A step of only 10 µV on the supply gives the pulse of {supply_fc_10uv:.2f} fC, as large as the
channel's own ENC of {enc_fc:.2f} fC at tt, so the supply and the detector's return must be kept together.

### Crossing corners

The channel benches at the crossing corners of `benches/crossings.toml` (`make crossings`): ff at 1.14 V with bcs
passives at 85 °C (ff_hot_low) and −20 °C (ff_cold_low), and each process corner with the opposite passive corner.

{crossings}

Misses at the crossings:

{crossing_misses}

## Open items

Every figure not met, and every part not yet built, as `signoff/pending` lists it.

| Item | Reason |
|---|---|
{pending}
"""


# The document

def write(sources, doc):
    run = sources.run
    plots = doc / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    table = read_table(run / "spec" / "table.md")
    version, verdict = read_verdict(run)
    read_values(run / "spec" / "values.csv")
    pending = read_pending(sources.pending)

    # curves of the sign-off run
    plot_pulses(run, plots / "pulses_tt.png")
    plot_corners(run, plots / "pulse_corners.png")
    plot_linearity(run, plots / "linearity.png")
    baseline = sample_values(run, "baseline", "baseline_mv")
    plot_baseline(baseline, plots / "baseline.png")
    plot_bode(run, plots / "loop_csa.png")
    plot_fast_corners(run, plots / "fast_corners.png")
    plot_walk(run, plots / "walk.png")
    threshold = sample_values(run, "threshold", "threshold_fc")
    supply_fc = figure_from(sources.records / "supply-tt" / "spec" / "supply" / "tt", "supply", "tt", "step_fc_per_mv")

    # ENC against the detector, model and transistors
    model = model_results(run)
    curves = model_curves(model)
    points = [(20.0, figure(run, "noise", "tt", "enc_e"))]
    for cdet in ("10p", "30p"):
        folder = sources.records / "noise_cdet" / "spec" / "noise" / f"tt_cdet_{cdet}"
        points.append((float(cdet[:-1]), figure_from(folder, "noise", f"tt at {cdet}", "enc_e")))
    points.sort()
    plot_enc(curves, points, plots / "enc_cdet.png")

    crossings, crossing_misses = crossing_table(sources.crossings, pending)
    text = TEMPLATE.format(
        generator=GENERATOR,
        pins=pin_table(run),
        power=power_table(sources.records),
        power_tt=figure(run, "power", "tt", "power_mw"),
        table=table, version=version, verdict=verdict,
        enc_points=", ".join(f"{enc:.0f} e- at {cdet:.0f} pF" for cdet, enc in points),
        baseline_mean=baseline.mean(), baseline_sigma=baseline.std(ddof=1), baseline_count=len(baseline),
        model=model_section(model, curves),
        fast=fast_table(run),
        vth_step=1.5 * figure(run, "fast_pulse", "tt", "fast_gain_mv_fc"),
        threshold_sigma=threshold.std(ddof=1), threshold_mean=threshold.mean(), threshold_count=len(threshold),
        supply_fc=abs(supply_fc), supply_fc_10uv=abs(supply_fc) * 0.01,
        enc_fc=figure(run, "noise", "tt", "enc_e") * q * 1e15,
        areas=area_table(read_areas(sources.areas)),
        leakage=leakage_table(sources.records),
        supply=supply_table(sources.records),
        crossings=crossings,
        crossing_misses="\n".join(f"- {reason}" for reason in crossing_misses) or "- none",
        pending="\n".join(f"| `{key}` | {reason} |" for key, reason in pending) or "| none | |",
    )
    (doc / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {doc / 'datasheet.md'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel's datasheet from a sign-off run and its records.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/bodrin"))
    parser.add_argument("--records", type=Path, default=Path("build/records"))
    parser.add_argument("--crossings", type=Path, default=Path("build/crossings"))
    parser.add_argument("--areas", type=Path, default=Path("build/layout/area.txt"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    sources = Sources(args.run, args.records, args.crossings, args.areas, args.pending)
    try:
        write(sources, args.doc)
    except (OSError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
