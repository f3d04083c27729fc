"""The flat subcircuit that `signoff extract` writes."""

import re
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}


class NetlistError(RuntimeError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    unit = match.group(2).lower()
    scale = SUFFIX.get(unit[:1] if not unit.startswith("meg") else "meg", None)
    if unit.startswith("meg"):
        scale = 1e6
    if scale is None:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * scale


class Subcircuit:
    def __init__(self, name, ports, lines):
        self.name = name
        self.ports = ports
        self.lines = lines

    def devices(self):
        """Transistor cards as (name, drain, gate, source, bulk, model, parameters)."""
        found = []
        for line in self.lines:
            fields = line.split()
            if not fields or fields[0][0].upper() not in "XM":
                continue
            nodes, params = [], {}
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    params[key.lower()] = spice_number(value)
                else:
                    nodes.append(field)
            if len(nodes) != 5:
                continue
            drain, gate, source, bulk, model = nodes
            found.append((fields[0], drain, gate, source, bulk, model, params))
        return found

    def capacitors(self):
        """Wiring capacitors as (a, b, farads)."""
        found = []
        for line in self.lines:
            fields = line.split()
            if fields and fields[0][0].upper() == "C":
                if len(fields) < 4:
                    raise NetlistError(f"{self.name}: capacitor card without a value: {line}")
                found.append((fields[1], fields[2], spice_number(fields[3])))
        return found

    def wiring_capacitance(self, node):
        return sum(value for a, b, value in self.capacitors() if node in (a, b) and a != b)


def read_subcircuit(path, cell):
    """The subcircuit `cell` of an extracted netlist; fails where it is missing or cut short."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: no such netlist; run `signoff extract` first")
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body, ports, inside = [], None, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2 and fields[1] == cell:
            ports = fields[2:]
            inside = True
            continue
        if inside and keyword.startswith(".ends"):
            subcircuit = Subcircuit(cell, ports, body)
            if not subcircuit.devices():
                raise NetlistError(f"{path}: subcircuit {cell} holds no transistor")
            return subcircuit
        if inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit named {cell}")
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
