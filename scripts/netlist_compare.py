#!/usr/bin/env python3
"""Check that xschem's netlist of a generated schematic is the same circuit as its SPICE source."""

import argparse
import re
import sys
from dataclasses import dataclass, field

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
TOLERANCE = 1e-9


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Family:
    terminals: tuple
    compared: tuple
    multiplier: str = ""
    required_in_xschem: tuple = ()
    ignored_in_xschem: tuple = ()


FET = Family(("D", "G", "S", "B"), ("w", "l", "nf", "ad", "as", "pd", "ps"), "mult",
             ("ad", "as", "pd", "ps"), ("nrd", "nrs", "sa", "sb", "sd"))
MIM = Family(("c0", "c1"), ("w", "l"), "mf")
DIODE = Family(("anode", "cathode"), ("area", "perim"))
DEFAULTS = {"nf": 1.0, "m": 1.0}
FAMILIES = (
    (re.compile(r"^sky130_fd_pr__[np]fet_(01v8|g5v0d10v5)$"), FET),
    (re.compile(r"^sky130_fd_pr__cap_mim_m3_1$"), MIM),
    (re.compile(r"^sky130_fd_pr__model__parasitic__diode_(pw2dn|ps2dn|ps2nw)$"), DIODE),
)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def tokens_of(code):
    """Split on blanks outside quotes and braces."""
    tokens, current, closing = [], "", None
    for char in code:
        if closing:
            current += char
            if char == closing:
                closing = None
        elif char in "'\"{":
            current += char
            closing = "}" if char == "{" else char
        elif char.isspace():
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if closing:
        raise NetlistError(f"unbalanced {closing} in: {code}")
    if current:
        tokens.append(current)
    return tokens


