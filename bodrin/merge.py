# Finger merging of an extracted netlist

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bodrin.spice import parse_value

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
RESISTOR = re.compile(r"rppd|rhigh|rsil", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    """A kit device: an X line whose last bare word is the model."""
    name: str
    nodes: list
    model: str
    values: dict

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *(f"{key}={value}" for key, value in self.values.items())])


@dataclass
class Subcircuit:
    name: str
    ports: list
    before: list
    body: list  # a Device or a line of text, in the order of the file
    after: list


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_device(line):
    words = line.split()
    bare = [word for word in words if "=" not in word]
    values = dict(word.split("=", 1) for word in words if "=" in word)
    if len(bare) < 3 or any(not value for value in values.values()):
        raise NetlistError(f"unreadable device line: {line}")
    return Device(bare[0], bare[1:-1], bare[-1], {key.lower(): value for key, value in values.items()})


def read_subcircuit(text, name):
    """Split a file into the named .subckt and the lines around it."""
    before, body, after, ports, state = [], [], [], None, "before"
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if state == "before" and keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, state = words[2:], "body"
        elif state == "body" and keyword == ".ends":
            state = "after"
            after.append(line)
        elif state == "body":
            body.append(parse_device(line) if keyword.startswith("x") else line)
        else:
            (before if state == "before" else after).append(line)
    if ports is None:
        raise NetlistError(f"no .subckt {name}")
    if state != "after":
        raise NetlistError(f".subckt {name} has no .ends")
    return Subcircuit(name, ports, before, body, after)


def number(device, key, default=None):
    text = device.values.get(key)
    if text is None:
        if default is None:
            raise NetlistError(f"{device.name} has no {key}")
        return default
    try:
        return parse_value(text)
    except ValueError:
        raise NetlistError(f"{device.name}: {key}={text} is not a number") from None


def terminals(device):
    """A key that is the same for every finger of one device, whichever way round drain and source are."""
    nodes, model = [node.lower() for node in device.nodes], device.model.lower()
    if MOS.fullmatch(model):
        if len(nodes) != 4:
            raise NetlistError(f"{device.name} ({model}) has {len(nodes)} nodes, not 4")
        return model, nodes[1], nodes[3], frozenset((nodes[0], nodes[2]))
    if RESISTOR.fullmatch(model):
        return model, frozenset(nodes[:2]), *nodes[2:]
    return (model, *nodes)


def merge_fingers(devices):
    """One device for each set of parallel fingers of equal size, with m counting them.

    Each finger's junction areas are summed on its own drain and source nets and shared out evenly, because
    Magic hands the leftover diffusion of a net to one finger and m would multiply it. A finger whose source
    area is zero is left to the kit's own area formula, so it joins only fingers that are alike."""
    groups = {}
    for device in devices:
        sizes = tuple(sorted((key, value) for key, value in device.values.items() if key not in (*AREAS, "m")))
        kit_areas = number(device, "as", 0.0) <= 1e-50
        groups.setdefault((terminals(device), sizes, kit_areas), []).append(device)

    merged = []
    for (_, _, kit_areas), fingers in groups.items():
        first = fingers[0]
        drain = first.nodes[0].lower()
        count, totals = 0.0, dict.fromkeys(AREAS, 0.0)
        for finger in fingers:
            times = number(finger, "m", 1.0)
            flipped = finger.nodes[0].lower() != drain
            count += times
            for key in AREAS:
                source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
                totals[key] += times * number(finger, source_key, 0.0)
        values = {key: value for key, value in first.values.items() if key != "m"}
        for key in AREAS:
            values[key] = "0" if kit_areas else f"{totals[key] / count:.6g}"
        if count != 1:
            values["m"] = f"{count:g}"
        merged.append(Device(first.name, list(first.nodes), first.model, values))
    return merged


def schematic_names(schematic):
    """{terminal key: [(name, fingers)]} for the devices of the schematic."""
    found = {}
    for device in schematic.body:
        if isinstance(device, Device):
            fingers = number(device, "ng", 1.0) * number(device, "m", 1.0)
            found.setdefault(terminals(device), []).append((device.name, fingers))
    return found


def split_array(device, partners):
    """The merged device as its schematic instances, or None where the fingers do not divide evenly.

    An array of repeated instances (M1's, for example) keeps its instance names, so that a testbench probes the
    same devices on both netlists, and each instance draws its own mismatch as in the schematic."""
    count = number(device, "m", 1.0)
    sizes = {fingers for _, fingers in partners}
    if len(sizes) != 1 or count != len(partners) * sizes.pop():
        return None
    each = count / len(partners)
    instances = []
    for name, _ in partners:
        values = {key: value for key, value in device.values.items() if key != "m"}
        if each != 1:
            values["m"] = f"{each:g}"
        instances.append(Device(name, list(device.nodes), device.model, values))
    return instances


def wire_capacitance(line):
    words = line.split()
    try:
        return parse_value(words[3])
    except (IndexError, ValueError):
        raise NetlistError(f"unreadable capacitor line: {line}") from None


def merge(extracted, schematic):
    """Return the merged subcircuit and a line that says what was done."""
    names = schematic_names(schematic)
    devices = [item for item in extracted.body if isinstance(item, Device)]
    transistors = [device for device in devices if MOS.fullmatch(device.model)]
    if not transistors:
        raise NetlistError(f".subckt {extracted.name} holds no transistor")
    merged = merge_fingers(transistors)
    others = [device for device in devices if not MOS.fullmatch(device.model)]

    # Name each device after its schematic partners where both sides are alone on their nets
    taken = {}
    for device in merged + others:
        taken.setdefault(terminals(device), []).append(device)
    everything, named = [], 0
    for key, alike in taken.items():
        partners = names.get(key, [])
        if len(alike) == 1 and len(partners) == 1:
            alike[0].name = partners[0][0]
            named += 1
        elif len(alike) == 1 and partners:
            instances = split_array(alike[0], partners)
            if instances:
                everything.extend(instances)
                named += len(instances)
                continue
        everything.extend(alike)
    seen = [device.name.lower() for device in everything]
    if len(set(seen)) != len(seen):
        raise NetlistError(f"two devices of {extracted.name} would share a name")

    lines = everything + [item for item in extracted.body if not isinstance(item, Device)]
    capacitance = sum(wire_capacitance(line) for line in lines if isinstance(line, str) and line[:1].upper() == "C")
    summary = (f"merge: {extracted.name}: {len(transistors)} transistors in {len(merged)} devices, "
               f"{named} of {len(everything)} devices named after the schematic, {capacitance * 1e15:.1f} fF of wiring")
    return Subcircuit(extracted.name, extracted.ports, extracted.before, lines, extracted.after), summary


def write(subcircuit):
    body = [item.text() if isinstance(item, Device) else item for item in subcircuit.body]
    before = [line for line in subcircuit.before if not line.startswith("* ")]
    title = f"* {subcircuit.name}, extracted by Magic, parallel fingers merged"
    return "\n".join([title, *before, f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}", *body, *subcircuit.after, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bodrin.merge", description="Merge the parallel fingers of an extracted cell.")
    parser.add_argument("extracted", type=Path, help="the cell as signoff extract writes it")
    parser.add_argument("--schematic", type=Path, required=True, help="the cell's schematic, for device names")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--cell", help="the subcircuit to merge (default: the name of the extracted file)")
    args = parser.parse_args(argv)
    cell = args.cell or args.extracted.stem
    try:
        extracted = read_subcircuit(args.extracted.read_text(), cell)
        result, summary = merge(extracted, read_subcircuit(args.schematic.read_text(), cell))
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(write(result))
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
