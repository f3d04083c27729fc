"""Measurements of combinational cells on their extracted netlists."""

import itertools
from dataclasses import dataclass

import numpy as np

from . import spice
from .flipflop import CAPACITANCE_SLEW, DELAY_LOADS, DELAY_SLEWS, Wave, integrate, worst
from .logic import Function, FunctionError, sdf_text, when_text
from .waveform import MeasureError, crossing, ramp_length

# inputs in pin order, the Liberty function of each output, and the drive, by which the kit
# scales every load of the grid but the least
FUNCTIONS = {
    "jetsam_scanmux_1": (["SI", "PD", "LOAD"], {"Y": "(!LOAD&SI)|(LOAD&PD)"}, 1),
    "jetsam_prbsfb_1": (["A", "B", "SIN", "PRBS"], {"Y": "(!PRBS&SIN)|(PRBS&(A^B))"}, 1),
    "jetsam_spinedrv_4": (["CLK", "PUF_B", "LOAD"],
                          {"CLK_SPINE": "CLK", "PUF_B_SPINE": "PUF_B", "LOAD_SPINE": "LOAD"}, 4),
    "sg13g2_mux2_1": (["A0", "A1", "S"], {"X": "(!S&A0)|(S&A1)"}, 1),
    "sg13g2_xor2_1": (["A", "B"], {"X": "A^B"}, 1),
    "sg13g2_buf_4": (["A"], {"X": "A"}, 4),
}

# time after an input ramp for the outputs to settle, and its growth with the load, at 1.2 V
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 24.0
LEAD_NS = 0.2
# The time step follows the circuit: chgtol is cut from 10 fC so that the truncation error of
# femtofarad nodes counts, and trtol from 7 so that the step resolves a 20 ps output edge
# anywhere within a slow input ramp; the longest step only bounds the quiet tails.
OPTIONS = [".option chgtol=1e-17 trtol=1"]
MAX_STEP_NS = 0.2
# an output that ends further than this share of VDD from its rail has not settled
RAIL_SHARE = 0.02
LEAKAGE_STOP_NS = 0.01


class CellError(RuntimeError):
    pass


@dataclass
class Combinational:
    name: str
    ports: list
    inputs: list
    outputs: dict                      # output pin -> Function
    drive: int = 1

    @property
    def loads(self):
        """The kit's load grid for the cell's drive."""
        return [DELAY_LOADS[0]] + [round(load * self.drive, 6) for load in DELAY_LOADS[1:]]

    def node(self, pin, instance=None):
        return pin.lower() if instance is None else f"{pin.lower()}_{instance}"

    def states(self):
        """Every input state as a tuple of levels in pin order, from all 0 up."""
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def levels(self, state):
        return dict(zip(self.inputs, state))

    def value(self, output, state):
        return self.outputs[output].value(self.levels(state))


def combinational(subcircuit, functions=None):
    """The description of a known combinational cell, checked against its extracted ports."""
    functions = FUNCTIONS if functions is None else functions
    if subcircuit.name not in functions:
        raise CellError(f"{subcircuit.name} is no combinational cell that the characteriser knows")
    inputs, texts, drive = functions[subcircuit.name]
    if not isinstance(drive, int) or drive < 1:
        raise CellError(f"{subcircuit.name}: drive {drive!r} is no whole number from 1")
    if len(set(inputs)) != len(inputs) or set(inputs) & set(texts):
        raise CellError(f"{subcircuit.name}: a pin is given twice in {inputs} and {sorted(texts)}")
    outputs = {}
    for pin, text in texts.items():
        try:
            outputs[pin] = Function(text)
        except FunctionError as error:
            raise CellError(f"{subcircuit.name} {pin}: {error}") from None
        unknown = outputs[pin].pins() - set(inputs)
        if unknown:
            raise CellError(f"{subcircuit.name} {pin}: function {text!r} names {sorted(unknown)}, "
                            f"which are no inputs of {inputs}")
    needed = set(inputs) | set(outputs) | {"VDD", "VSS"}
    missing = needed - set(subcircuit.ports)
    extra = set(subcircuit.ports) - needed
    if missing or extra:
        raise CellError(f"{subcircuit.name}: ports {subcircuit.ports} lack {sorted(missing)} "
                        f"or have unknown {sorted(extra)}")
    return Combinational(subcircuit.name, subcircuit.ports, list(inputs), outputs, drive)


