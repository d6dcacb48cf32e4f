# Block decks of the model bench

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from bodrin import noise_raw, spice
from bodrin.merge import logical_lines

ROOT = Path(__file__).resolve().parent.parent
DONE = "model_deck_done"
SWEEP = "dec 20 1k 1g"
SWEEP_POINTS = 121
PRINT_LINE = re.compile(r"^\s*([\w.()\[\]@:#-]+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)|not available|simulation interrupted|singular matrix|"
                     r"timestep too small|no such vector|measure.*failed|transient op started", re.IGNORECASE)

# CSA nets that stay free in the CSA deck, because only the booster loops reach them
FREE_NETS = ("b1", "b2")

# Detector elements, as benches/detector.spice names them
DETECTOR = {"cdet": "@c.xdet.cdet[capacitance]", "rstrip": "@r.xdet.rstrip[resistance]",
            "rcable": "@r.xdet.rcable[resistance]", "rinter": "@r.xdet.rinter[resistance]",
            "rbias": "@r.xdet.rbias[resistance]", "ileak": "@d.xdet.dleak[id]"}

# Offset sources: the level above, the instance cell, its port and the zero source put in series
OFFSETS = {
    "integrator1": ("integrator1", "opamp", 0, "vmodelamp"),
    "integrator2": ("integrator2", "opamp", 0, "vmodelamp"),
    "vref_buffer": ("integrator2", "refbuffer", 0, "vmodelref"),
    "vbl_buffer": ("integrator2", "buffer", 0, "vmodelbl"),
    "vref_in": ("channel", "bias", 2, "vmodelvref"),
    "vbl": ("channel", "bias", 3, "vmodelvbl"),
}
OFFSET_STEP = 10e-3
PZ_SOURCE, PZ_STEP = "imodelpz", 10e-9

# Shaper devices whose gm sets how much of their mirror's mismatch reaches the input
AMPLIFIERS = {
    "integrator1": "xchannel.xintegrator1.xamp",
    "integrator2": "xchannel.xintegrator2.xamp",
    "vref_buffer": "xchannel.xintegrator2.xrefbuf",
    "vbl_buffer": "xchannel.xintegrator2.xblbuf",
}
M1_COUNT = 19
CHANNEL_PORTS = ("in", "out", "fout", "hit", "vth", "vref", "ibias", "vdd")


class ModelError(RuntimeError):
    pass


# Run and check

def prepare(folder):
    """Write the kit's start-up file once, before any deck of the folder runs."""
    _, osdi = spice.kit_models()
    spice.write_spiceinit(Path(folder), osdi)


