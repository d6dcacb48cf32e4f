# Channel noise, gain and baseline model

import os

# Keep numpy on one thread because the machine is shared
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from bodrin import blocks, shaper
from bodrin.blocks import ModelError
from bodrin.ekv import k, q
from bodrin.merge import NetlistError, logical_lines, parse_device
from bodrin.spice import SimulationError, parse_value

CDET_PF = [5, 10, 15, 20, 25, 30, 35, 40]
CDET_BENCH = 20e-12
PULSE_START = 100e-9
GAIN_TARGET = 35.0
CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
BAND = (1e6, 10e6)

# Kit mismatch coefficients, from sg13g2_moslv_mismatch.lib (delvto_mm, V·um, divided by
# sqrt(m·W·L) in um² by sg13g2_moslv_mod_mismatch.lib) and resistors_mod_mismatch.lib (smm_rsh of
# rppd, % for 1 um², scaled here by 1/sqrt(W·L))
VTH_MISMATCH = {"nmos": 3.9e-3, "pmos": 2.2e-3}
RPPD_MISMATCH = 1.5e-2

# Noise terms: name, label, and the device-name fragments that belong to it
CSA_TERMS = [
    ("m6", "M6, AC-coupled NMOS input", ("xcsa.xm6_",)),
    ("m2", "M2, input cascode", ("xcsa.xm2.",)),
    ("m5", "M5, fold sink", ("xcsa.xm5.",)),
    ("r5", "R5, sink degeneration", ("xcsa.xr5.",)),
    ("m4", "M4, load", ("xcsa.xm4.",)),
    ("r4", "R4, load degeneration", ("xcsa.xr4.",)),
    ("cascodes", "M3 and M4c, cascodes", ("xcsa.xm3.", "xcsa.xm4c.")),
    ("booster1", "Booster B1", ("xcsa.xmb1", "xcsa.xrb1.")),
    ("booster2", "Booster B2", ("xcsa.xmb2", "xcsa.xrb2.")),
]
SHAPER_TERMS = [
    ("mpz", "Mpz, pole-zero copies", ("xfeedback.",)),
    ("differentiator", "Rd and Rb, differentiator", ("xdifferentiator.",)),
    ("rf1", "Rf1", ("xintegrator1.xrf.",)),
    ("integrator1", "integrator1 op-amp", ("xintegrator1.",)),
    ("integrator2", "integrator2 op-amp", ("xintegrator2.xamp.",)),
    ("buffers", "vref and vbl buffers", ("xintegrator2.xrefbuf.", "xintegrator2.xblbuf.", "xintegrator2.xfollow",
                                        "xintegrator2.xpsource", "xintegrator2.xpdiode", "xintegrator2.xshiftref",
                                        "xintegrator2.xrfilter.")),
    ("integrator2_resistors", "integrator2 resistors", ("xintegrator2.",)),
    ("bias", "Bias cell", ("xbias.",)),
]
LABELS = {
    "rstrip": "Strip, 42 ohm", "rcable": "Cable, 12.7 ohm", "rinter": "Interconnect, 15 ohm",
    "m1": "M1, PMOS input", "rg": "Rg, NMOS gate resistor", "mf": "Mf, feedback current",
    "rbias": "Bias resistor", "leakage": "Leakage", "csa_other": "CSA, other", "shaper_other": "Shaper, other",
    **{name: label for name, label, _ in CSA_TERMS + SHAPER_TERMS},
}
SOURCES = ["integrator1", "integrator2", "vref_buffer", "vbl_buffer", "vref_in", "mpz", "vbl"]


# Shaping