def toggled(state, index):
    return state[:index] + (1 - state[index],) + state[index + 1:]


def effects(cell, state, index):
    """Outputs that change when input `index` toggles from `state`, with their edges."""
    after = toggled(state, index)
    changes = {}
    for pin in cell.outputs:
        before, now = cell.value(pin, state), cell.value(pin, after)
        if before != now:
            changes[pin] = "rise" if now else "fall"
    return changes


def side_states(cell, output, index):
    """States (input `index` at 0) in which input `index` moves `output`. Inputs outside the
    output's function select no path to it, so they are held at 0 for its arcs."""
    support = cell.outputs[output].pins()
    held = [k for k, pin in enumerate(cell.inputs) if pin not in support and k != index]
    return [state for state in cell.states()
            if state[index] == 0 and all(state[k] == 0 for k in held) and output in effects(cell, state, index)]


def timing_events(cell):
    """(state before, input index) of every input change that an arc is measured on."""
    events = set()
    for output in cell.outputs:
        for index in range(len(cell.inputs)):
            for state in side_states(cell, output, index):
                events |= {(state, index), (toggled(state, index), index)}
    for state, index in sorted(events):
        if len(effects(cell, state, index)) > 1:
            raise CellError(f"{cell.name}: {cell.inputs[index]} moves {sorted(effects(cell, state, index))} "
                            "at once, which the characteriser cannot split into arcs")
    return events


def passive_events(cell):
    """(state before, input index) of every input change that moves no output."""
    return {(state, index) for state in cell.states() for index in range(len(cell.inputs))
            if not effects(cell, state, index)}


def circuit_from(start, remaining, count):
    """A closed walk from `start` over the changes in `remaining` (removed as they are used)
    that can be reached from it: Hierholzer's construction, which needs every change to come
    with its reverse."""
    stack = [(start, None)]
    found = []
    while stack:
        state, _ = stack[-1]
        choices = [index for index in range(count) if (state, index) in remaining]
        if choices:
            remaining.discard((state, choices[0]))
            stack.append((toggled(state, choices[0]), choices[0]))
        else:
            found.append(stack.pop())
    found.reverse()
    return [(found[k - 1][0], found[k][1]) for k in range(1, len(found))]


def route(events, count):
    """An order of input moves that makes every change of `events` exactly once, as (state
    before, state after, input index). Where no change is left at the present state, a move
    of several inputs at once (index None) leads to the next one; it is not measured."""
    remaining = set(events)
    unpaired = [(state, index) for state, index in remaining if (toggled(state, index), index) not in remaining]
    if unpaired:
        raise CellError(f"input changes without their reverse: {sorted(unpaired)[:4]}")
    if not remaining:
        return []
    current = min(state for state, _ in remaining)
    moves = []
    while remaining:
        if not any((current, index) in remaining for index in range(count)):
            target = min(state for state, _ in remaining)
            moves.append((current, target, None))
            current = target
        for state, index in circuit_from(current, remaining, count):
            moves.append((state, toggled(state, index), index))
    return moves


def cubes(cell, states, index, pins=None):
    """The states `states` (input `index` at 0) as conditions on `pins` (by default every other
    input): inputs that every state leaves free are dropped and the rest are written state by
    state. Returns (levels, states) pairs, with levels None where nothing is left to write."""
    states = set(states)
    pins = [k for k in range(len(cell.inputs)) if k != index] if pins is None else pins
    free = [k for k in pins if all(toggled(state, k) in states for state in states)]
    fixed = [k for k in pins if k not in free]
    found = {}
    for state in sorted(states):
        key = tuple((cell.inputs[k], state[k]) for k in fixed)
        found.setdefault(key, []).append(state)
    return [(key or None, group) for key, group in sorted(found.items())]


