#!/usr/bin/env python3
"""Wiring capacitance and device loading of two nodes of an extracted netlist, side by side."""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
NETLIST = REPOSITORY / "build" / "extracted" / "jetsam_pufdff_1.spice"

SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)", re.IGNORECASE)
PIECE = re.compile(r"__\d+$")
TERMINALS = ("ad", "as", "pd", "ps")


class BalanceError(RuntimeError):
    pass


def spice_number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise BalanceError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def net(name):
    """Net of a node name: case folded, with the __N of an RC piece taken off."""
    return PIECE.sub("", name.lower())


class Netlist:
    def __init__(self, path):
        self.path = Path(path)
        self.cell = None
        self.names = {}
        self.coupling = defaultdict(lambda: defaultdict(float))
        self.devices = []
        self.read()

    def name(self, node):
        key = net(node)
        self.names.setdefault(key, PIECE.sub("", node))
        return key

    def read(self):
        cards = []
        for number, raw in enumerate(self.path.read_text().splitlines(), 1):
            text = raw.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and cards:
                cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:])
            else:
                cards.append((f"{self.path}:{number}", text))
        for where, text in cards:
            words = text.split()
            letter = words[0][0].lower()
            if words[0].lower() == ".subckt":
                if len(words) < 2:
                    raise BalanceError(f"{where}: .subckt without a name")
                if self.cell is not None:
                    raise BalanceError(f"{where}: a second subcircuit; the netlist must hold one cell")
                self.cell = words[1]
            elif letter == "c":
                self.capacitor(where, words)
            elif letter in "xm":
                self.device(where, words)
            elif letter not in ".r":
                raise BalanceError(f"{where}: {words[0]} is a card this reader does not know")
        if self.cell is None:
            raise BalanceError(f"{self.path} holds no subcircuit")

    def capacitor(self, where, words):
        if len(words) < 4:
            raise BalanceError(f"{where}: capacitor {words[0]} without a value")
        value = spice_number(words[3], where)
        if value < 0:
            raise BalanceError(f"{where}: capacitor {words[0]} is negative")
        first, second = self.name(words[1]), self.name(words[2])
        # a capacitor between two pieces of one net loads no other net
        if first != second:
            self.coupling[first][second] += value
            self.coupling[second][first] += value

    def device(self, where, words):
        nodes = [word for word in words[1:] if "=" not in word]
        given = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                given[key.lower()] = value
        self.devices.append((where, words[0], [self.name(node) for node in nodes[:-1]], given))

    def nodes(self):
        found = set(self.coupling)
        for _, _, nodes, _ in self.devices:
            found.update(nodes)
        return found

    def loading(self, node):
        """Drain and source area and perimeter (um2, um) and gate area (um2) of the devices on a node."""
        result = {"diffusion_area_um2": 0.0, "diffusion_perimeter_um": 0.0, "gate_area_um2": 0.0,
                  "diffusion_terminals": 0, "gates": 0}
        for where, name, nodes, given in self.devices:
            if node not in nodes:
                continue
            if len(nodes) != 4 or "w" not in given or "l" not in given:
                raise BalanceError(f"{where}: {name} on {self.names[node]} is not a four-terminal MOS with w and l")
            drain, gate, source, _ = nodes
            multiplier = spice_number(given.get("m", "1"), where)
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal != node:
                    continue
                for key in (area, perimeter):
                    if key not in given:
                        raise BalanceError(f"{where}: {name} on {self.names[node]} has no {key}")
                result["diffusion_area_um2"] += multiplier * spice_number(given[area], where) * 1e12
                result["diffusion_perimeter_um"] += multiplier * spice_number(given[perimeter], where) * 1e6
                result["diffusion_terminals"] += 1
            if gate == node:
                width, length = spice_number(given["w"], where), spice_number(given["l"], where)
                result["gate_area_um2"] += multiplier * width * length * 1e12
                result["gates"] += 1
        return result


def balance(path, first="s", second="t"):
    netlist = Netlist(path)
    nodes = [net(first), net(second)]
    if nodes[0] == nodes[1]:
        raise BalanceError(f"{first} and {second} are one net")
    present = netlist.nodes()
    for node, given in zip(nodes, (first, second)):
        if node not in present:
            raise BalanceError(f"{path} has no node {given}")
        if node not in netlist.coupling:
            raise BalanceError(f"{path}: no capacitor on {given}, so the netlist was not extracted with wiring")
    a, b = nodes
    totals = [sum(netlist.coupling[node].values()) for node in nodes]
    difference = totals[0] - totals[1]
    mean = (totals[0] + totals[1]) / 2
    others = sorted((set(netlist.coupling[a]) | set(netlist.coupling[b])) - set(nodes))
    return {
        "netlist": str(path),
        "cell": netlist.cell,
        "nodes": [netlist.names[node] for node in nodes],
        "total_fF": [total * 1e15 for total in totals],
        "difference_fF": difference * 1e15,
        "share": difference / mean,
        "between_fF": netlist.coupling[a][b] * 1e15,
        "coupling_fF": {netlist.names[other]: [netlist.coupling[a][other] * 1e15, netlist.coupling[b][other] * 1e15]
                        for other in others},
        "loading": [netlist.loading(node) for node in nodes],
    }


def signed(value, places):
    # rounded first, so that a difference of a few ulp prints as +0 and not -0
    return f"{round(value, places) + 0.0:+.{places}f}"


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                               for column, (cell, width) in enumerate(zip(row, widths))) for row in rows)


def text(result):
    a, b = result["nodes"]
    lines = [f"netlist  {result['netlist']} ({result['cell']})", "", "wiring capacitance, fF"]
    rows = [("net", a, b, f"{a} - {b}")]
    for other, (first, second) in result["coupling_fF"].items():
        rows.append((other, f"{first:.3f}", f"{second:.3f}", signed(first - second, 3)))
    between = result["between_fF"]
    rows.append((f"{a} to {b}", f"{between:.3f}", f"{between:.3f}", signed(0.0, 3)))
    first, second = result["total_fF"]
    rows.append(("total", f"{first:.3f}", f"{second:.3f}", signed(result["difference_fF"], 3)))
    lines.append(table(rows))
    lines.append(f"difference {a} - {b}: {signed(result['difference_fF'], 3)} fF, "
                 f"{signed(result['share'] * 100, 2)} % of the mean {(first + second) / 2:.3f} fF")
    lines += ["", "device terminals"]
    first, second = result["loading"]
    rows = [("", a, b, f"{a} - {b}")]
    for key, label, places in (("diffusion_area_um2", "drain and source area, um2", 4),
                               ("diffusion_perimeter_um", "drain and source perimeter, um", 3),
                               ("gate_area_um2", "gate area, um2", 4)):
        rows.append((label, f"{first[key]:.{places}f}", f"{second[key]:.{places}f}",
                     signed(first[key] - second[key], places)))
    for key, label in (("diffusion_terminals", "drain and source terminals"), ("gates", "gates")):
        rows.append((label, str(first[key]), str(second[key]), f"{first[key] - second[key]:+d}"))
    lines.append(table(rows))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=NETLIST, type=Path)
    parser.add_argument("--nodes", nargs=2, default=["s", "t"], metavar=("FIRST", "SECOND"))
    parser.add_argument("--json", action="store_true")
    args = parser.parse_args(arguments)
    try:
        result = balance(args.netlist, *args.nodes)
    except (BalanceError, OSError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=2) if args.json else text(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