@dataclass
class Chain:
    """The whole chain from strip current to out: transfer in V/A, pulse height in V/C."""
    frequency: np.ndarray
    transfer: np.ndarray
    height: float
    peaking: float
    tau_csa: float
    tau: float

    def variance(self, density):
        """Charge variance (C²) of an input current density (A²/Hz) over the AC sweep."""
        f = self.frequency
        return np.trapezoid(density * np.abs(self.transfer) ** 2 * f, np.log(f)) / self.height ** 2

    def output_variance(self, density):
        """Charge variance of a density already at out (V²/Hz)."""
        f = self.frequency
        return np.trapezoid(density * f, np.log(f)) / self.height ** 2

    def weights(self):
        """Series white, series 1/f, parallel white and parallel 1/f weights (C² per unit density)."""
        omega = 2 * np.pi * self.frequency
        return {"series": self.variance(omega ** 2), "flicker": self.variance(omega ** 2 / self.frequency),
                "parallel": self.variance(np.ones_like(omega)),
                "parallel_flicker": self.variance(1 / self.frequency)}

    def with_csa_pole(self, tau_csa):
        """The same chain with another CSA pole, its height scaled as in an ideal CR-RC² with that pole."""
        s = 2j * np.pi * self.frequency
        ideal = lambda pole: shaper.Chain(self.tau, pole, 2, 10e-9, 1e-9).peak()[1]
        transfer = self.transfer * (1 + s * self.tau_csa) / (1 + s * tau_csa)
        return replace(self, transfer=transfer, height=self.height * ideal(tau_csa) / ideal(self.tau_csa),
                       tau_csa=tau_csa)


def csa_pole(frequency, csa_transfer):
    """Time constant of the CSA's closing pole, where |w·H| falls 3 dB below its plateau."""
    plateau = np.abs(2 * np.pi * frequency * csa_transfer)
    top = int(np.argmax(plateau))
    above = np.nonzero(plateau[top:] < plateau[top] / math.sqrt(2))[0]
    if top == 0 or len(above) == 0:
        raise ModelError("the CSA response has no plateau and pole inside the AC sweep")
    return 1 / (2 * np.pi * frequency[top + above[0]])


def pulse_peak(time, out):
    """Height above the baseline and peaking time of the 1 fC pulse."""
    base = out[(time >= 50e-9) & (time <= PULSE_START)]
    after = time > PULSE_START
    if len(base) == 0 or not np.any(after):
        raise ModelError("channel_pulse.txt: transient does not cover the pulse")
    index = int(np.argmax(np.where(after, out, -np.inf)))
    height = out[index] - float(np.mean(base))
    if height <= 0 or index == len(out) - 1:
        raise ModelError("channel_pulse.txt: no pulse above the baseline")
    return height, time[index] - PULSE_START


# Spectrum fits

def fit_white_flicker(frequency, density, weight):
    """Least-squares a + b/f against a density, each point weighted by its share of the ENC integral."""
    if not np.all(density > 0):
        raise ModelError("a noise density to fit is zero or negative")
    share = weight * frequency
    design = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) / density[:, None]
    scale = np.sqrt(share / share.max())
    solution, *_ = np.linalg.lstsq(design * scale[:, None], scale, rcond=None)
    return max(float(solution[0]), 0.0), max(float(solution[1]), 0.0)


def group(powers, fragments, taken):
    """Sum the device densities whose names hold one of the fragments, each device once."""
    names = [name for name in powers if name not in taken and any(part in name for part in fragments)]
    taken.update(names)
    total = sum((powers[name] for name in names), np.zeros_like(next(iter(powers.values()))))
    return total, names


# Parameters from the block runs

