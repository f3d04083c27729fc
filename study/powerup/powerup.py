#!/usr/bin/env python3
"""Power-up study of jetsam_pufdff_1 and its baseline jetsam_dff_1: systematic offset of netlist variants,
random offset spread, share of ones, S/T balance."""

import argparse
import hashlib
import math
import statistics
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

STUDY = Path(__file__).resolve().parent
REPOSITORY = STUDY.parent.parent
sys.path.insert(0, str(REPOSITORY / "study"))
sys.path.insert(0, str(REPOSITORY / "tests"))
import balance  # noqa: E402
import benchrun  # noqa: E402

TRIM = STUDY / "powerup_trim.sp"
DECK = STUDY / "powerup.sp"
WORK = REPOSITORY / "build" / "study" / "powerup"
READ_AFTER = 20e-9
LONGEST_RAMP = 10e-3
STEP_FLOOR = 50e-12
STEPS_PER_RAMP = 1000
READ_GRID = 1e-9
SEARCH_MV = 512
Z95 = 1.959963984540054
PLANT_NODE = "s_plant"
PLACEHOLDER = re.compile(r"\b(RAMP90|RAMP|READ|TMAX|GRID|PORTS|CELL)\b")
SEEDS = re.compile(r"([0-9]+)-([0-9]+)")

# I3's NMOS and PMOS in each cell, by the nets of their channel terminals
CELLS = {
    "jetsam_pufdff_1": ({"x3", "vss"}, {"y3", "vdd"}),
    "jetsam_dff_1": ({"t", "vss"}, {"t", "vdd"}),
}

# nets of the decks; a cell without PUF_B leaves puf_b on its own source
DECK_NETS = ("d", "clk", "puf_b", "q", "q_n", "vdd", "vss")
OPTIONAL_NETS = {"puf_b"}

# named variants, in the edit language of the --variant argument
VARIANTS = {
    "extracted": "",
    "no_wiring": "drop:*-*",
    "slave_no_wiring": "drop:s,t-*",
    "clock_to_rails": "move:s,t-clkb-vdd+move:s,t-clki-vss",
    "g3_on_clocks": "gate:t-vdd-clkb+gate:t-vss-clki",
    "outputs_no_wiring": "drop:n1s,n1t,q,q_n-*",
    "g1d_on_mb": "channel:t-vss-mb",
    "dummy_clocks": "inverter:vss-dclkb-clkb+inverter:dclkb-dclki-clki+gate:t-vdd-dclkb+gate:t-vss-dclki",
    "g3_on_dummy_clocks": "inverter:vss-dclkb-clkb+inverter:dclkb-dclki-clki+gate:x3-vdd-dclkb+gate:y3-vss-dclki",
    "dummy_clocki": "inverter:vdd-dclki-clki+gate:t-vss-dclki",
}
FIELDS = {"drop": 2, "move": 3, "gate": 3, "channel": 3, "add": 3, "inverter": 3}


class PowerupError(RuntimeError):
    pass


def key(node):
    return node.lower()