def statements(text):
    """Yield (line number, statement) with comments dropped and '+' continuations joined."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.partition(";")[0].strip()
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation line with nothing to continue")
            pending[1] += " " + stripped[1:]
            continue
        if pending is not None:
            yield tuple(pending)
            pending = None
        if stripped and not stripped.startswith("*"):
            pending = [number, stripped]
    if pending is not None:
        yield tuple(pending)


def read_netlist(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    subckts, current = [], None
    for number, code in statements(text):
        try:
            code = re.sub(r"\s*=\s*", "=", code)
            tokens = tokens_of(code)
            if not tokens:
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError("nested .subckt")
                if len(tokens) < 2 or any("=" in t for t in tokens[2:]):
                    raise NetlistError("unsupported .subckt line")
                current = Subckt(tokens[1], tokens[2:])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                subckts.append(current)
                current = None
            elif keyword == ".end" and current is None:
                continue
            elif keyword.startswith("x") and current is not None:
                split = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
                if split < 3 or any("=" not in t for t in tokens[split:]):
                    raise NetlistError(f"cannot read device line: {code}")
                params = {}
                for assignment in tokens[split:]:
                    key, _, value = assignment.partition("=")
                    if key.lower() in params:
                        raise NetlistError(f"parameter {key} given twice")
                    params[key.lower()] = value
                device = Device(tokens[0], tokens[1:split - 1], tokens[split - 1].lower(), params, number)
                if device.name.lower() in {d.lower() for d in current.devices}:
                    raise NetlistError(f"device {device.name} appears twice")
                current.devices[device.name] = device
            else:
                raise NetlistError(f"unsupported statement: {code}")
        except NetlistError as error:
            raise NetlistError(f"{path}: line {number}: {error}") from None
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if len(subckts) != 1:
        raise NetlistError(f"{path}: expected exactly one subcircuit, found {len(subckts)}")
    return subckts[0]


def family_of(device, path):
    for pattern, family in FAMILIES:
        if pattern.match(device.model):
            return family
    raise NetlistError(f"{path}: line {device.line}: no comparison rule for model {device.model}")


def numeric(device, key, default=None):
    """Value of a parameter, the default when absent, or NaN when it is not a plain number."""
    if key not in device.params:
        return default
    value = spice_number(device.params[key])
    return float("nan") if value is None else value


def same(a, b):
    if a is None or b is None:
        return a is b
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b), 1e-30)


def compare_device(source, generated, family):
    differences = []
    name = source.name
    if source.model != generated.model:
        differences.append(f"{name}: model {source.model} became {generated.model}")
        return differences
    if len(source.nodes) != len(family.terminals):
        differences.append(f"{name}: source has {len(source.nodes)} nodes for {len(family.terminals)} terminals")
    if len(generated.nodes) != len(source.nodes):
        differences.append(f"{name}: {len(source.nodes)} nodes in source, {len(generated.nodes)} in xschem")
    for terminal, a, b in zip(family.terminals, source.nodes, generated.nodes):
        if a != b:
            differences.append(f"{name}: terminal {terminal} on {a} in source, on {b} in xschem")

    # Parameters
    known = set(family.compared) | {"m"} | ({family.multiplier} if family.multiplier else set())
    for key in source.params:
        if key not in known:
            differences.append(f"{name}: source parameter {key} has no comparison rule")
    allowed = known | set(family.ignored_in_xschem)
    for key in generated.params:
        if key not in allowed:
            differences.append(f"{name}: unexpected parameter {key}={generated.params[key]} in xschem netlist")
    for key in family.required_in_xschem:
        if key not in generated.params:
            differences.append(f"{name}: {key} missing in xschem netlist")
    for key in family.compared:
        if key in family.required_in_xschem and key not in source.params:
            continue
        a, b = numeric(source, key, DEFAULTS.get(key)), numeric(generated, key, DEFAULTS.get(key))
        if not same(a, b):
            shown = [device.params.get(key, "(absent)") for device in (source, generated)]
            differences.append(f"{name}: {key} is {shown[0]} in source, {shown[1]} in xschem")

    # Multiplier (ngspice scales by m only, so mult or MF must agree with it)
    m_source, m_generated = numeric(source, "m", 1.0), numeric(generated, "m", 1.0)
    if not same(m_source, m_generated):
        differences.append(f"{name}: m is {m_source:g} in source, {m_generated:g} in xschem")
    if family.multiplier:
        key = family.multiplier
        own, written = numeric(generated, key), generated.params.get(key, "(absent)")
        if not same(own, m_generated):
            differences.append(f"{name}: xschem writes {key}={written} with m={m_generated:g}")
        given = numeric(source, key)
        if given is not None and not same(given, own):
            differences.append(f"{name}: {key} is {source.params[key]} in source, {written} in xschem")
    return differences


def compare(source_path, generated_path):
    source = read_netlist(source_path)
    generated = read_netlist(generated_path)
    differences = []
    if source.name != generated.name:
        differences.append(f"subckt name {source.name} in source, {generated.name} in xschem")
    if source.ports != generated.ports:
        differences.append(f"ports {' '.join(source.ports)} in source, {' '.join(generated.ports)} in xschem")
    for name, device in source.devices.items():
        if name not in generated.devices:
            differences.append(f"{name}: missing in xschem netlist")
            continue
        differences += compare_device(device, generated.devices[name], family_of(device, source_path))
    for name, device in generated.devices.items():
        if name not in source.devices:
            differences.append(f"{name}: extra device {device.model} in xschem netlist")
    return source, differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="hand-written SPICE subcircuit")
    parser.add_argument("xschem", help="xschem netlist of the generated schematic")
    args = parser.parse_args(argv)
    try:
        source, differences = compare(args.source, args.xschem)
    except NetlistError as error:
        print(f"netlist_compare: error: {error}", file=sys.stderr)
        return 2
    for line in differences:
        print(f"DIFF {line}")
    if differences:
        print(f"netlist_compare: {len(differences)} differences between {args.source} and {args.xschem}")
        return 1
    print(f"netlist_compare: {source.name} matches, {len(source.ports)} ports, {len(source.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