def parameters(folder, temperature):
    """Every model parameter, read from the block runs in folder."""
    values, frequency, out, csa_out, time, pulse = blocks.read_channel(folder)
    csa_values, csa_frequency, drive, responses, devices, csa_powers, feedback_powers = blocks.read_csa(folder)
    _, shaper_frequency, shaper_powers = blocks.read_shaper(folder)
    if len(csa_frequency) != len(frequency) or not np.allclose(csa_frequency, frequency):
        raise ModelError("the CSA and channel runs have different frequency points")
    if len(shaper_frequency) != len(frequency) or not np.allclose(shaper_frequency, frequency):
        raise ModelError("the shaper and channel runs have different frequency points")
    where = "model_channel.log"
    kT = k * (temperature + 273.15)
    omega = 2 * np.pi * frequency
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])

    # Read the chain from the strip current and the height of the 1 fC pulse
    height, peaking = pulse_peak(time, pulse)
    tau_csa = csa_pole(frequency, csa_out)
    tau = shaper.shaper_for_peaking(peaking, tau_csa, 2, 10e-9, 1e-9).tau
    chain = Chain(frequency, out, height / 1e-15, peaking, tau_csa, tau)
    weights = chain.weights()

    # Take the CSA's input transconductance and capacitance with out held
    G = drive["i(vout)"]
    Cin = float(np.median(np.imag(-drive["i(vin)"])[band] / omega[band]))
    Cfb = float(np.median(np.imag(-drive["i(vfin)"])[band] / omega[band]))

    # Treat every CSA device as a current between two nets, seen at out (b) and at in (a)
    zero = np.zeros_like(frequency, dtype=complex)

    def response(net):
        if net in responses:
            return responses[net]
        return {"in": (zero + 1, zero), "csaout": (zero, zero + 1)}.get(net, (zero, zero))

    transfers, unassigned = {}, []
    for name in csa_powers:
        device = name.split(".")[2] if name.startswith(("n.xcsa.", "r.xcsa.")) else None
        if device not in devices:
            unassigned.append(name)
            continue
        (a_drain, b_drain), (a_source, b_source) = (response(net) for net in devices[device])
        if np.all(b_drain == b_source):
            unassigned.append(name)
            continue
        transfers[name] = (a_drain - a_source, b_drain - b_source)

    def miller(name):
        """Capacitance that the device's own current takes off CT by moving in through the CSA's capacitances."""
        a, b = transfers[name]
        return float(np.median(np.real(-G * a / (1j * omega * b))[band]))

    series_weight = np.abs(out) ** 2 * omega ** 2
    taken = set(unassigned)

    # Read M1's drain current noise back through its response at d1
    m1_names = [name for name in csa_powers if "xcsa.xm1_" in name and name in transfers]
    if not m1_names:
        raise ModelError("csa_noise.raw: no noise from M1")
    taken.update(m1_names)
    d1 = transfers[m1_names[0]][1]
    S_id1 = sum(csa_powers[name] for name in m1_names) / np.abs(d1) ** 2
    gm1 = blocks.need(values, "m1_gm", where)
    white1, flicker1 = fit_white_flicker(frequency, S_id1, series_weight / frequency)
    m1 = {"gm": gm1, "ids": blocks.need(values, "m1_ids", where), "gamma": white1 / (4 * kT * gm1),
          "kf": flicker1, "gm_in": float(np.median(np.abs(G / d1)[band])), "miller": miller(m1_names[0])}

    # Refer the other CSA devices to in through the CSA's own transconductance
    series = {}
    for name, _, fragments in CSA_TERMS:
        names = [device for device in csa_powers if device not in taken and any(part in device for part in fragments)]
        if not names:
            raise ModelError(f"csa_noise.raw: no device of {name}")
        taken.update(names)
        parts = []
        for device in names:
            white, flicker = fit_white_flicker(frequency, csa_powers[device] / np.abs(G) ** 2, series_weight)
            current = float(np.median((csa_powers[device] / np.abs(transfers[device][1]) ** 2)[band]))
            parts.append({"white": white, "flicker": flicker, "miller": miller(device), "current": current})
        series[name] = parts

    # Keep the gate resistor line as a spectrum, because its current reaches in both through Cc and through M6
    rg_names = [name for name in csa_powers if "xcsa.xrg" in name and name not in taken]
    if not rg_names:
        raise ModelError("csa_noise.raw: no gate resistor segments")
    taken.update(rg_names)
    rg = [(csa_powers[name] / np.abs(G) ** 2, G * transfers[name][0] / transfers[name][1]) for name in rg_names]

    # Read the feedback current and its noise from the feedback block alone
    mf_density, _ = group(feedback_powers, ("xfeedback.",), set())
    mf_white, mf_flicker = fit_white_flicker(frequency, mf_density, np.abs(out) ** 2)
    current = abs(blocks.need(csa_values, "feedback_current", "model_csa.log"))
    current_up = abs(blocks.need(csa_values, "feedback_current_up", "model_csa.log"))
    feedback = {"current": current, "gm_over_id": math.log(current_up / current) / 1e-3,
                "white": mf_white, "flicker": mf_flicker}

    # Group the shaper's noise at out
    shaper_taken, shaper_terms = set(), {}
    for name, _, fragments in SHAPER_TERMS:
        shaper_terms[name], _ = group(shaper_powers, fragments, shaper_taken)
    shaper_terms["shaper_other"], _ = group(shaper_powers, ("",), shaper_taken)

    detector = {name: abs(blocks.need(values, probe, where)) for name, probe in blocks.DETECTOR.items()}
    return {
        "values": values, "kT": kT, "chain": chain, "weights": weights, "Cin": Cin, "Cf": Cfb,
        "m1": m1, "series": series, "rg": rg, "feedback": feedback, "shaper": shaper_terms, "detector": detector,
        # Devices left over, and those whose noise leaves through their bulk, against CT alone
        "other_csa": [(csa_powers[name] / np.abs(G) ** 2, G * transfers[name][0] / transfers[name][1])
                      for name in sorted(set(transfers) - taken)]
                     + [(csa_powers[name] / np.abs(G) ** 2, 0.0) for name in sorted(unassigned)],
    }