class Netlist:
    """The cards of a netlist holding one subcircuit, with continuation lines joined."""

    def __init__(self, text, where="netlist"):
        self.where = where
        self.cards = []
        for line in text.splitlines():
            if line.startswith("+") and self.cards:
                self.cards[-1] += " " + line[1:].strip()
            else:
                self.cards.append(line.rstrip())
        starts = [card for card in self.cards if card.lower().startswith(".subckt")]
        ends = [card for card in self.cards if card.lower().startswith(".ends")]
        if len(starts) != 1 or len(ends) != 1:
            raise PowerupError(f"{where}: holds {len(starts)} .subckt and {len(ends)} .ends cards, "
                               f"not one subcircuit")
        words = starts[0].split()
        if len(words) < 2:
            raise PowerupError(f"{where}: the .subckt card has no name")
        self.name, self.ports = words[1], words[2:]
        self.spelling = {}
        for node in starts[0].split()[2:]:
            self.spelling.setdefault(key(node), node)
        for index in self.capacitors():
            for node in self.cards[index].split()[1:3]:
                self.spelling.setdefault(key(node), node)
        for _, nodes in self.devices():
            for node in nodes:
                self.spelling.setdefault(key(node), node)

    def text(self):
        return "\n".join(self.cards) + "\n"

    def capacitors(self):
        found = []
        for index, card in enumerate(self.cards):
            if card[:1].lower() == "c":
                if len(card.split()) < 4:
                    raise PowerupError(f"{self.where}: {card!r} is a capacitor without a value")
                found.append(index)
        return found

    def devices(self):
        """Four-terminal devices (drain, gate, source, bulk) as (card index, nodes)."""
        found = []
        for index, card in enumerate(self.cards):
            if card[:1].lower() in "xm":
                nodes = [word for word in card.split()[1:] if "=" not in word][:-1]
                if len(nodes) == 4:
                    found.append((index, nodes))
        return found

    def insert(self, card):
        ends = next(index for index, text in enumerate(self.cards) if text.lower().startswith(".ends"))
        self.cards.insert(ends, card)


# netlist edits

def parse_edit(text):
    kind, colon, rest = text.partition(":")
    if not colon or kind not in FIELDS:
        raise PowerupError(f"{text!r} is neither a named variant ({', '.join(VARIANTS)}) nor an edit "
                           f"({', '.join(FIELDS)})")
    fields = rest.split("-")
    if len(fields) != FIELDS[kind] or not all(fields):
        raise PowerupError(f"{text!r}: {kind} takes {FIELDS[kind]} fields joined by '-'")
    if kind == "add":
        try:
            femto = float(fields[2])
        except ValueError:
            raise PowerupError(f"{text!r}: {fields[2]!r} is not a capacitance in fF") from None
        if not 0 < femto < math.inf:
            raise PowerupError(f"{text!r}: the capacitance must be positive and finite")
        fields[2] = femto
    return kind, fields


def parse_variant(variant):
    """Edits of a variant: named variants and edits joined by '+'."""
    edits = []
    for part in variant.split("+"):
        if part in VARIANTS:
            edits += parse_variant(VARIANTS[part]) if VARIANTS[part] else []
        else:
            edits.append(parse_edit(part))
    return edits


def nets(netlist, field, edit, wildcard=True):
    """Nets named by a field: a comma-separated list, or * for any net."""
    if field == "*":
        if not wildcard:
            raise PowerupError(f"{edit}: * cannot stand for the new net")
        return None
    names = {key(name) for name in field.split(",")}
    if "" in names:
        raise PowerupError(f"{edit}: empty net name in {field!r}")
    for name in names:
        if name not in netlist.spelling:
            raise PowerupError(f"{edit}: {netlist.where} has no net {name}")
    return names


def among(node, names):
    return names is None or key(node) in names


