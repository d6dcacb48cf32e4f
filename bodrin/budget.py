# Input transistor noise budget

import os

# Keep numpy on one thread because the machine is shared and every matrix here is tiny
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from bodrin import ekv, shaper, spice
from bodrin.ekv import k, q

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "budget"
LENGTHS = (0.13e-6, 0.3e-6, 0.5e-6, 1.0e-6)
FINGER_WIDTH = 10e-6
TEMPERATURES = (27.0, 85.0)


@dataclass(frozen=True)
class Channel:
    """Everything around M1 that enters the budget."""
    CDET: float
    TPEAK: float

    # CSA; its output drives a follower, not the differentiator
    Cf: float = 100e-15
    CL: float = 0.55e-12
    C_wiring: float = 0.3e-12  # input pad and route, estimated
    fold_gain: float = 2.6  # gain from in to M1's drain, which the cascode takes at less than M1's current
    N: int = 10

    # NMOS input at M1's drain, AC-coupled to in (simulated at tt, 8 x 100/0.3 um)
    co_current: float = 0.85e-3
    co_gm_over_ID: float = 23.8
    co_gamma: float = 0.8
    co_Kv: float = 6.7e-13  # V2, flicker density times frequency at its gate
    co_C: float = 1.4e-12
    co_coupling: float = 0.82  # gate swing over the swing of in
    co_transfer: float = 0.88  # share of the signal current at M1's drain that reaches the fold node
    R_gate: float = 3.6e6
    C_gate: float = 11.4e-12  # everything at the NMOS gate, coupling capacitor included
    I_load: float = 0.17e-3

    # Shaper and charge pulse
    order: int = 2
    pulse_width: float = 10e-9
    pulse_edge: float = 1e-9
    Rd: float = 22e3  # with the low-pass ahead of Cpz and the follower's output resistance
    Rf1: float = 66e3

    # Detector and bench
    R_series: float = 42.0 + 12.7 + 15.0
    R_bias: float = 1.5e6
    I_leakage: float = 5e-9
    I_feedback: float = 12.5e-9

    # Sink, cascodes and bias lines, at the sink's reference current
    I_sink_reference: float = 1.4e-3
    gm_sink: float = 9e-3
    gm_sink_eff: float = 3e-3
    gamma_n_sink: float = 1.0
    cascode_share: float = 0.1  # noise power of both cascodes relative to the sink
    bias_noise: float = 20e-9  # V/sqrt(Hz) at the sink gate ahead of its RC filter, estimated
    bias_corner: float = 10e3

    # Power: the rest of the channel draws 1.53 mA at tt (power bench), and M1 is held to 1.5 mA
    ID_max: float = 1.5e-3
    I_rest: float = 1.53e-3

    # Headroom: a denser M1 needs more gate voltage, which lowers in, and at ss and hot the 15 fC swing,
    # the NMOS cascode and the fold sink below in have no room left for it
    J_max: float = 0.376  # A/m
    VDD: float = 1.2
    P_max: float = 4e-3


TERMS = [
    ("resistors", "Series resistors"),
    ("m1_thermal", "M1 thermal"),
    ("m1_flicker", "M1 1/f"),
    ("co_thermal", "NMOS input thermal"),
    ("co_flicker", "NMOS input 1/f"),
    ("gate_resistor", "NMOS gate resistor"),
    ("sink", "Sink and cascodes"),
    ("bias_lines", "Bias lines"),
    ("bias_resistor", "Bias resistor"),
    ("leakage", "Leakage"),
    ("feedback", "Feedback current"),
    ("rd", "Shaper Rd"),
    ("rf1", "Shaper Rf1"),
]