# ENC sum

def series_term(capacitance, white, flicker, weights):
    """ENC² of a series voltage noise white + flicker/f (V²/Hz) against a capacitance."""
    return capacitance ** 2 * (white * weights["series"] + flicker * weights["flicker"])


def parallel_term(white, flicker, weights):
    """ENC² of a parallel current noise white + flicker/f (A²/Hz)."""
    return white * weights["parallel"] + flicker * weights["parallel_flicker"]


def enc_terms(p, cdet):
    """ENC² of every term (C²) at detector capacitance cdet."""
    CT20 = CDET_BENCH + p["Cin"] + p["Cf"]
    CT = cdet + p["Cin"] + p["Cf"]
    chain = p["chain"] if cdet == CDET_BENCH else p["chain"].with_csa_pole(p["chain"].tau_csa * CT / CT20)
    w = p["weights"] if cdet == CDET_BENCH else chain.weights()
    kT, m1, detector, feedback = p["kT"], p["m1"], p["detector"], p["feedback"]
    omega = 2 * np.pi * chain.frequency

    # Sum the series terms, the strip resistors against CDET alone and the amplifier against CT
    terms = {name: series_term(cdet, 4 * kT * detector[name], 0.0, w) for name in ("rstrip", "rcable", "rinter")}
    terms["m1"] = series_term((CT - m1["miller"]) / m1["gm_in"], 4 * kT * m1["gamma"] * m1["gm"], m1["kf"], w)
    for name, parts in p["series"].items():
        terms[name] = sum(series_term(CT - part["miller"], part["white"], part["flicker"], w) for part in parts)

    # Add the gate resistor's series and parallel parts as complex values, because they come from one current
    def spectral(sources):
        return sum(chain.variance(density * np.abs(1j * omega * CT + ratio) ** 2) for density, ratio in sources)
    terms["rg"] = spectral(p["rg"])
    terms["csa_other"] = spectral(p["other_csa"])

    # Sum the parallel terms
    terms["mf"] = parallel_term(feedback["white"], feedback["flicker"], w)
    terms["rbias"] = parallel_term(4 * kT / detector["rbias"], 0.0, w)
    terms["leakage"] = parallel_term(2 * q * detector["ileak"], 0.0, w)

    # Add the shaper's terms, already at out
    for name, density in p["shaper"].items():
        terms[name] = chain.output_variance(density)
    return terms


def electrons(variance):
    return math.sqrt(variance) / q


# Baseline spread

def devices(netlist, cell):
    """Kit devices of one subcircuit of the leaf-cell netlist."""
    found, inside = [], False
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            try:
                found.append(parse_device(line))
            except NetlistError as error:
                raise ModelError(str(error)) from None
    if not found:
        raise ModelError(f"no devices of {cell} in {netlist}")
    return found


def area_um2(device):
    values = device.values
    try:
        return parse_value(values["w"]) * parse_value(values["l"]) * parse_value(values.get("m", "1")) * 1e12
    except (KeyError, ValueError):
        raise ModelError(f"{device.name}: no readable w and l") from None


def vth_sigma(netlist, cell, match):
    """Threshold sigma (V) of the devices of cell that match, taken as one device of their summed area."""
    chosen = [device for device in devices(netlist, cell) if match(device)]
    if not chosen:
        raise ModelError(f"no matching device in {cell}")
    kind = "pmos" if "pmos" in chosen[0].model.lower() else "nmos"
    return VTH_MISMATCH[kind] / math.sqrt(sum(area_um2(device) for device in chosen))