def run_deck(folder, name, lines, timeout=900):
    """Write one deck, run it in folder and return its checked log, which is kept as NAME.log."""
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise ModelError(f"{folder}: no .spiceinit for the kit's models")
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    executable = shutil.which("ngspice")
    if executable is None:
        raise ModelError("ngspice not found on PATH")
    try:
        result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice timed out after {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        errors = [line.strip() for line in log.splitlines() if "error" in line.lower()]
        raise ModelError(f"{name}: ngspice exited with code {result.returncode}"
                         + (f": {' '.join(errors[:2])}" if errors else "") + f"; see {name}.log")
    return check_log(log, f"{name}.log")


def check_log(log, where):
    for line in log.splitlines():
        if FAILURE.search(line):
            raise ModelError(f"{where}: {line.strip()}")
    if DONE not in log.split():
        raise ModelError(f"{where}: run ended before its last analysis")
    return log


def read_log(folder, name):
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise ModelError(f"{path.name}: simulator log missing")
    return check_log(path.read_text(), path.name)


def printed(log, where):
    """Every 'name = value' line of a log, each name once."""
    values = {}
    for line in log.splitlines():
        match = PRINT_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in values:
            raise ModelError(f"{where}: {name} printed twice")
        try:
            values[name] = spice.strict_float(match.group(2), where)
        except spice.SimulationError as error:
            raise ModelError(str(error)) from None
    return values


def need(values, name, where):
    if name.lower() not in values:
        raise ModelError(f"{where}: no value printed for {name}")
    return values[name.lower()]


def number(text, where):
    try:
        return spice.strict_float(text, where)
    except spice.SimulationError as error:
        raise ModelError(str(error)) from None


def read_table(path, names, rows=SWEEP_POINTS):
    """Columns of a wrdata table: the scale, then each named vector (complex ones as real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: simulator output missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ModelError(f"{path.name}: simulator output is empty")
    header = lines[0].split()
    if not header or header[0] not in ("frequency", "time") or sorted(set(header[1:])) != sorted(names):
        raise ModelError(f"{path.name}: unexpected header {lines[0].strip()!r}")
    data = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path.name}:{index}: truncated or garbled line {line.strip()!r}")
        data.append([number(text, f"{path.name}:{index}") for text in fields])
    if len(data) < rows:
        raise ModelError(f"{path.name}: {len(data)} rows, expected {rows}")
    data = np.array(data)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path.name}: scale column is not increasing")
    columns = {}
    for name in names:
        where = [index for index, word in enumerate(header) if word == name]
        columns[name] = data[:, where[0]] + 1j * data[:, where[1]] if len(where) == 2 else data[:, where[0]]
    return data[:, 0], columns


def read_raw(path):
    """Frequencies and every noise density of an ASCII raw file written after .noise."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: simulator output missing")
    try:
        frequency, spectra = noise_raw.read_spectra(path)
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}") from None
    if len(frequency) < SWEEP_POINTS:
        raise ModelError(f"{path.name}: truncated, {len(frequency)} points")
    return np.array(frequency), {name: np.array(values) for name, values in spectra.items()}


def device_powers(spectra):
    """Output noise power density of each whole device, the generators under it left out."""
    return {name[len("onoise_"):]: spectra[name] ** 2 for name in noise_raw.whole_devices(spectra)}


# Netlist text