def chain_weights(chain, channel, alphas):
    """Charge variance per unit source density for every noise shape of the budget (C² per A²/Hz, V²/Hz or V²)."""
    w = lambda f: (2 * np.pi * f) ** 2
    csa = lambda f: np.abs(1 + 2j * np.pi * f * chain.tau_csa) ** 2
    weights = {
        "series": chain.charge_variance(w),
        "parallel": chain.charge_variance(np.ones_like),
        # Rd's noise reaches the summing node through Cpz, so it acts like a series source on Cf
        "rd": chain.charge_variance(lambda f: w(f) * csa(f)),
        # Rf1's noise enters the summing node behind the CSA pole and the differentiator
        "rf1": chain.charge_variance(lambda f: csa(f) * np.abs(1 + 2j * np.pi * f * chain.tau) ** 2),
        "bias": chain.charge_variance(lambda f: w(f) / (1 + (f / channel.bias_corner) ** 2)),
    }
    for alpha in alphas:
        weights[("flicker", alpha)] = chain.charge_variance(lambda f: w(f) / f ** alpha)
    return weights


def sink_current_noise(channel, T, scale=1.0):
    """Drain current noise of the rppd-degenerated sink, its resistor included, at scale times its reference current."""
    gm = channel.gm_sink * scale
    Rs = 1 / (channel.gm_sink_eff * scale) - 1 / gm
    return 4 * k * T * (channel.gamma_n_sink * gm + gm ** 2 * Rs) / (1 + gm * Rs) ** 2


def total_capacitance(channel, op):
    return (channel.CDET + op.Cgs + op.Cgd * (1 + channel.fold_gain) + channel.Cf + channel.C_wiring
            + channel.co_coupling * channel.co_C)


def input_gm(channel, op):
    """Transconductance from in to the fold node, M1 and the AC-coupled NMOS input together."""
    gm_co = channel.co_gm_over_ID * channel.co_current
    return channel.co_transfer * (op.gm + channel.co_coupling * gm_co)


def enc_terms(channel, op, weights, T):
    """ENC of every term in electrons; arrays broadcast over candidates."""
    CT = total_capacitance(channel, op)
    kT = k * T
    gm = input_gm(channel, op)
    gm_co = channel.co_gm_over_ID * channel.co_current
    share_m1 = channel.co_transfer * op.gm / gm
    share_co = channel.co_transfer * gm_co / gm

    # The fold sink carries M1's current less the NMOS input's, plus the load's
    I_sink = op.ID - channel.co_current + channel.I_load
    S_sink = sink_current_noise(channel, T, I_sink / channel.I_sink_reference) * (1 + channel.cascode_share)

    # The gate resistor's current sets the NMOS gate moving, which the loop refers to in through CT
    gate_gain = channel.co_coupling + share_co * CT / channel.C_gate
    variance = {
        # The strip resistors sit between the detector and the virtual ground, so only CDET converts them
        "resistors": 4 * kT * channel.R_series * channel.CDET ** 2 * weights["series"],
        "m1_thermal": op.S_vg_white * share_m1 ** 2 * CT ** 2 * weights["series"],
        "m1_flicker": op.Kv * share_m1 ** 2 * CT ** 2 * weights[("flicker", op.alpha)],
        "co_thermal": 4 * kT * channel.co_gamma / gm_co * share_co ** 2 * CT ** 2 * weights["series"],
        "co_flicker": channel.co_Kv * share_co ** 2 * CT ** 2 * weights[("flicker", 1.0)],
        "gate_resistor": 4 * kT / channel.R_gate * gate_gain ** 2 * weights["parallel"],
        "sink": S_sink / gm ** 2 * CT ** 2 * weights["series"],
        "bias_lines": (channel.gm_sink_eff * channel.bias_noise / gm) ** 2 * CT ** 2 * weights["bias"],
        "bias_resistor": 4 * kT / channel.R_bias * weights["parallel"],
        "leakage": 2 * q * channel.I_leakage * weights["parallel"],
        "feedback": 2 * q * channel.I_feedback * weights["parallel"],
        "rd": 4 * kT * channel.Rd * channel.Cf ** 2 * weights["rd"],
        "rf1": 4 * kT / channel.Rf1 / channel.N ** 2 * weights["rf1"],
    }
    terms = {name: np.sqrt(value) / q for name, value in variance.items()}
    terms["sum"] = np.sqrt(sum(variance.values())) / q
    return terms, CT