def named(*names):
    return lambda device: device.name.lower() in names


def amplifier_sigma(netlist, cell, values, path):
    """Input offset sigma: the pair, and the mirror referred to the input by its gm over the pair's."""
    pair = vth_sigma(netlist, cell, named("xinp"))
    mirror = vth_sigma(netlist, cell, named("xload2"))
    ratio = (blocks.need(values, f"@n.{path}.xload2.nsg13_lv_pmos[gm]", "model_channel.log")
             / blocks.need(values, f"@n.{path}.xinp.nsg13_lv_nmos[gm]", "model_channel.log"))
    return math.sqrt(2 * pair ** 2 + 2 * (ratio * mirror) ** 2)


def source_sigmas(netlist, p):
    values, feedback = p["values"], p["feedback"]
    sigmas = {name: amplifier_sigma(netlist, cell, values, blocks.AMPLIFIERS[name])
              for name, cell in (("integrator1", "opamp"), ("integrator2", "opamp"),
                                 ("vref_buffer", "refbuffer"), ("vbl_buffer", "buffer"))}

    # Add the thresholds of vbl's level-shifting followers to the buffer's offset
    followers = [parse_device(line) for line in logical_lines("\n".join(blocks.levels_above()))
                 if line.split()[:1] and line.split()[0].lower() in ("xfollow1", "xfollow2")]
    if len(followers) != 2:
        raise ModelError("integrator2 has no pair of vbl followers")
    follower = VTH_MISMATCH["pmos"] / math.sqrt(area_um2(followers[0]))
    sigmas["vbl_buffer"] = math.sqrt(sigmas["vbl_buffer"] ** 2 + 2 * follower ** 2)

    # Match M1 against its replica M1r for vref - in, leaving out the sink fingers that feed M1r
    m1 = vth_sigma(netlist, "csa", lambda device: device.name.lower().startswith("xm1_"))
    m1r = vth_sigma(netlist, "bias", lambda device: device.name.lower().startswith("xm1r_"))
    sigmas["vref_in"] = math.hypot(m1, m1r)

    # Turn the Mf to Mpz ratio error in weak inversion into a current at d
    feedback_devices = [device for device in devices(netlist, "feedback")
                        if "nmos" in device.model.lower() and device.nodes[1].lower() == "vgf"]
    mf = [device for device in feedback_devices if "in" in [node.lower() for node in device.nodes]]
    mpz = [device for device in feedback_devices if "pz" in [node.lower() for node in device.nodes]]
    if len(mf) != 1 or not mpz:
        raise ModelError("feedback holds no single Mf and its copies")
    ratio = feedback["gm_over_id"] * math.sqrt(
        VTH_MISMATCH["nmos"] ** 2 / area_um2(mf[0]) + VTH_MISMATCH["nmos"] ** 2 / area_um2(mpz[0]) / len(mpz))
    sigmas["mpz"] = len(mpz) * feedback["current"] * ratio

    # Take vbl's error from the ratio of the rppd divider in the bias cell
    divider = [device for device in devices(netlist, "bias") if device.name.lower().startswith("xrvbl")]
    top = sum(1 for device in divider if int(device.name[5:]) <= divider_tap(divider))
    bottom = len(divider) - top
    unit = RPPD_MISMATCH / math.sqrt(area_um2(divider[0]))
    vbl = blocks.level(values, "vbl")
    sigmas["vbl"] = vbl * top / (top + bottom) * unit * math.sqrt(1 / top + 1 / bottom)
    return sigmas


def divider_tap(divider):
    """Index of the last divider unit above vbl."""
    for device in divider:
        if device.nodes[1].lower() == "vbl":
            return int(device.name[5:])
    raise ModelError("no divider unit ends at vbl")


def sensitivities(p):
    values = p["values"]
    zero = blocks.need(values, "out_zero", "model_channel.log")
    result = {}
    for name in SOURCES:
        step = blocks.PZ_STEP if name == "mpz" else blocks.OFFSET_STEP
        result[name] = (blocks.need(values, f"out_{name}", "model_channel.log") - zero) / step
    return result


# One corner