def apply_edit(netlist, kind, fields):
    edit = f"{kind}:{'-'.join(map(str, fields))}"
    changed = 0
    if kind == "drop":
        first, second = nets(netlist, fields[0], edit), nets(netlist, fields[1], edit)
        capacitors = set(netlist.capacitors())
        keep = []
        for index, card in enumerate(netlist.cards):
            if index in capacitors:
                a, b = card.split()[1:3]
                if (among(a, first) and among(b, second)) or (among(b, first) and among(a, second)):
                    changed += 1
                    continue
            keep.append(card)
        netlist.cards = keep
    elif kind == "move":
        node, old = nets(netlist, fields[0], edit), nets(netlist, fields[1], edit)
        nets(netlist, fields[2], edit, wildcard=False)
        new = netlist.spelling[key(fields[2])]
        for index in netlist.capacitors():
            words = netlist.cards[index].split()
            for near, far in ((1, 2), (2, 1)):
                if among(words[near], node) and among(words[far], old):
                    words[far] = new
                    netlist.cards[index] = " ".join(words)
                    changed += 1
                    break
    elif kind == "gate":
        node, old = nets(netlist, fields[0], edit), nets(netlist, fields[1], edit)
        nets(netlist, fields[2], edit, wildcard=False)
        new = netlist.spelling[key(fields[2])]
        for index, (drain, gate, source, _) in netlist.devices():
            if (among(drain, node) or among(source, node)) and among(gate, old):
                words = netlist.cards[index].split()
                words[2] = new
                netlist.cards[index] = " ".join(words)
                changed += 1
    elif kind == "channel":
        node, old = nets(netlist, fields[0], edit), nets(netlist, fields[1], edit)
        nets(netlist, fields[2], edit, wildcard=False)
        new = netlist.spelling[key(fields[2])]
        for index, (drain, gate, source, _) in netlist.devices():
            for near, far, position in ((drain, source, 3), (source, drain, 1)):
                if among(near, node) and among(far, old):
                    words = netlist.cards[index].split()
                    words[position] = new
                    netlist.cards[index] = " ".join(words)
                    changed += 1
                    break
    elif kind == "inverter":
        changed = add_inverter(netlist, fields, edit)
    elif kind == "add":
        for field in fields[:2]:
            nets(netlist, field, edit, wildcard=False)
        first, second = (netlist.spelling[key(field)] for field in fields[:2])
        names = {card.split()[0].lower() for card in netlist.cards if card.strip()}
        number = 0
        while f"cadd{number}" in names:
            number += 1
        netlist.insert(f"Cadd{number} {first} {second} {fields[2] * 1e-15:.6e}")
        changed = 1
    if not changed:
        raise PowerupError(f"{edit}: matches nothing in {netlist.where}")


def add_inverter(netlist, fields, edit):
    """A copy of the inverter that drives LIKE, with its input on IN and its output on the new net OUT."""
    nets(netlist, fields[0], edit, wildcard=False)
    nets(netlist, fields[2], edit, wildcard=False)
    given, output, like = netlist.spelling[key(fields[0])], fields[1], key(fields[2])
    if key(output) in netlist.spelling or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", output):
        raise PowerupError(f"{edit}: the output {output!r} must be a new net name")
    drivers = [(index, nodes) for index, nodes in netlist.devices() if like in (key(nodes[0]), key(nodes[2]))]
    gates = {key(nodes[1]) for _, nodes in drivers}
    rails = sorted(key(nodes[2] if key(nodes[0]) == like else nodes[0]) for _, nodes in drivers)
    if len(gates) != 1 or len(drivers) < 2 or set(rails) != {"vdd", "vss"}:
        raise PowerupError(f"{edit}: {like} is not the output of an inverter between VDD and VSS "
                           f"in {netlist.where}")
    names = {card.split()[0].lower() for card in netlist.cards if card.strip()}
    number = 0
    for index, nodes in drivers:
        while f"xinv{number}" in names:
            number += 1
        names.add(f"xinv{number}")
        words = netlist.cards[index].split()
        words[0] = f"Xinv{number}"
        words[2] = given
        words[1 if key(nodes[0]) == like else 3] = output
        netlist.insert(" ".join(words))
    netlist.spelling[key(output)] = output
    return len(drivers)


def variant_netlist(text, variant, where="netlist"):
    netlist = Netlist(text, where)
    for kind, fields in parse_variant(variant):
        apply_edit(netlist, kind, fields)
    return netlist


def known_cell(cell):
    if cell not in CELLS:
        raise PowerupError(f"cell {cell!r}: the driver knows {', '.join(CELLS)}")
    return CELLS[cell]