def csa_pole(channel, CT, gm):
    return CT * channel.CL / (gm * channel.Cf)


def build_chain(channel, tau_csa):
    return shaper.shaper_for_peaking(
        channel.TPEAK, tau_csa, channel.order, channel.pulse_width, channel.pulse_edge)


class WeightTable:
    """Weights against the CSA pole, each with tau solved for the peaking time, for the search."""

    def __init__(self, channel, alphas, points=31):
        self.alphas = alphas
        poles, rows = [], []

        # A CSA slower than the peaking time itself is left out of the search
        for tau_csa in np.linspace(0.0, channel.TPEAK, points):
            try:
                chain = build_chain(channel, tau_csa)
            except ValueError:
                break
            poles.append(tau_csa)
            rows.append(chain_weights(chain, channel, alphas))
        if len(poles) < 4:
            raise ValueError(
                f"peaking time {channel.TPEAK * 1e9:.1f} ns is out of reach with a "
                f"{channel.pulse_width * 1e9:.0f} ns charge pulse and the CSA pole")
        self.pole_max = poles[-1]
        self.splines = {key: CubicSpline(poles, [row[key] for row in rows]) for key in rows[0]}

    def __call__(self, tau_csa):
        inside = tau_csa <= self.pole_max
        clipped = np.clip(tau_csa, 0.0, self.pole_max)
        weights = {key: np.where(inside, spline(clipped), np.inf) for key, spline in self.splines.items()}
        return weights


def characterize_all(lengths, progress):
    def one(L):
        started = time.time()
        sweep = spice.characterize(BUILD / f"pmos_l{L * 1e9:.0f}n", L, W=2 * FINGER_WIDTH, ng=2)
        fit = ekv.fit_length(sweep)
        progress(f"Fitted sg13_lv_pmos at L = {L * 1e6:.2f} um in {time.time() - started:.1f} s")
        return fit

    # Run two ngspice processes at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, lengths))


def search(channel, fits, table, T, progress):
    best = None
    fingers = np.unique(np.round(np.geomspace(5, 2000, 120)).astype(int))
    currents = np.linspace(0.2e-3, channel.ID_max, 21)
    currents = currents[(currents + channel.I_rest) * channel.VDD <= channel.P_max]
    for fit in fits:
        W, ID = np.meshgrid(fingers * FINGER_WIDTH, currents)
        J = ID / W
        usable = (J >= ekv.J_WINDOW[0]) & (J <= min(ekv.J_WINDOW[1], channel.J_max))
        W, ID = W[usable], ID[usable]
        op = ekv.operating_point(fit, W, ID, T)
        CT = total_capacitance(channel, op)
        terms, _ = enc_terms(channel, op, table(csa_pole(channel, CT, input_gm(channel, op))), T)
        i = int(np.argmin(terms["sum"]))
        progress(f"Best at L = {fit.L * 1e6:.2f} um: W = {W[i] * 1e6:.0f} um, ID = {ID[i] * 1e3:.2f} mA, "
                 f"{terms['sum'][i]:.0f} e-")
        if best is None or terms["sum"][i] < best[0]:
            best = (float(terms["sum"][i]), fit, float(W[i]), float(ID[i]))
    if best is None or not math.isfinite(best[0]):
        raise ValueError("no width and current within the power budget reaches the peaking time")
    return best[1:]