@dataclass
class Group:
    """One Liberty timing and internal_power group of an arc, or a passive power group of an
    input: the side states it covers, each a full state with the related input at 0."""
    output: str                        # None for a passive group
    related: str
    sense: str                         # positive_unate, negative_unate, non_unate or passive
    levels: tuple                      # the when condition as (pin, level) pairs, or None
    sides: list

    @property
    def when(self):
        return None if self.levels is None else when_text(self.levels)

    @property
    def sdf_cond(self):
        return None if self.levels is None else sdf_text(self.levels)


def arc_groups(cell, output, related):
    """The timing groups of one arc in the kit's form: one group where the arc has one sense,
    else a group for each sense and condition and one without a condition, which must hold the
    slowest of all. Empty where the input never moves the output."""
    index = cell.inputs.index(related)
    senses = {"positive_unate": [], "negative_unate": []}
    for state in side_states(cell, output, index):
        rises = effects(cell, state, index)[output] == "rise"
        senses["positive_unate" if rises else "negative_unate"].append(state)
    present = [sense for sense, sides in senses.items() if sides]
    if not present:
        return []
    if len(present) == 1:
        return [Group(output, related, present[0], None, senses[present[0]])]
    support = cell.outputs[output].pins()
    pins = [k for k, pin in enumerate(cell.inputs) if pin in support and k != index]
    groups = []
    for sense in present:
        for levels, sides in cubes(cell, senses[sense], index, pins):
            groups.append(Group(output, related, sense, levels, sides))
    everything = sorted(senses["positive_unate"] + senses["negative_unate"])
    groups.append(Group(output, related, "non_unate", None, everything))
    return groups


def passive_groups(cell, related):
    """Internal power groups of an input for the states in which it moves no output."""
    index = cell.inputs.index(related)
    quiet = [state for state, k in passive_events(cell) if k == index and state[index] == 0]
    return [Group(None, related, "passive", levels, sides) for levels, sides in cubes(cell, quiet, index)]


def group_events(cell, group):
    """For each side state that a group covers, its two input changes as {edge: (state before,
    input index)}; the edge is the output's for an arc and the input's for a passive group."""
    index = cell.inputs.index(group.related)
    found = []
    for side in group.sides:
        pair = {}
        for key in ((side, index), (toggled(side, index), index)):
            if group.output is None:
                pair["fall" if key[0][index] else "rise"] = key
            else:
                pair[effects(cell, *key)[group.output]] = key
        if set(pair) != {"rise", "fall"}:
            raise CellError(f"{cell.name}: side state {side} of {group.related} does not move the output both ways")
        found.append(pair)
    return found


def stacked(tables):
    """Tables of one shape stacked on a first axis; a missing, odd or unfinished one fails."""
    tables = [np.asarray(table, dtype=float) for table in tables]
    if not tables or any(table.shape != tables[0].shape for table in tables):
        raise MeasureError(f"cannot pick the worst of {len(tables)} tables of different shapes")
    if not all(np.all(np.isfinite(table)) for table in tables):
        raise MeasureError("a table to pick the worst from holds a value that is not a number")
    return np.stack(tables)


def worst_table(tables):
    """The greatest entry of each position over several tables of one shape."""
    return np.max(stacked(tables), axis=0)


def worst_energy(pairs):
    """Rise and fall energy tables of the side state whose rise plus fall is the greatest, picked
    entry by entry, so that both tables of a group come from one state as a simulation of either
    state would find them."""
    rises = stacked([rise for rise, _ in pairs])
    falls = stacked([fall for _, fall in pairs])
    if rises.shape != falls.shape:
        raise MeasureError("rise and fall energy tables of different shapes")
    chosen = np.expand_dims(np.argmax(rises + falls, axis=0), 0)
    return np.take_along_axis(rises, chosen, 0)[0], np.take_along_axis(falls, chosen, 0)[0]


def last_crossing(time, value, level, direction, after, before):
    """The last crossing of `level` in the window, so that a glitch before the final edge is
    never taken for it."""
    found = crossing(time, value, level, direction, after, before)
    while True:
        try:
            found = crossing(time, value, level, direction, found + 1e-9, before)
        except MeasureError:
            return found