def inline(path, skip=None):
    """A file with its $ROOT includes replaced by their text, those under the folder skip left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            relative = words[1][len("$ROOT/"):]
            if not (skip and relative.startswith(skip)):
                lines += inline(ROOT / relative, skip)
        else:
            lines.append(line)
    return lines


def subckt_lines(lines, name):
    """Body lines of one .subckt, and its ports."""
    body, ports, inside = [], None, False
    for line in logical_lines("\n".join(lines)):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif words[:1] and words[0].lower() == ".ends" and inside:
            return ports, body
        elif inside and words and not words[0].startswith("*"):
            body.append(line)
    raise ModelError(f"no .subckt {name} with its .ends")


def insert_source(lines, cell, instance_cell, port, source):
    """Put a zero voltage source in series with one port of the instance of instance_cell inside cell."""
    result, inside, done = [], False, False
    for line in logical_lines("\n".join(lines)):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends":
            inside = False
        if inside and keyword.startswith("x") and words[-1].lower() == instance_cell:
            if done:
                raise ModelError(f"{cell} holds more than one {instance_cell}")
            nets = words[1:-1]
            shifted = f"{nets[port]}_{source}"
            result.append(" ".join([words[0], *nets[:port], shifted, *nets[port + 1:], words[-1]]))
            result.append(f"{source} {shifted} {nets[port]} dc 0")
            done = True
            continue
        result.append(line)
    if not done:
        raise ModelError(f"no {instance_cell} inside {cell}")
    return result


def add_to_subckt(text, cell, lines):
    pattern = re.compile(rf"^(\.ends\s+{cell}\b.*)$", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(text):
        raise ModelError(f"no .ends {cell} in the netlist")
    return pattern.sub(lambda match: "\n".join(lines) + "\n" + match.group(1), text, count=1)


def levels_above():
    cells = ("integrator1", "integrator2", "channel")
    return [line for name in cells for line in inline(ROOT / "cells" / f"{name}.spice")]


def csa_nets():
    """Channel nets on the ports of the csa instance, in port order."""
    _, body = subckt_lines(inline(ROOT / "cells" / "channel.spice"), "channel")
    found = [line.split() for line in body if line.split()[-1].lower() == "csa"]
    if len(found) != 1:
        raise ModelError("channel holds no single csa instance")
    return [net.lower() for net in found[0][1:-1]]


def header_lines(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def detector_bench():
    """Lines of the channel testbench with the detector, the levels above left out."""
    return inline(ROOT / "benches" / "channel_bench.spice", skip="cells/")


# Reference .noise, set up as the noise bench

def noise_deck(header, netlist):
    deck = inline(ROOT / "benches" / "noise.sp")
    lines = header_lines("model reference noise", header, netlist) + deck[1:]
    return insert_done([line.replace("write spectra.raw", "write noise_spectra.raw")
                        .replace("> height.txt", "> noise_height.txt") for line in lines])


def insert_done(lines):
    """Echo the completion mark before the end of the control block."""
    index = max(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    return lines[:index] + [f"echo {DONE}"] + lines[index:]


# Channel: levels, transfer, pulse and offset sensitivities

def channel_deck(header, netlist):
    above = levels_above()
    for cell, instance_cell, port, source in OFFSETS.values():
        above = insert_source(above, cell, instance_cell, port, source)
    above = add_to_subckt("\n".join(above), "channel", [f"{PZ_SOURCE} d csaout dc 0"]).splitlines()
    bench = detector_bench()

    # Print every csa port and the nodes that the feedback and shaper decks hold
    nets = sorted(set(csa_nets()) - {"vdd", "vss"} | {"d", "df", "vgf", "vref", "vbl", "nbias"})
    nodes = [node(net) for net in nets]
    probes = [f"print v({node})" for node in nodes] + [f"print {probe}" for probe in DETECTOR.values()]
    probes += [f"print v(xchannel.xcsa.{net})" for net in held_inner_nets(netlist)]
    for name, path in AMPLIFIERS.items():
        probes += [f"print @n.{path}.xinp.nsg13_lv_nmos[gm]", f"print @n.{path}.xload2.nsg13_lv_pmos[gm]"]
    m1 = [f"@n.xchannel.xcsa.xm1_{index}.nsg13_lv_pmos" for index in range(1, M1_COUNT + 1)]
    probes += [f"let m1_gm = {' + '.join(f'{name}[gm]' for name in m1)}",
               f"let m1_ids = {' + '.join(f'abs({name}[ids])' for name in m1)}",
               "print m1_gm", "print m1_ids", "let out_zero = v(out)", "print out_zero"]

    sources = {name: f"@v.xchannel{'' if cell == 'channel' else '.x' + cell}.{source}[dc]"
               for name, (cell, _, _, source) in OFFSETS.items()}
    sources["mpz"] = f"@i.xchannel.{PZ_SOURCE}[dc]"
    steps = []
    for name, probe in sources.items():
        step = PZ_STEP if name == "mpz" else OFFSET_STEP
        steps += [f"alter {probe}={step:g}", "op", f"let out_{name} = v(out)", f"print out_{name}",
                  f"alter {probe}=0"]

    return header_lines("model channel", header, netlist) + above + bench + [
        "Vdd vdd 0 {vdd}",
        "Iq 0 strip dc 0 ac 1 PULSE(0 0.1u 100n 1n 1n 9n 1)",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *probes,
        "save v(out) v(xchannel.csaout)",
        f"ac {SWEEP}",
        "wrdata channel_ac.txt v(out) v(xchannel.csaout)",
        "tran 0.1n 600n 0 0.2n",
        "wrdata channel_pulse.txt v(out)",

        # Step each source by 10 mV or 10 nA, because the tighter tolerance that smaller steps
        # need made the operating point fail at ss and cold
        *steps,
        f"echo {DONE}",
        ".endc",
        ".end",
    ]


def read_channel(folder):
    log = read_log(folder, "model_channel")
    values = printed(log, "model_channel.log")
    frequency, ac = read_table(Path(folder) / "channel_ac.txt", ["v(out)", "v(xchannel.csaout)"])
    time, pulse = read_table(Path(folder) / "channel_pulse.txt", ["v(out)"], rows=100)
    return values, frequency, ac["v(out)"], ac["v(xchannel.csaout)"], time, pulse["v(out)"]


def node(net):
    """Testbench node of a channel net: a port keeps its name at the top level."""
    return net if net in CHANNEL_PORTS else f"xchannel.{net}"


def level(values, net):
    return need(values, f"v({node(net)})", "model_channel.log")


# CSA and feedback, held at their channel levels

def csa_devices(text):
    """Kit devices of the csa subcircuit with the two nets that their noise current flows between."""
    ports, body = subckt_lines(text.splitlines(), "csa")
    found = {}
    for line in body:
        words = line.split()
        model = words[-1] if "=" not in words[-1] else next(word for word in reversed(words) if "=" not in word)
        if not words[0].lower().startswith("x"):
            continue
        if re.fullmatch(r"sg13_lv_[np]mos", model.lower()):
            found[words[0].lower()] = (words[1].lower(), words[3].lower())
        elif model.lower() in ("rppd", "rhigh"):
            found[words[0].lower()] = (words[1].lower(), words[2].lower())
    return ports, found


def inner_nets(text):
    """Nets inside the csa that carry a device's noise current, and the free booster outputs, in a fixed order."""
    ports, found = csa_devices(text)
    nets = {net for pair in found.values() for net in pair}
    return sorted(nets - set(ports) | set(FREE_NETS))