def evaluate(folder, corner, temperature, netlist):
    p = parameters(folder, temperature)
    sweep = [{name: electrons(value) for name, value in enc_terms(p, cdet * 1e-12).items()} for cdet in CDET_PF]
    enc = [math.sqrt(sum(value ** 2 for value in terms.values())) for terms in sweep]
    terms = sweep[CDET_PF.index(round(CDET_BENCH * 1e12))]
    enc_model = enc[CDET_PF.index(round(CDET_BENCH * 1e12))]
    enc_noise, _ = blocks.read_noise(folder)

    gains = sensitivities(p)
    sigmas = source_sigmas(netlist, p)
    baseline = {name: {"gain": gains[name], "sigma_source": sigmas[name],
                       "sigma_mv": abs(gains[name]) * sigmas[name] * 1e3} for name in SOURCES}
    m1 = p["m1"]
    return {
        "corner": corner,
        "temperature_c": temperature,
        "cdet_pf": CDET_PF,
        "enc_e": enc,
        "enc_model_e": enc_model,
        "enc_noise_e": enc_noise,
        "enc_error_pct": abs(enc_model - enc_noise) / enc_noise * 100,
        "terms_e": terms,
        "gain_mv_fc": p["chain"].height * 1e-15 * 1e3,
        "peaking_ns": p["chain"].peaking * 1e9,
        "baseline_sigma_mv": math.sqrt(sum(item["sigma_mv"] ** 2 for item in baseline.values())),
        "sensitivities": baseline,
        "parameters": {
            "m1_gm_s": m1["gm"], "m1_ids_a": m1["ids"], "m1_gamma": m1["gamma"], "m1_kf_a2": m1["kf"],
            "gm_in_s": m1["gm_in"], "m1_miller_pf": m1["miller"] * 1e12,
            "cin_pf": p["Cin"] * 1e12, "cf_pf": p["Cf"] * 1e12,
            "ct_pf": (CDET_BENCH + p["Cin"] + p["Cf"]) * 1e12, "tau_csa_ns": p["chain"].tau_csa * 1e9,
            "tau_ns": p["chain"].tau * 1e9, "feedback_current_na": p["feedback"]["current"] * 1e9,
            "Aw": p["weights"]["series"] * p["chain"].peaking, "Af": p["weights"]["flicker"],
            "Ai": p["weights"]["parallel"] / p["chain"].peaking,
            "noise_current_pa_rthz": {name: math.sqrt(sum(part["current"] for part in parts)) * 1e12
                                      for name, parts in p["series"].items()},
        },
    }


def print_figures(result):
    for name in ("enc_error_pct", "enc_model_e", "enc_noise_e", "gain_mv_fc", "baseline_sigma_mv"):
        print(f"{name} = {result[name]:.4g}")