class Bench:
    """One corner of one combinational cell. A table run holds one instance of the cell for
    each load, each with its own supply and input sources, and makes one input change at one
    slew; the passive run makes every change that moves no output, at every slew, in one
    transient of one instance."""

    def __init__(self, cell, corner, netlist, runner, slews=DELAY_SLEWS, loads=None):
        self.cell = cell
        self.corner = corner
        self.vdd = corner["vdd"]
        self.header = spice.corner_header(corner, netlist)
        self.runner = runner
        self.slews = list(slews)
        self.loads = list(cell.loads if loads is None else loads)
        count = len(cell.inputs)
        self.timing_moves = [(state, toggled(state, index), index) for state, index in sorted(timing_events(cell))]
        self.passive_moves = route(passive_events(cell), count)

    def instance_lines(self, k, sources, load):
        cell = self.cell
        lines = [f"Vvdd_{k} vdd_{k} 0 {self.vdd}"]
        for pin in cell.inputs:
            lines.append(f"V{cell.node(pin, k)} {cell.node(pin, k)} 0 {sources[pin]}")
        for pin in cell.outputs:
            lines.append(f"C{cell.node(pin, k)} {cell.node(pin, k)} 0 {load}p")
        nodes = []
        for port in cell.ports:
            nodes.append(f"vdd_{k}" if port == "VDD" else "vss" if port == "VSS" else cell.node(port, k))
        lines.append(f"X{k} " + " ".join(nodes) + f" {cell.name}")
        return lines

    def circuit(self, count):
        """The circuit of `count` instances and the vectors to write: the inputs and their
        currents of the first instance, every output and every supply current. Input sources
        and loads are set run by run."""
        cell = self.cell
        lines = [self.header.rstrip(), *OPTIONS, "Vvss vss 0 0"]
        start = {pin: Wave(0).pwl(self.vdd) for pin in cell.inputs}
        for k in range(count):
            lines += self.instance_lines(k, start, 0)
        names = [cell.node(pin, 0) for pin in cell.inputs]
        names += [cell.node(pin, k) for k in range(count) for pin in cell.outputs]
        names += [f"i(vvdd_{k})" for k in range(count)]
        names += [f"i(v{cell.node(pin, 0)})" for pin in cell.inputs]
        return "\n".join(lines), names

    def settle(self, loads):
        return SETTLE_NS + SETTLE_NS_PER_PF * max(loads) / self.cell.drive * (1.2 / self.vdd) ** 2

    def sequence(self, moves, slews, loads):
        """Input waves that make `moves` at each slew in turn, and the window of every move as
        (state before, state after, input index, slew index, start, end)."""
        cell = self.cell
        if not moves:
            raise CellError(f"{cell.name}: no input move to make")
        waves = {pin: Wave(level) for pin, level in zip(cell.inputs, moves[0][0])}
        current = moves[0][0]
        windows = []
        t = LEAD_NS
        for i, slew_ns in enumerate(slews):
            ramp = ramp_length(slew_ns)
            period = ramp + self.settle(loads)
            steps = list(moves) if current == moves[0][0] else [(current, moves[0][0], None)] + list(moves)
            for before, after, index in steps:
                if before != current:
                    raise CellError(f"{cell.name}: a move starts from {before}, not from {current}")
                for k, pin in enumerate(cell.inputs):
                    if before[k] != after[k]:
                        waves[pin].edge(t + ramp / 2, after[k], slew_ns)
                windows.append((before, after, index, i, t, t + period))
                current = after
                t += period
        return waves, windows, t

    def walk_run(self, moves, slews, loads):
        """One transient through `moves` at each of `slews`, with one instance for each load.
        Returns {((state before, input index), slew index): entry} of the measured moves."""
        cell = self.cell
        waves, windows, stop = self.sequence(moves, slews, loads)
        body, names = self.circuit(len(loads))
        sources = {f"v{cell.node(pin, k)}": waves[pin].text(self.vdd)
                   for k in range(len(loads)) for pin in cell.inputs}
        alters = [(f"c{cell.node(pin, k)}", f"{load}p") for k, load in enumerate(loads) for pin in cell.outputs]
        tran = f"{MAX_STEP_NS}n {stop:.4f}n 0 {MAX_STEP_NS}n"
        run = self.runner.session_run(body, names, sources, tran, alters)
        return self.measure(run, windows, loads)

    def table_run(self, move, slew_ns):
        """One arc's input change at one slew for every load, from the operating point of the
        state before it: after other moves, nodes between stacked off devices keep charge for
        microseconds, which moved delays at slow slews by up to 1.7%."""
        return self.walk_run([move], [slew_ns], self.loads)

    def passive_run(self):
        """Every input change that moves no output, at every slew, with the least load."""
        return self.walk_run(self.passive_moves, self.slews, self.loads[:1])

    def measure(self, run, windows, loads):
        """Delay, transition and energy (less the load's charge, not yet less leakage) of each
        moving output for every load, and the first instance's input charge, of every measured
        move; every output must end each window at its rail."""
        cell = self.cell
        time = run["time"] * 1e9
        half = 0.5 * self.vdd
        results = {}
        for before, after, index, i, start, end in windows:
            for k in range(len(loads)):
                for output in cell.outputs:
                    self.expect_rail(run, output, k, cell.value(output, after), end, before, after, loads[k])
            if index is None:
                continue
            pin = cell.inputs[index]
            changes = effects(cell, before, index)
            t_in = crossing(time, run[cell.node(pin, 0)], half, "fall" if before[index] else "rise", start, end)
            entry = {"charge": self.pin_charge(run, pin, start, end), "loads": []}
            for k, load in enumerate(loads):
                item = {"energy": self.supply_energy(run, k, start, end), "window": end - start}
                for output, out_edge in changes.items():
                    wave = run[cell.node(output, k)]
                    item["delay"] = last_crossing(time, wave, half, out_edge, start, end) - t_in
                    item["transition"] = self.transition(time, wave, out_edge, start, end)
                    if out_edge == "rise":
                        # what the load took from the supply, which is C VDD^2 for a full swing
                        swing = np.interp([start, end], time, wave)
                        item["energy"] -= load * self.vdd * float(swing[1] - swing[0])
                entry["loads"].append(item)
            results[((before, index), i)] = entry
        return results

    def transition(self, time, wave, edge, start, end):
        low, high = 0.2 * self.vdd, 0.8 * self.vdd
        first, second = (low, high) if edge == "rise" else (high, low)
        return last_crossing(time, wave, second, edge, start, end) - last_crossing(time, wave, first, edge, start, end)

    def expect_rail(self, run, output, k, level, at, before, after, load):
        time = run["time"] * 1e9
        value = float(np.interp(at, time, run[self.cell.node(output, k)]))
        if abs(value - level * self.vdd) > RAIL_SHARE * self.vdd:
            raise MeasureError(f"{self.cell.name} {self.corner['name']}: {output} is {value:.3f} V at "
                               f"{at:.3f} ns after the inputs moved from {self.cell.levels(before)} to "
                               f"{self.cell.levels(after)} with {load} pF, where {level * self.vdd:.3f} V "
                               "was expected; the function is wrong or the settle window too short")

    def supply_energy(self, run, k, start, end):
        """Energy drawn from instance k's supply over [start, end] ns, in pJ."""
        time = run["time"] * 1e9
        window = (time > start) & (time < end)
        span = np.r_[start, time[window], end]
        current = -np.interp(span, time, run[f"i(vvdd_{k})"])
        return float(integrate(current, span * 1e-9) * self.vdd * 1e12)

    def pin_charge(self, run, pin, start, end):
        """Charge that the first instance's input source delivers over [start, end] ns, in pC."""
        time = run["time"] * 1e9
        window = (time > start) & (time < end)
        span = np.r_[start, time[window], end]
        current = -np.interp(span, time, run[f"i(v{self.cell.node(pin, 0)})"])
        return float(integrate(current, span * 1e-9) * 1e12)

    def leakage_run(self):
        """Leakage power in pW of every input state, from the operating point of one instance a
        state, each on its own supply."""
        cell = self.cell
        states = cell.states()
        lines = [self.header.rstrip(), "Vvss vss 0 0"]
        for k, state in enumerate(states):
            levels = {pin: f"{level * self.vdd}" for pin, level in zip(cell.inputs, state)}
            lines += self.instance_lines(k, levels, 0)
        names = [f"i(vvdd_{k})" for k in range(len(states))]
        run = self.runner.run("\n".join(lines), names, f"{LEAKAGE_STOP_NS / 10}n {LEAKAGE_STOP_NS}n")
        result = {}
        for k, state in enumerate(states):
            current = -float(run[f"i(vvdd_{k})"][0])
            if current <= 0:
                raise MeasureError(f"{cell.name} {self.corner['name']}: no leakage into VDD in state "
                                   f"{cell.levels(state)} ({current:g} A)")
            result[state] = current * self.vdd * 1e12
        return result

    def startup_run(self):
        """A process of its own that loads the models and the cells and runs 2 ps: the start-up
        that every ngspice process of the characterisation pays."""
        body, names = self.circuit(len(self.loads))
        self.runner.run(body, names, "0.001n 0.002n")