def plant(netlist, cell="jetsam_pufdff_1"):
    """A source {plant} in series with the gate of I3's two devices: gate on s, the NMOS between
    x3 and vss and the PMOS between y3 and vdd in jetsam_pufdff_1, both on t in jetsam_dff_1.
    Magic does not keep drain and source in order, so either counts."""
    ends = known_cell(cell)
    if PLANT_NODE in netlist.spelling:
        raise PowerupError(f"{netlist.where} already has a net {PLANT_NODE}")
    found = ([], [])
    for index, (drain, gate, source, _) in netlist.devices():
        if key(gate) == "s":
            for side, pair in enumerate(ends):
                if {key(drain), key(source)} == pair:
                    found[side].append(index)
    if [len(indices) for indices in found] != [1, 1]:
        names = [" and ".join(sorted(pair)) for pair in ends]
        raise PowerupError(f"{netlist.where}: I3 of {cell} must be exactly two devices with gate s, one "
                           f"between {names[0]} and one between {names[1]}; found {len(found[0])} and "
                           f"{len(found[1])}")
    for index in found[0] + found[1]:
        words = netlist.cards[index].split()
        words[2] = PLANT_NODE
        netlist.cards[index] = " ".join(words)
    netlist.insert(f"Vplant {PLANT_NODE} {netlist.spelling['s']} {{plant}}")
    return netlist


def dut(netlist, cell):
    """The cell's name and its ports as deck nets, in the order of its .subckt card."""
    known_cell(cell)
    if key(netlist.name) != key(cell):
        raise PowerupError(f"{netlist.where} holds {netlist.name}, not {cell}")
    nets = [key(port) for port in netlist.ports]
    unknown = [port for port, net in zip(netlist.ports, nets) if net not in DECK_NETS]
    missing = set(DECK_NETS) - OPTIONAL_NETS - set(nets)
    if unknown or missing or len(set(nets)) != len(nets):
        raise PowerupError(f"{netlist.where}: the ports of {netlist.name} ({' '.join(netlist.ports)}) must be "
                           f"{', '.join(DECK_NETS)}, PUF_B optional, each once")
    return cell, nets


# decks and runs

def ramp_time(text):
    try:
        value = balance.spice_number(text, "--ramp")
    except balance.BalanceError as error:
        raise PowerupError(str(error)) from None
    # a bare number is seconds, so a ramp meant in ns would run for hours
    if not 0 < value <= LONGEST_RAMP:
        raise PowerupError(f"ramp {text}: must be above 0 and at most {LONGEST_RAMP * 1e3:g} ms")
    return value


def max_step(ramp):
    """Longest time step: the 50 ps of the first runs up to a 50 ns ramp, then a thousandth of the ramp."""
    return max(STEP_FLOOR, ramp / STEPS_PER_RAMP)


def finer_step(text, ramps):
    """A longest step given on the command line, to check the scaled one; it may only be finer."""
    if text is None:
        return None
    try:
        value = balance.spice_number(text, "--max-step")
    except balance.BalanceError as error:
        raise PowerupError(str(error)) from None
    limit = min(max_step(ramp) for ramp in ramps)
    # 1n against 1u / 1000 must pass despite rounding
    if not 0 < value <= limit * (1 + 1e-9):
        raise PowerupError(f"--max-step {text}: must be above 0 and at most the scaled step, "
                           f"{limit * 1e12:g} ps here")
    return value


def step_line(step):
    if step is None:
        return (f"longest max({STEP_FLOOR * 1e12:g} ps, ramp / {STEPS_PER_RAMP}); breakpoints every "
                f"{READ_GRID * 1e9:g} ns from the end of the ramp to the read")
    return (f"longest {step * 1e12:g} ps (--max-step); breakpoints every {READ_GRID * 1e9:g} ns from the "
            f"end of the ramp to the read")


def deck_text(deck, ramp, cell, step=None):
    """The deck with the ramp, 90% of it, the read time, the longest step, the spacing of the
    breakpoints before the read and the cell (name and port nets, from dut) written in; comment
    lines are kept."""
    name, nets = cell
    values = {"RAMP": ramp, "RAMP90": 0.9 * ramp, "READ": ramp + READ_AFTER, "TMAX": step or max_step(ramp),
              "GRID": READ_GRID}
    words = {"CELL": name, "PORTS": " ".join(nets)}
    found = set()

    # twelve digits: with six, the read 20 ns after a 10 ms ramp would fall on the ramp's end
    def value(match):
        found.add(match.group(1))
        if match.group(1) in words:
            return words[match.group(1)]
        return f"{values[match.group(1)]:.12g}"

    lines = [line if line.lstrip().startswith("*") else PLACEHOLDER.sub(value, line)
             for line in Path(deck).read_text().splitlines()]
    missing = {"RAMP", "READ", "TMAX", "CELL", "PORTS"} - found
    if missing:
        raise PowerupError(f"{deck} has no {' or '.join(sorted(missing))} to write the times in")
    return "\n".join(lines) + "\n"