def held_inner_nets(netlist):
    """Inner CSA nets whose channel levels start Newton in the CSA deck."""
    return [net for net in inner_nets(Path(netlist).read_text()) if net not in FREE_NETS]


def block_cells(netlist):
    """The leaf-cell netlist with an AC current source, off until a run turns it on, at every inner CSA net."""
    text = Path(netlist).read_text()
    sources = [f"imodelnet{index} 0 {net} dc 0 ac 0" for index, net in enumerate(inner_nets(text))]
    return add_to_subckt(text, "csa", sources)


def csa_deck(header, cells, values):
    nets = csa_nets()
    held = sorted(set(nets) - set(FREE_NETS) - {"vdd", "vss", "in", "csaout"})
    injections = []
    for index, _ in enumerate(inner_nets(Path(cells).read_text())):
        injections += [f"alter @i.xcsa.imodelnet{index}[acmag]=1", f"ac {SWEEP}",
                       f"wrdata csa_net{index}.txt i(vin) i(vout)", f"alter @i.xcsa.imodelnet{index}[acmag]=0"]
    lines = header_lines("model csa and feedback", header, cells) + [
        "Vdd vdd 0 {vdd}",
        f"Xcsa {' '.join('0' if net == 'vss' else net for net in nets)} csa",
        f"vin in 0 dc {level(values, 'in'):.9g} ac 0",
        f"vout csaout 0 dc {level(values, 'csaout'):.9g}",
        "hsense sense 0 vout 1",
        *[f"vhold_{net} {net} 0 dc {level(values, net):.9g}" for net in held],

        # Start Newton inside the CSA at the channel's own levels, because the deck holds its input and
        # output both and once fell back to a transient operating point
        *[f".nodeset v(xcsa.{net})={need(values, f'v(xchannel.xcsa.{net})', 'model_channel.log'):.9g}"
          for net in held_inner_nets(cells)],

        # Hold the feedback alone and sense its Mf current at in
        "Xfeedback fin ffbout fpz fvgf 0 fpzf feedback",
        f"vfin fin 0 dc {level(values, 'in'):.9g} ac 0",
        f"vfout ffbout 0 dc {level(values, 'csaout'):.9g}",
        f"vfpz fpz 0 dc {level(values, 'd'):.9g}",
        f"vfpzf fpzf 0 dc {level(values, 'df'):.9g}",
        f"vfvgf fvgf 0 dc {level(values, 'vgf'):.9g}",
        "hfsense fsense 0 vfin 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
        "op",
        "let feedback_current = i(vfin)",
        "print feedback_current",
        f"alter vfvgf dc = {level(values, 'vgf') + 1e-3:.9g}",
        "op",
        "let feedback_current_up = i(vfin)",
        "print feedback_current_up",
        f"alter vfvgf dc = {level(values, 'vgf'):.9g}",
        "op",
        f"noise v(sense) vin {SWEEP} 1",
        "setplot previous",
        "write csa_noise.raw",
        f"noise v(fsense) vfin {SWEEP} 1",
        "setplot previous",
        "write feedback_noise.raw",
        "alter @vin[acmag]=1",
        "alter @vfin[acmag]=1",
        f"ac {SWEEP}",
        "wrdata csa_in.txt i(vin) i(vout) i(vfin)",
        "alter @vin[acmag]=0",
        "alter @vfin[acmag]=0",
        *injections,
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return lines


def read_csa(folder):
    """Operating values, input drive, the response to a current at each inner net, and the noise densities."""
    folder = Path(folder)
    values = printed(read_log(folder, "model_csa"), "model_csa.log")
    frequency, drive = read_table(folder / "csa_in.txt", ["i(vin)", "i(vout)", "i(vfin)"])
    cells = folder / "model_cells.spice"
    if not cells.is_file():
        raise ModelError(f"{cells.name}: netlist of the CSA run missing")
    ports, devices = csa_devices(cells.read_text())
    channel = dict(zip(ports, csa_nets()))
    devices = {name: tuple(channel.get(net, net) for net in pair) for name, pair in devices.items()}
    responses = {}
    for index, net in enumerate(inner_nets(cells.read_text())):
        _, table = read_table(folder / f"csa_net{index}.txt", ["i(vin)", "i(vout)"])
        responses[net] = (table["i(vin)"], table["i(vout)"])
    noise_frequency, csa = read_raw(folder / "csa_noise.raw")
    _, feedback = read_raw(folder / "feedback_noise.raw")
    if len(noise_frequency) != len(frequency) or not np.allclose(noise_frequency, frequency):
        raise ModelError("csa_noise.raw: frequencies differ from the AC tables")
    return values, frequency, drive, responses, devices, device_powers(csa), device_powers(feedback)


# Shaper, bias and pole-zero copies, from a held CSA output

def shaper_deck(header, netlist, values):
    above = levels_above()
    _, body = subckt_lines(above, "channel")
    top = []
    for line in body:
        words = line.split()
        if words[-1].lower() == "csa":
            continue
        top.append(" ".join("0" if word.lower() == "vss" else word for word in words))
    # Keep the testbench's own lines, with its probes of channel nets moved to the top level
    bench = [line.replace("xchannel.", "") for line in detector_bench()
             if not line.lower().startswith(("xchannel", "xdet", ".nodeset"))]
    return header_lines("model shaper", header, netlist) + above + bench + top + [
        "Vdd vdd 0 {vdd}",
        f"vmodelin in 0 dc {level(values, 'in'):.9g}",
        f"vmodelcsaout csaout 0 dc {level(values, 'csaout'):.9g}",
        f"vmodelcsabuf csabuf 0 dc {level(values, 'csabuf'):.9g} ac 1",
        f".nodeset v(vref)={level(values, 'vref'):.9g}",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "let shaper_out = v(out)",
        "print shaper_out",
        f"noise v(out) vmodelcsabuf {SWEEP} 1",
        "setplot previous",
        "write shaper_noise.raw",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]


def read_shaper(folder):
    values = printed(read_log(folder, "model_shaper"), "model_shaper.log")
    frequency, spectra = read_raw(Path(folder) / "shaper_noise.raw")
    return values, frequency, device_powers(spectra)


def read_noise(folder):
    """ENC and pulse height of the reference .noise run."""
    values = printed(read_log(folder, "model_noise"), "model_noise.log")
    return need(values, "enc_e", "model_noise.log"), need(values, "height_mv", "model_noise.log")
