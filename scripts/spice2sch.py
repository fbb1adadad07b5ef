#!/usr/bin/env python3
"""Turn an annotated SPICE leaf subcircuit into an xschem schematic built from SKY130 kit symbols."""

import argparse
import os
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

XSCHEM_VERSION = "xschem version=3.4.5 file_version=1.2"
NET_NAME = re.compile(r"^[A-Za-z0-9_.]+$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Sheet grid in xschem units
PORT_PITCH = 40
DEVICE_X = 400
CELL_WIDTH = 380
CELL_HEIGHT = 200
COLUMNS = 4
GROUP_GAP = 60
REASON_WIDTH = 48


class SourceError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    symbol: str
    model: str
    pins: tuple
    params: dict
    required: tuple
    multiplier: str = ""
    defaults: tuple = ()


FET_PARAMS = {"w": "W", "l": "L", "nf": "nf", "m": "mult", "mult": "mult",
              "ad": "ad", "as": "as", "pd": "pd", "ps": "ps"}
MIM_PARAMS = {"w": "W", "l": "L", "m": "MF", "mf": "MF"}
DIODE_PARAMS = {"area": "area", "perim": "perim"}


def fet(name):
    return Kind(f"sky130_fd_pr/{name}.sym", name, ("D", "G", "S", "B"), FET_PARAMS, ("W", "L"),
                "mult", (("nf", "1"), ("mult", "1")))


def diode(name):
    return Kind("sky130_fd_pr/diode.sym", name, ("d0", "d1"), DIODE_PARAMS, ("area", "perim"))


KINDS = {
    "sky130_fd_pr__nfet_01v8": fet("nfet_01v8"),
    "sky130_fd_pr__pfet_01v8": fet("pfet_01v8"),
    "sky130_fd_pr__nfet_g5v0d10v5": fet("nfet_g5v0d10v5"),
    "sky130_fd_pr__pfet_g5v0d10v5": fet("pfet_g5v0d10v5"),
    "sky130_fd_pr__cap_mim_m3_1": Kind(
        "sky130_fd_pr/cap_mim_m3_1.sym", "cap_mim_m3_1", ("c0", "c1"), MIM_PARAMS, ("W", "L"),
        "MF", (("MF", "1"),)),
    "sky130_fd_pr__model__parasitic__diode_pw2dn": diode("model__parasitic__diode_pw2dn"),
    "sky130_fd_pr__model__parasitic__diode_ps2dn": diode("model__parasitic__diode_ps2dn"),
    "sky130_fd_pr__model__parasitic__diode_ps2nw": diode("model__parasitic__diode_ps2nw"),
}


@dataclass
class Device:
    name: str
    nodes: list
    kind: Kind
    attributes: dict
    reason: str


@dataclass
class Group:
    label: str
    devices: list = field(default_factory=list)


@dataclass
class Subckt:
    name: str
    ports: list
    title: list
    groups: list


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# Source parsing

def logical_lines(text):
    """Yield (line number, code, comment) with '+' continuations joined."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if pending is None:
                raise SourceError(f"line {number}: continuation line with nothing to continue")
            code, _, comment = stripped[1:].partition(";")
            pending[1] += " " + code.strip()
            pending[2] = " ".join(part for part in (pending[2], comment.strip()) if part)
            continue
        if pending is not None:
            yield tuple(pending)
            pending = None
        if not stripped or stripped.startswith("*"):
            yield number, stripped, ""
            continue
        code, _, comment = stripped.partition(";")
        pending = [number, code.strip(), comment.strip()]
    if pending is not None:
        yield tuple(pending)


def check_net(name):
    if not NET_NAME.match(name):
        raise SourceError(f"net name '{name}' has characters that xschem reads as bus or label syntax")


def device_attributes(name, kind, assignments):
    values, given = {}, {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        attribute = kind.params.get(key.lower())
        if attribute is None:
            raise SourceError(f"unknown parameter '{key}' for {kind.model}")
        if key.lower() in given:
            raise SourceError(f"parameter '{key}' given twice")
        number = spice_number(value)
        if number is None:
            raise SourceError(f"parameter {key}={value} is not a plain number")
        if attribute in values and spice_number(values[attribute]) != number:
            raise SourceError(f"{name}: m and {kind.multiplier} disagree")
        given[key.lower()] = value
        values[attribute] = value

    # ngspice multiplies a subcircuit call by m only, so mult or MF alone would simulate one unit.
    if kind.multiplier and kind.multiplier in values and "m" not in given:
        count = given[kind.multiplier.lower()]
        raise SourceError(
            f"{name}: {kind.multiplier}={count} without m={count} simulates a single unit in ngspice, "
            f"while the kit symbol writes m={count}; give m")
    missing = [p for p in kind.required if p not in values]
    if missing:
        raise SourceError(f"{name} lacks {', '.join(missing)}, and the symbol default would be used silently")
    return values


def parse_device(code, reason):
    tokens = code.split()
    name = tokens[0]
    if name[0] not in "xX" or len(name) < 2:
        raise SourceError(f"only subcircuit calls (X...) of kit devices are supported: {code}")
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[1:split], tokens[split:]
    if any("=" not in token for token in assignments):
        raise SourceError(f"parameters must follow the nodes and the model: {code}")
    if len(positional) < 2:
        raise SourceError(f"device line needs nodes and a model: {code}")
    model = positional[-1].lower()
    kind = KINDS.get(model)
    if kind is None:
        raise SourceError(f"unknown model '{positional[-1]}' (supported: {', '.join(sorted(KINDS))})")
    nodes = positional[:-1]
    if len(nodes) != len(kind.pins):
        raise SourceError(f"{model} takes {len(kind.pins)} nodes, {len(nodes)} given")
    for node in nodes:
        check_net(node)
    return Device(name, nodes, kind, device_attributes(name, kind, assignments), reason)


def parse_source(text):
    title, groups, ports, name = [], [], None, None
    closed = False
    names = set()
    for line, code, comment in logical_lines(text):
        try:
            if not code:
                continue
            if code.startswith("*"):
                label = code.lstrip("*").strip()
                if not label or closed:
                    continue
                if name is None:
                    title.append(label)
                elif groups and not groups[-1].devices:
                    groups[-1].label += "\n" + label
                else:
                    groups.append(Group(label))
                continue
            code = re.sub(r"\s*=\s*", "=", code)
            lower = code.lower()
            if closed:
                raise SourceError(f"statement after .ends (one subcircuit per file): {code}")
            if lower.startswith(".subckt"):
                if name is not None:
                    raise SourceError("nested .subckt")
                tokens = code.split()
                if len(tokens) < 3 or any("=" in t for t in tokens[2:]):
                    raise SourceError(".subckt needs a name and ports, and parameters are not supported")
                name, ports = tokens[1], tokens[2:]
                for port in ports:
                    check_net(port)
                if len({p.lower() for p in ports}) != len(ports):
                    raise SourceError("repeated port on the .subckt line")
                continue
            if lower.startswith(".ends"):
                if name is None:
                    raise SourceError(".ends without .subckt")
                closed = True
                continue
            if name is None:
                raise SourceError(f"statement outside the subcircuit: {code}")
            device = parse_device(code, comment)
            if device.name.lower() in names:
                raise SourceError(f"device name {device.name} used twice")
            names.add(device.name.lower())
            if not groups:
                groups.append(Group(""))
            groups[-1].devices.append(device)
        except SourceError as error:
            raise SourceError(f"line {line}: {error}") from None
    if name is None:
        raise SourceError("no .subckt found")
    if not closed:
        raise SourceError(f"subcircuit {name} has no .ends")
    if not any(g.devices for g in groups):
        raise SourceError(f"subcircuit {name} has no devices")

    # SPICE merges nets that differ only in case, xschem keeps them apart.
    spelling = {}
    for net in ports + [n for g in groups for d in g.devices for n in d.nodes]:
        other = spelling.setdefault(net.lower(), net)
        if other != net:
            raise SourceError(f"nets {other} and {net} differ only in case")
    return Subckt(name, ports, title, groups)


# Kit symbols

def symbol_pins(symbol_dir, symbol):
    """Pin name to box centre, in the order xschem lists them in @pinlist."""
    path = symbol_dir / symbol
    if not path.is_file():
        raise SourceError(f"kit symbol {path} not found")
    pins = {}
    for raw in path.read_text().splitlines():
        match = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)", raw)
        if not match:
            continue
        x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        pin = re.search(r"\bname=([^\s}]+)", match.group(5))
        if pin is None:
            raise SourceError(f"{path}: pin box without a name")
        if "sim_pinnumber" in match.group(5):
            raise SourceError(f"{path}: pins carry sim_pinnumber, so box order is not netlist order")
        pins[pin.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def load_symbols(symbol_dir, subckt):
    table = {}
    for group in subckt.groups:
        for device in group.devices:
            kind = device.kind
            if kind.symbol not in table:
                pins = symbol_pins(symbol_dir, kind.symbol)
                if tuple(pins) != kind.pins:
                    raise SourceError(f"{kind.symbol} has pins {' '.join(pins)}, expected {' '.join(kind.pins)}")
                table[kind.symbol] = pins
    return table


# Schematic writing

def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def fmt(value):
    return f"{value:g}"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, body, x, y, size, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{escape(body)}}} {fmt(x)} {fmt(y)} 0 0 {size} {size} {{{props}}}")

    def instance(self, symbol, x, y, flip, props):
        body = "\n".join(f"{key}={value}" for key, value in props.items())
        self.lines.append(f"C {{{symbol}}} {fmt(x)} {fmt(y)} 0 {flip} {{{body}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {fmt(x1)} {fmt(y1)} {fmt(x2)} {fmt(y2)} {{lab={net}}}")

    def label(self, net, x, y, flip):
        self.labels += 1
        self.instance("devices/lab_pin.sym", x, y, flip, {"name": f"lab{self.labels}", "lab": net})


def pin_stub(pin, y):
    """Stub length and label mirroring that keep a net name clear of the symbol's own texts."""
    if pin == "G":
        return 0, 0, 0
    if pin == "B":
        return 110, 0, 1
    return 0, (-20 if y < 0 else 20), 1


def write_schematic(subckt, pins, source_label):
    sheet = Sheet()
    sheet.lines += [
        f"v {{{XSCHEM_VERSION}",
        f"* Generated by scripts/spice2sch.py from {source_label}.",
        "* Edit the SPICE source and regenerate instead of editing this file.",
        "}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
    ]
    heading = subckt.name + (f": {' '.join(subckt.title)}" if subckt.title else "")
    sheet.text(heading, 0, -160, 0.6)
    sheet.text(f"Generated from {source_label} by spice2sch.py", 0, -110, 0.3, layer=8)

    # Ports in .subckt order
    for index, port in enumerate(subckt.ports, 1):
        sheet.instance("devices/iopin.sym", 0, (index - 1) * PORT_PITCH, 0,
                       {"name": f"port{index}", "lab": port, "sim_pinnumber": index})

    # Devices by group, in reading order
    top = 0
    for group in subckt.groups:
        if group.label:
            sheet.text(group.label, DEVICE_X, top, 0.45, layer=4)
        label_height = 40 * (group.label.count("\n") + 1) if group.label else 0
        for index, device in enumerate(group.devices):
            column, row = index % COLUMNS, index // COLUMNS
            x = DEVICE_X + 60 + column * CELL_WIDTH
            y = top + label_height + 70 + row * CELL_HEIGHT
            kind = device.kind
            props = {"name": device.name[1:], "model": kind.model, "spiceprefix": device.name[0]}
            props.update(kind.defaults)
            props.update(device.attributes)
            sheet.instance(kind.symbol, x, y, 0, props)
            for pin, node in zip(kind.pins, device.nodes):
                px, py = pins[kind.symbol][pin]
                dx, dy, flip = pin_stub(pin, py)
                if dx or dy:
                    sheet.wire(x + px, y + py, x + px + dx, y + py + dy, node)
                sheet.label(node, x + px + dx, y + py + dy, flip)
            if device.reason:
                sheet.text("\n".join(textwrap.wrap(device.reason, REASON_WIDTH)), x - 40, y + 75, 0.25, layer=11)
        rows = (len(group.devices) + COLUMNS - 1) // COLUMNS
        top += label_height + rows * CELL_HEIGHT + GROUP_GAP
    return "\n".join(sheet.lines) + "\n"


def source_label(source):
    source = source.resolve()
    for parent in source.parents:
        if (parent / ".git").exists():
            return source.relative_to(parent).as_posix()
    return source.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="SPICE file holding one .subckt")
    parser.add_argument("output", type=Path, help="schematic to write, named after the subcircuit")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"),
                        help="open_pdks root (default: $PDK_ROOT)")
    parser.add_argument("--pdk", default=os.environ.get("PDK", "sky130A"),
                        help="PDK variant (default: $PDK or sky130A)")
    args = parser.parse_args(argv)

    try:
        try:
            text = args.source.read_text()
        except OSError as error:
            raise SourceError(f"cannot read {args.source}: {error.strerror}") from None
        try:
            subckt = parse_source(text)
        except SourceError as error:
            raise SourceError(f"{args.source}: {error}") from None
        # xschem names the netlist's .subckt after the schematic file.
        if args.output.suffix != ".sch" or args.output.stem != subckt.name:
            raise SourceError(f"output must be named {subckt.name}.sch to netlist as .subckt {subckt.name}")
        if not args.pdk_root:
            raise SourceError("PDK_ROOT is not set and --pdk-root is not given")
        symbol_dir = Path(args.pdk_root) / args.pdk / "libs.tech" / "xschem"
        pins = load_symbols(symbol_dir, subckt)
        schematic = write_schematic(subckt, pins, source_label(args.source))
    except SourceError as error:
        print(f"spice2sch: error: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(schematic)
    return 0


if __name__ == "__main__":
    sys.exit(main())