# Bench: simulate every block, then evaluate

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through signoff sim")
    return value


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner, temperature = environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)
    blocks.prepare(folder)
    (folder / "run.json").write_text(json.dumps({"corner": corner, "temperature_c": temperature,
                                                 "netlist": netlist}) + "\n")

    # Run two decks at a time: the reference .noise beside the channel, then the blocks at its levels
    print(f"model: simulating the channel and its .noise at {corner}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        reference = pool.submit(blocks.run_deck, folder, "model_noise", blocks.noise_deck(header, netlist))
        blocks.run_deck(folder, "model_channel", blocks.channel_deck(header, netlist))
        values = blocks.printed(blocks.read_log(folder, "model_channel"), "model_channel.log")
        cells = folder / "model_cells.spice"
        cells.write_text(blocks.block_cells(netlist))
        print("model: simulating the CSA, feedback and shaper at the channel's levels", flush=True)
        csa = pool.submit(blocks.run_deck, folder, "model_csa", blocks.csa_deck(header, cells, values))
        blocks.run_deck(folder, "model_shaper", blocks.shaper_deck(header, netlist, values))
        csa.result()
        reference.result()
    return read(folder)


def read(folder):
    folder = Path(folder)
    run = folder / "run.json"
    if not run.is_file():
        raise ModelError(f"{run.name}: missing")
    try:
        info = json.loads(run.read_text())
        corner, temperature, netlist = info["corner"], float(info["temperature_c"]), info["netlist"]
    except (ValueError, KeyError, TypeError):
        raise ModelError(f"{run.name}: garbled") from None
    result = evaluate(folder, corner, temperature, netlist)
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    print_figures(result)
    return 0


# Report over the corners

def worst(values, key=lambda value: value):
    """Corner whose value is worst by key, the first in name order on a tie."""
    return max(sorted(values), key=lambda corner: key(values[corner]))


def load_results(folder):
    paths = sorted(Path(folder).glob("*/model.json"))
    if not paths:
        raise ModelError(f"no CORNER/model.json under {folder}")
    results = {}
    for path in sorted(paths, key=lambda path: (CORNER_ORDER.index(path.parent.name)
                                                 if path.parent.name in CORNER_ORDER else len(CORNER_ORDER), path)):
        try:
            result = json.loads(path.read_text())
            results[result["corner"]] = result
        except (ValueError, KeyError, TypeError):
            raise ModelError(f"{path}: garbled") from None
    return results


def report(folder):
    results = load_results(folder)
    corners = list(results)

    def table(title, rows):
        lines = [f"{title:30}" + "".join(f"{corner:>10}" for corner in corners)]
        for label, cells in rows:
            lines.append(f"{label:30}" + "".join(f"{cell:>10}" for cell in cells))
        return lines + [""]

    def each(read, style):
        return [format(read(results[corner]), style) for corner in corners]

    first = results[corners[0]]["terms_e"]
    lines = table("ENC (e-) against CDET (pF)", [
        (f"{cdet:g}", each(lambda result, index=index: result["enc_e"][index], ".0f"))
        for index, cdet in enumerate(CDET_PF)])
    lines += table("ENC terms at 20 pF (e-)", [
        (LABELS.get(name, name), each(lambda result, name=name: result["terms_e"][name], ".0f"))
        for name in sorted(first, key=lambda name: -first[name])])
    lines += table("Figures", [
        ("ENC, model (e-)", each(lambda result: result["enc_model_e"], ".1f")),
        ("ENC, .noise (e-)", each(lambda result: result["enc_noise_e"], ".1f")),
        ("Model against .noise (%)", each(lambda result: result["enc_error_pct"], ".2f")),
        ("Gain (mV/fC)", each(lambda result: result["gain_mv_fc"], ".2f")),
        ("Peaking time (ns)", each(lambda result: result["peaking_ns"], ".1f")),
        ("Baseline sigma (mV)", each(lambda result: result["baseline_sigma_mv"], ".2f"))])
    lines += table("Baseline: d out / d source", [
        (f"{name} ({'mV/nA' if name == 'mpz' else 'mV/mV'})",
         each(lambda result, name=name: result["sensitivities"][name]["gain"] * (1e-6 if name == "mpz" else 1), ".3f"))
        for name in SOURCES])
    lines += table("Baseline: sigma at out (mV)", [
        (f"{name}", each(lambda result, name=name: result["sensitivities"][name]["sigma_mv"], ".3f"))
        for name in SOURCES])

    def figure(key):
        return {corner: results[corner][key] for corner in corners}
    gains = figure("gain_mv_fc")
    lines += ["Worst corners",
              f"  ENC at 20 pF, model: {worst(figure('enc_model_e'))}",
              f"  ENC at 20 pF, .noise: {worst(figure('enc_noise_e'))}",
              f"  Model against .noise: {worst(figure('enc_error_pct'))}",
              f"  Gain, farthest from {GAIN_TARGET:g} mV/fC: {worst(gains, lambda value: abs(value - GAIN_TARGET))}"
              f" (spread {min(gains.values()):.2f} to {max(gains.values()):.2f} mV/fC)",
              f"  Baseline sigma: {worst(figure('baseline_sigma_mv'))}"]
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model", description="Bodrin channel noise, gain and baseline model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="simulate the blocks at the corner that signoff passes, then evaluate")
    reading = commands.add_parser("read", help="evaluate the block runs already in a folder")
    reading.add_argument("folder")
    reporting = commands.add_parser("report", help="print the tables of every CORNER/model.json under a folder")
    reporting.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            return bench()
        if arguments.command == "read":
            return read(arguments.folder)
        return report(arguments.folder)
    except (ModelError, SimulationError, NetlistError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