def evaluate(channel, fit, W, ID, T, tau=None):
    """Exact budget of one design; tau is solved for the peaking time unless given."""
    op = ekv.operating_point(fit, W, ID, T + 273.15)
    op = ekv.OperatingPoint(**{key: float(value) if isinstance(value, np.ndarray) else value
                               for key, value in vars(op).items()})
    CT = total_capacitance(channel, op)
    tau_csa = csa_pole(channel, CT, input_gm(channel, op))
    if tau is None:
        chain = build_chain(channel, tau_csa)
    else:
        chain = shaper.Chain(tau, tau_csa, channel.order, channel.pulse_width, channel.pulse_edge)
    weights = chain_weights(chain, channel, sorted({op.alpha, 1.0}))
    terms, CT = enc_terms(channel, op, weights, T + 273.15)
    tpeak = chain.peak()[0]
    return {
        "temperature_C": T,
        "terms_e": {name: float(value) for name, value in terms.items()},
        "CT_F": CT, "Cgs_F": op.Cgs, "Cgd_F": op.Cgd, "gm_S": op.gm, "If": op.If,
        "gm_over_ID": op.gm / op.ID, "gamma": op.gamma,
        "tau_csa_s": tau_csa, "tau_s": chain.tau, "peaking_s": tpeak,
        "Aw": shaper.series_weight(chain, tpeak),
        "A1f": shaper.series_weight(chain, tpeak, alpha=1.0),
        "Ai": shaper.parallel_weight(chain, tpeak),
    }


def format_report(channel, fits, design, results):
    fit, W, ID = design
    cold, hot = results
    lines = [
        f"M1 noise budget for CDET = {channel.CDET * 1e12:.1f} pF, TPEAK = {channel.TPEAK * 1e9:.1f} ns",
        "",
        "sg13_lv_pmos fit at tt, 27 C",
        f"{'L (um)':>8} {'n':>6} {'Kp (uA/V2)':>11} {'Gamma':>6} {'alpha':>6} {'Kv0 (V2um2)':>12} "
        f"{'Kv1 (V2um2)':>12} {'gm/ID err':>10} {'other form':>16}",
    ]
    for item in fits:
        lines.append(
            f"{item.L * 1e6:8.2f} {item.n:6.3f} {item.Kp * 1e6:11.1f} {item.Gamma:6.2f} {item.alpha:6.3f} "
            f"{item.Kv0 * 1e12:12.3e} {item.Kv1 * 1e12:12.3e} {item.gm_error:10.1%} "
            f"{item.gm_error_outside:7.1%} n={item.n_outside:.2f}")
    power = (ID + channel.I_rest) * channel.VDD
    lines += [
        "",
        f"M1: W = {W * 1e6:.0f} um ({W / FINGER_WIDTH:.0f} fingers of {FINGER_WIDTH * 1e6:.0f} um), "
        f"L = {fit.L * 1e6:.2f} um, ID = {ID * 1e3:.3f} mA",
        f"Channel current {(ID + channel.I_rest) * 1e3:.2f} mA, power {power * 1e3:.2f} mW "
        f"(limit {channel.P_max * 1e3:.1f} mW)",
        "",
        f"{'':28}{'27 C':>10}{'85 C':>10}",
    ]
    rows = [
        ("CT (pF)", "CT_F", 1e12, ".2f"), ("Cgs (pF)", "Cgs_F", 1e12, ".2f"), ("Cgd (pF)", "Cgd_F", 1e12, ".3f"),
        ("gm (mS)", "gm_S", 1e3, ".2f"), ("If", "If", 1, ".3f"), ("gm/ID (1/V)", "gm_over_ID", 1, ".2f"),
        ("gamma", "gamma", 1, ".3f"), ("CSA pole (ns)", "tau_csa_s", 1e9, ".2f"),
        ("Shaper tau (ns)", "tau_s", 1e9, ".2f"), ("Peaking time (ns)", "peaking_s", 1e9, ".2f"),
        ("Aw at peaking time", "Aw", 1, ".3f"), ("A1/f", "A1f", 1, ".3f"), ("Ai at peaking time", "Ai", 1, ".3f"),
    ]
    for label, key, scale, style in rows:
        lines.append(f"{label:28}{cold[key] * scale:>10{style}}{hot[key] * scale:>10{style}}")
    lines += ["", f"{'ENC (e- rms)':28}{'27 C':>10}{'85 C':>10}"]
    labels = dict(TERMS)
    details = {
        "resistors": f" {channel.R_series:.1f} ohm", "bias_resistor": f" {channel.R_bias / 1e6:.1f} Mohm",
        "leakage": f" {channel.I_leakage * 1e9:.1f} nA", "feedback": f" {channel.I_feedback * 1e9:.1f} nA",
        "rd": f" {channel.Rd / 1e3:.0f} kohm", "rf1": f" {channel.Rf1 / 1e3:.0f} kohm",
        "gate_resistor": f" {channel.R_gate / 1e6:.1f} Mohm",
    }
    for name, _ in TERMS:
        label = labels[name] + details.get(name, "")
        lines.append(f"{label:28}{cold['terms_e'][name]:>10.0f}{hot['terms_e'][name]:>10.0f}")
    lines.append(f"{'Sum':28}{cold['terms_e']['sum']:>10.0f}{hot['terms_e']['sum']:>10.0f}")
    return "\n".join(lines)