def characterise(bench):
    """Every table and figure of one combinational cell at one corner."""
    cell = bench.cell
    slews, loads = bench.slews, bench.loads
    tasks = []
    if bench.passive_moves:
        tasks.append((("passive",), bench.passive_run))
    # slow slews first, since their runs are the longest
    for i in sorted(range(len(slews)), key=lambda i: -slews[i]):
        for move in bench.timing_moves:
            tasks.append((("delay", i, move), lambda s=slews[i], move=move: bench.table_run(move, s)))
    tasks.append((("leakage",), bench.leakage_run))
    tasks.append((("probe",), bench.startup_run))

    def run_task(task):
        bench.runner.measuring(task[0][0])
        return task[1]()

    values = bench.runner.map(run_task, tasks)
    raw = {task[0]: value for task, value in zip(tasks, values)}
    leakage = raw[("leakage",)]

    # every measured move by slew; leakage in pJ/ns, taken off every energy window
    leakage_mean = float(np.mean(list(leakage.values()))) * 1e-9
    events = {}
    for key, value in raw.items():
        if key[0] in ("delay", "passive"):
            for (event, i), entry in value.items():
                for item in entry["loads"]:
                    item["energy"] -= leakage_mean * item["window"]
                # a table run holds one slew
                i = key[1] if key[0] == "delay" else i
                events.setdefault(event, [None] * len(slews))[i] = entry
    for event, entries in events.items():
        if any(entry is None for entry in entries):
            raise MeasureError(f"{cell.name}: input change {event} was not measured at every slew")

    def table(event, quantity):
        return np.array([[item[quantity] for item in events[event][i]["loads"]] for i in range(len(slews))])

    result = {"kind": "combinational", "cell": cell, "corner": bench.corner, "slews": list(slews),
              "loads": list(loads), "arcs": [], "passive": [], "events": events}
    for output in cell.outputs:
        for related in cell.inputs:
            for group in arc_groups(cell, output, related):
                pairs = group_events(cell, group)
                tables = {}
                for edge in ("rise", "fall"):
                    for quantity in ("delay", "transition"):
                        tables[(edge, quantity)] = worst_table([table(pair[edge], quantity) for pair in pairs])
                tables[("rise", "energy")], tables[("fall", "energy")] = worst_energy(
                    [(table(pair["rise"], "energy"), table(pair["fall"], "energy")) for pair in pairs])
                result["arcs"].append((group, tables))
    for related in cell.inputs:
        for group in passive_groups(cell, related):
            pairs = group_events(cell, group)
            rises, falls = worst_energy([(table(pair["rise"], "energy")[:, 0], table(pair["fall"], "energy")[:, 0])
                                         for pair in pairs])
            result["passive"].append((group, {"rise": rises, "fall": falls}))
    result["leakage"] = {when_text(zip(cell.inputs, state)): value for state, value in sorted(leakage.items())}

    # input capacitance from the least load at the capacitance slew, the greatest over states
    i = slews.index(CAPACITANCE_SLEW) if CAPACITANCE_SLEW in slews else 0
    result["capacitance"] = {}
    for index, pin in enumerate(cell.inputs):
        caps = {}
        for (state, event_index), entries in events.items():
            if event_index == index:
                caps.setdefault("fall" if state[index] else "rise", []).append(abs(entries[i]["charge"]) / bench.vdd)
        if set(caps) != {"rise", "fall"}:
            raise MeasureError(f"{cell.name}: {pin} was not moved both ways")
        result["capacitance"][pin] = {edge: worst(values) for edge, values in caps.items()}
    return result