def simulate(text, netlist, folder, name, vdd, temp, seed=None, params=None, timeout=3600, process="tt"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return benchrun.run(deck, netlist, folder, vdd=vdd, temp=temp, process=process, seed=seed,
                            params=params, timeout=timeout)
    except (benchrun.BenchError, subprocess.TimeoutExpired) as error:
        raise PowerupError(f"{name}: {error}") from None
    finally:
        if (folder / "run.log").exists():
            shutil.copy(folder / "run.log", folder / f"{name}.log")


def one(figures, name, where):
    values = figures.get(name, [])
    if len(values) != 1:
        raise PowerupError(f"{where}: printed {name} {len(values)} times, not once")
    return values[0]


def on_workers(tasks, work, jobs):
    """Results of task(folder) for each task, on jobs workers with one folder each; the first
    failure cancels what has not started and is raised."""
    folders = queue.Queue()
    for number in range(1, jobs + 1):
        folder = Path(work) / f"w{number}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)

    def call(task):
        folder = folders.get()
        try:
            return task(folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(jobs) as executor:
        futures = [executor.submit(call, task) for task in tasks]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
        wait([future for future in futures if not future.cancelled()])
    for future in futures:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


def copy_netlist(path, work):
    """A copy of the netlist in the work folder, read once, so that a rewrite during the run does
    not reach it; with its sha256. A CDL (.cdl) is copied as an ngspice subcircuit."""
    data = Path(path).read_bytes()
    copy = Path(work) / "netlist" / Path(path).name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_bytes(data)
    if copy.suffix.lower() == ".cdl":
        spice = copy.with_suffix(".spice")
        spice.write_text(benchrun.cdl_subcircuit(copy))
        copy = spice
    return copy, hashlib.sha256(data).hexdigest()


# share statistics

def wilson(successes, trials, z=Z95):
    if trials < 1 or not 0 <= successes <= trials:
        raise PowerupError(f"no interval for {successes} of {trials}")
    share = successes / trials
    scale = 1 + z * z / trials
    centre = (share + z * z / (2 * trials)) / scale
    half = z * math.sqrt(share * (1 - share) / trials + z * z / (4 * trials * trials)) / scale
    return max(0.0, centre - half), min(1.0, centre + half)


def summary(samples):
    """Share of ones over the settled samples of [(seed, figures)]; unsettled ones are listed."""
    ones, settled, unsettled, settles = 0, 0, [], []
    for seed, figures in samples:
        settle = one(figures, "settle_ns", f"seed {seed}")
        responses = figures.get("powerup", [])
        if not responses:
            unsettled.append(seed)
        else:
            response = one(figures, "powerup", f"seed {seed}")
            if response not in (0, 1):
                raise PowerupError(f"seed {seed}: powerup = {response:g} is not 0 or 1")
            settled += 1
            ones += int(response)
        settles.append((settle, seed))
    if not settled:
        raise PowerupError(f"none of {len(samples)} samples settled, so there is no share "
                           f"(seeds {', '.join(map(str, unsettled))})")
    low, high = wilson(ones, settled)
    longest = max(settles, key=lambda pair: (pair[0], -pair[1]))
    return {"samples": len(samples), "settled": settled, "unsettled": unsettled, "ones": ones,
            "share": ones / settled, "low": low, "high": high,
            "settle_mean_ns": sum(value for value, _ in settles) / len(settles),
            "settle_max_ns": longest[0], "settle_max_seed": longest[1]}


def seed_range(text):
    """Seeds of --seeds, FIRST-LAST from 1; two at least, for a standard deviation."""
    match = SEEDS.fullmatch(text)
    if not match:
        raise PowerupError(f"--seeds {text}: must be FIRST-LAST, for example 1-20")
    first, last = int(match.group(1)), int(match.group(2))
    if not 1 <= first < last:
        raise PowerupError(f"--seeds {text}: must start at 1 or later and hold two seeds at least")
    return list(range(first, last + 1))


def spread(offsets):
    """Mean and sample standard deviation (n - 1) of the offsets of [(seed, mV)]."""
    if len(offsets) < 2:
        raise PowerupError(f"{len(offsets)} seeds give no standard deviation")
    beyond = [seed for seed, value in offsets if not abs(value) <= SEARCH_MV]
    if beyond:
        raise PowerupError(f"seeds {', '.join(map(str, beyond))}: no flip within {SEARCH_MV} mV, so "
                           f"there is no spread")
    values = [value for _, value in offsets]
    return statistics.mean(values), statistics.stdev(values)


def predicted_share(offset_mv, sigma_mv):
    """Share of ones from a systematic offset and a normal random spread, Phi(offset / sigma);
    a positive offset leans to Q = 1."""
    if not (math.isfinite(offset_mv) and math.isfinite(sigma_mv)) or sigma_mv <= 0:
        raise PowerupError(f"no share for offset {offset_mv} mV and sigma {sigma_mv} mV; sigma must be "
                           f"positive and both finite")
    return 0.5 * (1 + math.erf(offset_mv / (sigma_mv * math.sqrt(2))))


def shown_offset(value):
    # powerup_trim.sp doubles its search up to 512 mV and prints 768 mV when nothing flips
    if abs(value) > SEARCH_MV:
        return f"beyond {math.copysign(SEARCH_MV, value):+g}"
    return f"{value:+.3f}"


# commands

def offset(args, work):
    known_cell(args.cell)
    seeds = seed_range(args.seeds) if args.seeds is not None else []
    copy, digest = copy_netlist(args.netlist, work)
    text = copy.read_text()
    ramps = [(label, ramp_time(label)) for label in args.ramp]
    step = finer_step(args.max_step, [ramp for _, ramp in ramps])
    runs = []
    for variant in args.variant:
        planted = plant(variant_netlist(text, variant, str(args.netlist)), args.cell).text()
        for label, _ in ramps:
            for vdd in args.vdd:
                for temp in args.temp:
                    for seed in [None] + seeds:
                        runs.append((variant, planted, label, vdd, temp, seed))
    cell = dut(Netlist(text, str(args.netlist)), args.cell)
    deck = {label: deck_text(TRIM, ramp, cell, step) for label, ramp in ramps}

    def task(run):
        variant, planted, label, vdd, temp, seed = run
        name = re.sub(r"[^A-Za-z0-9_.]+", "_", f"{variant}_{label}_{vdd:g}V_{temp:g}C"
                      + (f"_seed{seed}" if seed else ""))

        def on(folder):
            netlist = folder / f"{name}.spice"
            netlist.write_text(planted)
            figures = simulate(deck[label], netlist, folder, name, vdd, temp, seed=seed,
                               params={"d_high": args.d_high}, timeout=4 * 3600, process=args.process)
            return one(figures, "offset_mv", name)
        return on

    began = time.time()
    results = on_workers([task(run) for run in runs], work, args.jobs)
    print(f"netlist  {args.netlist} (sha256 {digest})")
    print(f"cell     {args.cell}")
    if seeds:
        print(f"deck     {TRIM.relative_to(REPOSITORY)}, mos_{args.process} without mismatch, and "
              f"mos_{args.process}_mismatch with "
              f"seeds {seeds[0]} to {seeds[-1]}, bisection to 5 uV; positive leans to Q = 1")
    else:
        print(f"deck     {TRIM.relative_to(REPOSITORY)}, mos_{args.process}, no mismatch, bisection to 5 uV; "
              f"positive leans to Q = 1")
    print(f"step     {step_line(step)}")
    print(f"D        {'ramps with VDD' if args.d_high else 'low'}")
    named = [name for name in dict.fromkeys(part for variant in args.variant for part in variant.split("+"))
             if VARIANTS.get(name)]
    for name in named:
        print(f"variant  {name} = {VARIANTS[name]}")
    print()
    if not seeds:
        rows = [("variant", "ramp", "vdd", "temp", "offset_mv")]
        for (variant, _, label, vdd, temp, _), value in zip(runs, results):
            rows.append((variant, label, f"{vdd:g}", f"{temp:g}", shown_offset(value)))
        print(balance.table(rows))
        print(f"\n{len(runs)} runs, {time.time() - began:.0f} s on {args.jobs} workers")
        return 0

    rows = [("variant", "ramp", "vdd", "temp", "seed", "offset_mv")]
    for (variant, _, label, vdd, temp, seed), value in zip(runs, results):
        rows.append((variant, label, f"{vdd:g}", f"{temp:g}", str(seed or "none"), shown_offset(value)))
    print(balance.table(rows))

    # one condition is its nominal run followed by its seeds
    print("\nsystematic: no mismatch; mean and sigma (n - 1) over the seeds; share: Phi(systematic / sigma)\n")
    rows = [("variant", "ramp", "vdd", "temp", "systematic_mv", "mean_mv", "sigma_mv", "share")]
    size = len(seeds) + 1
    for first in range(0, len(runs), size):
        variant, _, label, vdd, temp, _ = runs[first]
        nominal = results[first]
        if abs(nominal) > SEARCH_MV:
            raise PowerupError(f"{variant} {label} {vdd:g} V {temp:g} C: no flip within {SEARCH_MV} mV "
                               f"without mismatch, so there is no predicted share")
        mean, sigma = spread(list(zip(seeds, results[first + 1:first + size])))
        rows.append((variant, label, f"{vdd:g}", f"{temp:g}", shown_offset(nominal), f"{mean:+.3f}",
                     f"{sigma:.3f}", f"{predicted_share(nominal, sigma):.3f}"))
    print(balance.table(rows))
    print(f"\n{len(runs)} runs, {time.time() - began:.0f} s on {args.jobs} workers")
    return 0


def share(args, work):
    known_cell(args.cell)
    copy, digest = copy_netlist(args.netlist, work)
    if args.samples < 1:
        raise PowerupError("--samples must be at least 1")
    ramp = ramp_time(args.ramp)
    step = finer_step(args.max_step, [ramp])
    params = {"load_on_qn": args.load_on_qn, "d_high": args.d_high}
    netlist = variant_netlist(copy.read_text(), args.variant, str(args.netlist))
    if args.variant != "extracted":
        copy = copy.with_name("variant.spice")
        copy.write_text(netlist.text())
    deck = deck_text(DECK, ramp, dut(netlist, args.cell), step)

    def task(seed):
        def on(folder):
            figures = simulate(deck, copy, folder, f"seed{seed}", args.vdd, args.temp, seed=seed,
                               params=params)
            return seed, figures
        return on

    began = time.time()
    samples = on_workers([task(seed) for seed in range(1, args.samples + 1)], work, args.jobs)
    result = summary(samples)
    window = (READ_AFTER + 0.1 * ramp) * 1e9
    load = "Q_N" if args.load_on_qn else "Q"
    print(f"netlist    {args.netlist} (sha256 {digest})")
    print(f"cell       {args.cell}")
    print(f"variant    {args.variant}" + "".join(f"\n           {name} = {VARIANTS[name]}"
                                                 for name in dict.fromkeys(args.variant.split("+"))
                                                 if VARIANTS.get(name)))
    print(f"deck       {DECK.relative_to(REPOSITORY)}, mos_tt_mismatch, seeds 1 to {args.samples}")
    print(f"step       {step_line(step)}")
    print(f"condition  ramp {args.ramp}, read {READ_AFTER * 1e9:g} ns after it, {args.vdd:g} V, "
          f"{args.temp:g} C, 3.5 fF on {load}, D {'ramping with VDD' if args.d_high else 'low'}")
    print()
    unsettled = result["unsettled"]
    rows = [
        ("samples", str(result["samples"])),
        ("unsettled", f"{len(unsettled)}" + (f" (seeds {', '.join(map(str, unsettled))})" if unsettled else "")),
        ("settled", str(result["settled"])),
        ("ones", str(result["ones"])),
        ("share", f"{result['share']:.3f}, 95% Wilson interval {result['low']:.3f} to {result['high']:.3f}"),
        ("settle_ns", f"mean {result['settle_mean_ns']:.3f}, max {result['settle_max_ns']:.3f} "
                      f"(seed {result['settle_max_seed']}); an unsettled sample counts {window:g} ns"),
    ]
    for label, value in rows:
        print(f"{label:<10} {value}")
    print(f"\n{args.samples} runs, {time.time() - began:.0f} s on {args.jobs} workers")
    return 0


def balance_table(args, work):
    copy, digest = copy_netlist(args.netlist, work)
    result = balance.balance(copy, "s", "t")
    result["netlist"] = f"{args.netlist}, sha256 {digest}"
    print(balance.text(result))
    return 0


def main(arguments=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--netlist", required=True, type=Path, help="extracted netlist of the cell, or its CDL")
    common.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    common.add_argument("--work", type=Path, help=f"run folders (default {WORK.relative_to(REPOSITORY)}/COMMAND)")
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("offset", parents=[common], help="systematic offset by powerup_trim.sp")
    command.add_argument("--variant", nargs="+", default=["extracted"],
                         help=f"named ({', '.join(VARIANTS)}) or edits drop:NODES-NETS, "
                              f"move:NODES-OLD-NEW, gate:NODES-OLD-NEW, channel:NODES-OLD-NEW, "
                              f"add:A-B-FF, inverter:IN-OUT-LIKE, joined by +")
    command.add_argument("--ramp", nargs="+", default=["10n"])
    command.add_argument("--vdd", nargs="+", type=float, default=[1.2])
    command.add_argument("--temp", nargs="+", type=float, default=[25.0])
    command.add_argument("--d-high", type=int, choices=(0, 1), default=0, help="1 ramps D with VDD")
    command.add_argument("--max-step", help="a finer longest time step than the scaled one, for checks")
    command.add_argument("--seeds", help="FIRST-LAST: also each seed with mismatch, their spread and the "
                                         "share it predicts")
    command.add_argument("--cell", default="jetsam_pufdff_1", help=f"one of {', '.join(CELLS)}")
    command.add_argument("--process", choices=("tt", "ss", "ff"), default="tt",
                         help="the kit's MOS corner of every run")
    command = commands.add_parser("share", parents=[common], help="share of ones by powerup.sp")
    command.add_argument("--samples", type=int, default=200)
    command.add_argument("--variant", default="extracted", help="one variant, as for offset")
    command.add_argument("--ramp", default="10n")
    command.add_argument("--vdd", type=float, default=1.2)
    command.add_argument("--temp", type=float, default=25.0)
    command.add_argument("--load-on-qn", type=int, choices=(0, 1), default=0)
    command.add_argument("--d-high", type=int, choices=(0, 1), default=0, help="1 ramps D with VDD")
    command.add_argument("--max-step", help="a finer longest time step than the scaled one, for checks")
    command.add_argument("--cell", default="jetsam_pufdff_1", help=f"one of {', '.join(CELLS)}")
    commands.add_parser("balance", parents=[common], help="S/T capacitance table by study/balance.py")
    args = parser.parse_args(arguments)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    work = args.work or WORK / args.command
    try:
        return {"offset": offset, "share": share, "balance": balance_table}[args.command](args, work)
    except (PowerupError, balance.BalanceError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