def report_progress(message):
    print(message, flush=True)


def run(channel, progress=report_progress):
    started = time.time()
    BUILD.mkdir(parents=True, exist_ok=True)
    fits = characterize_all(LENGTHS, progress)

    # Tabulate the shaper weights once, then search the grid at 27 C
    table = WeightTable(channel, sorted({fit.alpha for fit in fits} | {1.0}))
    progress(f"Tabulated shaper weights up to a CSA pole of {table.pole_max * 1e9:.0f} ns")
    fit, W, ID = search(channel, fits, table, TEMPERATURES[0] + 273.15, progress)
    progress(f"Searched width, length and current in {time.time() - started:.1f} s")

    # Evaluate the chosen design exactly, keeping the 27 C shaper at 85 C
    cold = evaluate(channel, fit, W, ID, TEMPERATURES[0])
    hot = evaluate(channel, fit, W, ID, TEMPERATURES[1], tau=cold["tau_s"])

    result = {
        "channel": asdict(channel),
        "fits": [item.summary() for item in fits],
        "M1": {"W_m": round(W, 12), "L_m": fit.L, "ID_A": round(ID, 12), "fingers": round(W / FINGER_WIDTH),
               "finger_width_m": FINGER_WIDTH},
        "results": [cold, hot],
    }
    (BUILD / "budget.json").write_text(json.dumps(result, indent=2) + "\n")
    return format_report(channel, fits, (fit, W, ID), (cold, hot)), time.time() - started


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def quantity(text):
    try:
        return spice.parse_value(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def attach_values(argv):
    """Join each option to its value so that a negative value is not taken for an option."""
    joined = []
    for item in argv:
        if joined and joined[-1] in ("--cdet", "--tpeak") and item.startswith("-") and (item[1:2].isdigit() or item[1:2] == "."):
            joined[-1] = f"{joined[-1]}={item}"
        else:
            joined.append(item)
    return joined


def main(argv=None):
    parser = Parser(prog="budget", description="Size the CSA input transistor from an EKV noise budget.")
    parser.add_argument("--cdet", type=quantity, required=True, help="detector capacitance, e.g. 20p")
    parser.add_argument("--tpeak", type=quantity, required=True, help="peaking time of the channel, e.g. 90n")
    arguments = parser.parse_args(attach_values(sys.argv[1:] if argv is None else argv))
    if arguments.cdet < 0:
        parser.error("argument --cdet: must not be negative")
    if arguments.tpeak <= 0:
        parser.error("argument --tpeak: must be positive")

    channel = Channel(CDET=arguments.cdet, TPEAK=arguments.tpeak)
    try:
        report, elapsed = run(channel)
    except (spice.SimulationError, ekv.FitError, ValueError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    print()
    print(report)
    print(f"\nWrote {BUILD.relative_to(ROOT) / 'budget.json'} in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
