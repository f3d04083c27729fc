"""Measurements of a positive-edge D flip-flop on its extracted netlist."""

from dataclasses import dataclass, field

import numpy as np

from . import spice
from .search import SearchError, find_boundary
from .waveform import MeasureError, crossing, delay, ramp_length, slew

# the kit's grid
DELAY_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
DELAY_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINT_SLEWS = [0.0186, 0.51636, 1.263, 2.5074]
CAPACITANCE_SLEW = 0.0966

FAST = 0.0186
PUSHOUT = 0.10
SEARCH_TOLERANCE = 0.002
# first step of a search that starts from its neighbours' values
NEIGHBOUR_STEP = 0.01
# longest time steps: passive runs, leakage (Gear), and the delay runs' step per pF of load
PASSIVE_STEP = 0.01
LEAKAGE_MAX_STEP_NS = 10.0
DELAY_STEP_PER_PF = 0.05
SETTLE_NS = 1.2
CONSTRAINT_LOAD = 0.001
STEP = 0.02
LEAKAGE_HOLD_NS = 2000.0
LEAKAGE_STATES = ["!CLK & !D & !Q", "!CLK & D & !Q", "CLK & !D & !Q", "CLK & D & !Q",
                  "!CLK & !D & Q", "!CLK & D & Q", "CLK & !D & Q", "CLK & D & Q"]

integrate = getattr(np, "trapezoid", None) or np.trapz


def pushed_out(delay_ns, reference_ns):
    """True where a CLK to Q delay is more than PUSHOUT longer than the reference."""
    if reference_ns is None or reference_ns <= 0:
        raise MeasureError(f"no usable reference delay ({reference_ns})")
    return delay_ns > (1 + PUSHOUT) * reference_ns


def worst(values):
    """The greatest of the measured values; a missing one fails."""
    values = list(values)
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise MeasureError(f"cannot pick the worst of {values}")
    return max(values)


@dataclass
class FlipFlop:
    name: str
    ports: list
    outputs: dict                      # output pin -> +1 for Q, -1 for Q_N
    static: dict = field(default_factory=dict)
    clock: str = "CLK"
    data: str = "D"

    @property
    def inputs(self):
        return [self.data, self.clock] + list(self.static)

    def node(self, port):
        return port.lower()


def flip_flop(subcircuit):
    """The flip-flop description of a known cell, checked against its extracted ports."""
    known = {
        "jetsam_pufdff_1": ({"Q": 1, "Q_N": -1}, {"PUF_B": 1}),
        "jetsam_dff_1": ({"Q": 1, "Q_N": -1}, {}),
        "sg13g2_dfrbp_1": ({"Q": 1, "Q_N": -1}, {"RESET_B": 1}),
        "sg13g2_dfrbpq_1": ({"Q": 1}, {"RESET_B": 1}),
    }
    if subcircuit.name not in known:
        raise MeasureError(f"{subcircuit.name} is no flip-flop that the characteriser knows")
    outputs, static = known[subcircuit.name]
    cell = FlipFlop(subcircuit.name, subcircuit.ports, outputs, static)
    needed = set(cell.inputs) | set(outputs) | {"VDD", "VSS"}
    missing = needed - set(subcircuit.ports)
    extra = set(subcircuit.ports) - needed
    if missing or extra:
        raise MeasureError(f"{subcircuit.name}: ports {subcircuit.ports} lack {sorted(missing)} "
                           f"or have unknown {sorted(extra)}")
    return cell


class Wave:
    """A piecewise-linear input whose edges are placed by their 50% points."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def edge(self, centre, level, slew_ns):
        ramp = ramp_length(slew_ns)
        start, end = centre - ramp / 2, centre + ramp / 2
        if start <= self.points[-1][0]:
            raise MeasureError(f"stimulus edges overlap at {start:.4f} ns")
        self.points += [(start, self.level), (end, level)]
        self.level = level
        return start, end

    def text(self, vdd):
        return " ".join(f"{t:.6f}n {v * vdd:.6g}" for t, v in self.points)

    def pwl(self, vdd):
        return f"pwl({self.text(vdd)})"


class Bench:
    """One corner of one cell: writes decks and runs them."""

    def __init__(self, cell, corner, netlist, runner):
        self.cell = cell
        self.corner = corner
        self.vdd = corner["vdd"]
        self.header = spice.corner_header(corner, netlist)
        self.runner = runner

    def circuit(self, waves, loads, options=()):
        """Deck body and the vectors to write: the cell, its sources and its loads."""
        lines = [self.header.rstrip(), *options, f"Vvdd vdd 0 {self.vdd}", "Vvss vss 0 0"]
        for pin in self.cell.inputs:
            node = self.cell.node(pin)
            if pin in waves:
                lines.append(f"V{node} {node} 0 {waves[pin].pwl(self.vdd)}")
            else:
                lines.append(f"V{node} {node} 0 {self.cell.static[pin] * self.vdd}")
        for pin, load in loads.items():
            lines.append(f"C{self.cell.node(pin)} {self.cell.node(pin)} 0 {load}p")
        lines.append("Xdut " + " ".join(self.cell.node(p) for p in self.cell.ports) + f" {self.cell.name}")
        names = [self.cell.node(p) for p in self.cell.inputs + list(self.cell.outputs)]
        names += ["i(vvdd)"] + [f"i(v{self.cell.node(p)})" for p in waves]
        return "\n".join(lines), names

    def session_circuit(self):
        """The circuit of the workers' sessions: every input a PWL source and every output a
        capacitor, each altered run by run."""
        waves = {pin: Wave(self.cell.static.get(pin, 0)) for pin in self.cell.inputs}
        return self.circuit(waves, {pin: 0 for pin in self.cell.outputs})

    def simulate(self, waves, loads, stop_ns, step=None, options=(), tmax=None):
        """One transient: in the worker's session, or with `options` in a process of its own.
        Inputs without a wave stay at their static level, outputs without a load carry none.
        The longest time step is `step`, or `tmax` where given."""
        step = STEP if step is None else step
        tran = f"{step}n {stop_ns:.4f}n" + ("" if tmax is None else f" 0 {tmax}n")
        if options:
            body, names = self.circuit(waves, loads, options)
            return self.runner.run(body, names, tran)
        unknown = (set(waves) - set(self.cell.inputs)) | (set(loads) - set(self.cell.outputs))
        if unknown:
            raise MeasureError(f"{self.cell.name} has no pin {', '.join(sorted(unknown))}")
        body, names = self.session_circuit()
        sources = {}
        for pin in self.cell.inputs:
            wave = waves.get(pin) or Wave(self.cell.static.get(pin, 0))
            sources[f"v{self.cell.node(pin)}"] = wave.text(self.vdd)
        alters = [(f"c{self.cell.node(pin)}", f"{loads.get(pin, 0)}p") for pin in self.cell.outputs]
        return self.runner.session_run(body, names, sources, tran, alters)

    # energy and current helpers
    def supply_energy(self, run, start, end):
        """Energy drawn from VDD over [start, end] ns, in pJ."""
        time = run["time"] * 1e9
        window = (time >= start) & (time <= end)
        current = -np.interp(np.r_[start, time[window], end], time, run["i(vvdd)"])
        span = np.r_[start, time[window], end]
        return float(integrate(current, span * 1e-9) * self.vdd * 1e12)

    def quiet_power(self, run, start, end):
        """Mean power drawn from VDD over a quiet window, in pJ/ns (mW)."""
        time = run["time"] * 1e9
        window = (time >= start) & (time <= end)
        if window.sum() < 2:
            raise MeasureError(f"no samples in the quiet window {start:.3f} to {end:.3f} ns")
        return float(-np.mean(run["i(vvdd)"][window]) * self.vdd * 1e3)

    def pin_charge(self, run, pin, start, end):
        """Charge that an input's source delivers over [start, end] ns, in pC."""
        time = run["time"] * 1e9
        column = run[f"i(v{self.cell.node(pin)})"]
        window = (time >= start) & (time <= end)
        span = np.r_[start, time[window], end]
        current = -np.interp(span, time, column)
        return float(integrate(current, span * 1e-9) * 1e12)

    def expect_rail(self, run, pin, level, at):
        time = run["time"] * 1e9
        value = float(np.interp(at, time, run[self.cell.node(pin)]))
        if abs(value - level * self.vdd) > 0.02 * self.vdd:
            raise MeasureError(f"{self.cell.name} {self.corner['name']}: {pin} is {value:.3f} V at "
                               f"{at:.3f} ns where {level * self.vdd:.3f} V was expected; "
                               "the settle window is too short or the cell failed")

    # CLK to output arcs
    def settle_window(self, load):
        # scaled by the square of 1.2 V over VDD, as the capture window: at the slow corner
        # jetsam_pufdff_1's Q, with the bleeders on T, was still 2% off its rail 1.0 ns after the
        # fastest clock edge into 1 fF
        return (1.0 + 16.0 * load) * (1.2 / self.vdd) ** 2

    def delay_run(self, clock_slew, load, loaded_pin):
        """Capture 1, then 0, with one output loaded; delays, slews and energies of both edges."""
        cell = self.cell
        ramp = ramp_length(clock_slew)
        window = self.settle_window(load)
        clk, data = Wave(0), Wave(0)
        clk.edge(0.2, 1, FAST)
        clk.edge(0.7, 0, FAST)
        data.edge(0.9, 1, FAST)
        # the primed output must reach its rail before the measured edge
        t0 = max(1.4, 0.3 + window)
        clk.edge(t0 + ramp / 2, 1, clock_slew)
        t1 = t0 + ramp + window
        clk.edge(t1 + ramp / 2, 0, clock_slew)
        data.edge(t1 + ramp + 0.3, 0, FAST)
        t2 = t1 + ramp + 0.6
        clk.edge(t2 + ramp / 2, 1, clock_slew)
        stop = t2 + ramp + window
        # the output's edge lasts about 5 ns a pF, so above 0.2 pF the step grows with the load
        step = max(0.005 if load <= 0.0234 else 0.01, DELAY_STEP_PER_PF * load)
        run = self.simulate({cell.clock: clk, cell.data: data}, {loaded_pin: load}, stop, step=step)

        time = run["time"] * 1e9
        vclk = run[cell.node(cell.clock)]
        results = {}
        for pin, sense in cell.outputs.items():
            self.expect_rail(run, pin, 0 if sense > 0 else 1, t0)
        for start, end, captured in ((t0, t1, 1), (t2, stop, 0)):
            energy_total = self.supply_energy(run, start, end)
            for pin, sense in cell.outputs.items():
                level = captured if sense > 0 else 1 - captured
                edge = "rise" if level else "fall"
                wave = run[cell.node(pin)]
                results[(pin, edge)] = {
                    "delay": delay(time, vclk, wave, self.vdd, "rise", edge, start, end),
                    "transition": slew(time, wave, self.vdd, edge, start, end),
                }
                if pin == loaded_pin:
                    self.expect_rail(run, pin, level, end)
                    charged = load * self.vdd ** 2 if level else 0.0
                    results[(pin, edge)]["energy"] = energy_total - charged
                    results[(pin, edge)]["window"] = end - start
        return {key: value for key, value in results.items() if key[0] == loaded_pin}

    # input pins with no output change
    def passive_run(self, slew_ns):
        """Energy and charge of CLK, D and the static inputs while the outputs hold."""
        cell = self.cell
        ramp = ramp_length(slew_ns)
        settle = 0.8
        clk, data = Wave(0), Wave(0)
        waves = {cell.clock: clk, cell.data: data}
        statics = {}
        for pin, level in cell.static.items():
            statics[pin] = Wave(level)
            waves[pin] = statics[pin]
        events = []

        def toggle(wave, pin, level, state, t):
            start, end = wave.edge(t + ramp / 2, level, slew_ns)
            events.append((pin, "rise" if level else "fall", state, start, end + settle))
            return end + settle + 0.05

        clk.edge(0.2, 1, FAST)
        clk.edge(0.7, 0, FAST)
        t = 1.2
        # D = Q = 0
        t = toggle(clk, cell.clock, 1, "!D & !Q", t)
        for pin, wave in statics.items():
            level = cell.static[pin]
            t = toggle(wave, pin, 1 - level, "CLK", t)
            t = toggle(wave, pin, level, "CLK", t)
        t = toggle(data, cell.data, 1, "CLK", t)
        t = toggle(data, cell.data, 0, "CLK", t)
        t = toggle(clk, cell.clock, 0, "!D & !Q", t)
        t = toggle(data, cell.data, 1, "!CLK", t)
        t = toggle(data, cell.data, 0, "!CLK", t)
        # D = Q = 1
        data.edge(t + 0.1, 1, FAST)
        clk.edge(t + 0.4, 1, FAST)
        clk.edge(t + 1.4, 0, FAST)
        t += 1.6
        t = toggle(clk, cell.clock, 1, "D & Q", t)
        t = toggle(clk, cell.clock, 0, "D & Q", t)
        run = self.simulate(waves, {}, t + 0.1, step=PASSIVE_STEP)
        self.expect_rail(run, "Q", 1, t)

        results = []
        for pin, edge, state, start, end in events:
            energy = self.supply_energy(run, start, end)
            charge = self.pin_charge(run, pin, start, end)
            results.append({"pin": pin, "edge": edge, "when": state, "energy": energy,
                            "window": end - start, "capacitance": abs(charge) / self.vdd})
        return results

    def leakage_run(self, state):
        """Leakage power in pW of one flip-flop state, such as "!CLK & D & Q".

        Stacked off devices leave nodes that settle over about a microsecond, so the state is
        held for LEAKAGE_HOLD_NS with Gear integration, whose currents do not ring at rest."""
        cell = self.cell
        levels = {}
        for term in state.split("&"):
            term = term.strip()
            levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
        if set(levels) != {cell.clock, cell.data, "Q"}:
            raise MeasureError(f"leakage state {state!r} must give {cell.clock}, {cell.data} and Q")
        clk, data = Wave(0), Wave(levels["Q"])
        clk.edge(0.2, 1, FAST)
        if levels[cell.data] != levels["Q"]:
            data.edge(0.5, levels[cell.data], FAST)
        if levels[cell.clock] == 0:
            clk.edge(0.8, 0, FAST)
        stop = LEAKAGE_HOLD_NS
        run = self.simulate({cell.clock: clk, cell.data: data}, {}, stop, step=1.0,
                            options=[".option method=gear"], tmax=LEAKAGE_MAX_STEP_NS)
        self.expect_rail(run, "Q", levels["Q"], stop)
        return self.quiet_power(run, stop - 50.0, stop) * 1e9

    def startup_run(self):
        """A process of its own that loads the models and the cell and runs 2 ps: its
        core-seconds are the start-up that every ngspice process of the characterisation pays."""
        body, names = self.session_circuit()
        self.runner.run(body, names, "0.001n 0.002n")
        return None

    # constraints
    def capture_run(self, data_edge, data_slew, clock_slew, offset, kind):
        """One capture at CLK with D's edge `offset` ns before it (setup) or after it (hold).

        Returns (captured correctly, CLK to Q delay or None)."""
        cell = self.cell
        new = 1 if data_edge == "rise" else 0
        data_ramp, clock_ramp = ramp_length(data_slew), ramp_length(clock_slew)
        clk = Wave(0)
        clk.edge(0.2, 1, FAST)
        clk.edge(0.7, 0, FAST)
        if kind == "setup":
            # Q holds the old value, and D moves to the new one `offset` before CLK
            data = Wave(1 - new)
            centre = 1.0 + clock_ramp / 2 + data_ramp / 2 + max(offset, 0.0)
            data.edge(centre - offset, new, data_slew)
            expected = new
        elif kind == "hold":
            # D carries the value to capture, which Q does not hold yet, and leaves it with the
            # measured edge `offset` after CLK; a rising D in hold captures 0
            captured = 1 - new
            data = Wave(new)
            data.edge(0.9, captured, FAST)
            centre = 1.4 + clock_ramp / 2 + data_ramp / 2 + max(-offset, 0.0)
            data.edge(centre + offset, new, data_slew)
            expected = captured
        else:
            raise ValueError(kind)
        clk.edge(centre, 1, clock_slew)
        last = max(centre + clock_ramp / 2, data.points[-1][0])
        stop = last + SETTLE_NS * (1.2 / self.vdd) ** 2
        run = self.simulate({cell.clock: clk, cell.data: data}, {"Q": CONSTRAINT_LOAD}, stop)
        return self.judge_capture(run, centre, stop, expected)

    def pulse_run(self, level, clock_slew, width, value):
        """A CLK pulse of `width` ns (50% to 50%), high (level 1) or low (level 0), that must
        take D = `value` into a flip-flop holding the other value."""
        cell = self.cell
        ramp = ramp_length(clock_slew)
        clk, data = Wave(0), Wave(1 - value)
        clk.edge(0.2, 1, FAST)
        clk.edge(0.7, 0, FAST)
        if level == 1:
            # D waits at the master, then a short high pulse must pass it to Q
            data.edge(0.9, value, FAST)
            centre = 1.2 + ramp / 2
            clk.edge(centre, 1, clock_slew)
            clk.edge(centre + width, 0, clock_slew)
        else:
            # D moves while CLK is high, and a short low pulse must let the master take it
            # before the next rising edge
            clk.edge(1.2 + ramp / 2, 1, clock_slew)
            data.edge(1.4 + ramp, value, FAST)
            fall = 1.6 + ramp + ramp / 2
            clk.edge(fall, 0, clock_slew)
            centre = fall + width
            clk.edge(centre, 1, clock_slew)
        stop = clk.points[-1][0] + SETTLE_NS * (1.2 / self.vdd) ** 2
        run = self.simulate({cell.clock: clk, cell.data: data}, {"Q": CONSTRAINT_LOAD}, stop)
        return self.judge_capture(run, centre, stop, value)

    def judge_capture(self, run, clock_centre, stop, expected):
        time = run["time"] * 1e9
        q = run[self.cell.node("Q")]
        edge = "rise" if expected else "fall"
        final = float(np.interp(stop, time, q))
        if abs(final - expected * self.vdd) > 0.1 * self.vdd:
            return False, None
        try:
            t_out = crossing(time, q, 0.5 * self.vdd, edge, clock_centre, stop)
        except MeasureError:
            return False, None
        back = "fall" if expected else "rise"
        try:
            crossing(time, q, 0.5 * self.vdd, back, t_out, stop)
            return False, None
        except MeasureError:
            pass
        return True, t_out - clock_centre

    def constraint_range(self, kind, data_slew, clock_slew):
        """Passing and failing ends of a setup or hold search."""
        span = ramp_length(data_slew) / 2 + ramp_length(clock_slew) / 2
        if kind == "setup":
            return span + 1.5, -span - 0.3
        return span + 1.0, -span - 1.0

    def reference_delay(self, kind, data_edge, clock_slew):
        """CLK to Q of a capture with D at the passing end of the search range, at the fastest
        data slew: the delay that a table's push-out is measured against. With D that far from
        CLK the data slew moves it by less than 0.1 ps (jetsam_dff_1, typical corner)."""
        data_slew = CONSTRAINT_SLEWS[0]
        passing_end, _ = self.constraint_range(kind, data_slew, clock_slew)
        ok, value = self.capture_run(data_edge, data_slew, clock_slew, passing_end, kind)
        if not ok:
            raise SearchError(f"{self.cell.name} {self.corner['name']}: {kind} of D {data_edge} at clock "
                              f"slew {clock_slew}: no capture with D {passing_end:.3f} ns from CLK")
        return value

    def constraint(self, kind, data_edge, data_slew, clock_slew, guess=0.0, step=0.04, reference=None):
        """Setup or hold of one grid point. Without a reference the passing end is run first and
        gives the CLK to Q that the push-out is measured against (from 0 in 40 ps steps: a fresh
        single-point search); with one, the bracket grows from `guess` and reaches for the
        passing end only if it must."""
        passing_end, failing_end = self.constraint_range(kind, data_slew, clock_slew)
        return self.search(lambda x: self.capture_run(data_edge, data_slew, clock_slew, x, kind),
                           passing_end, failing_end, guess, step,
                           f"{kind} of D {data_edge} at data slew {data_slew}, clock slew {clock_slew}",
                           reference=reference)

    def constraint_table(self, kind, data_edge, slews=None):
        """Setup or hold over the grid of data slew (rows) by clock slew (columns). The push-out
        reference is one capture a clock slew, and each point's search starts from what its
        neighbours found (neighbour_guess)."""
        slews = CONSTRAINT_SLEWS if slews is None else slews
        references = [self.reference_delay(kind, data_edge, sc) for sc in slews]
        table = np.full((len(slews), len(slews)), np.nan)
        for i, sd in enumerate(slews):
            for j, sc in enumerate(slews):
                guess, step = neighbour_guess(table, i, j)
                table[i, j] = self.constraint(kind, data_edge, sd, sc, guess=guess, step=step,
                                              reference=references[j])
        return table

    def pulse_search(self, level, value, clock_slew, margin=0.15, step=0.04):
        """The narrowest CLK pulse that takes `value`, searched from `margin` above the ramp, or
        the ramp itself (plus 1 ps) where even that passes, since a narrower pulse would not
        reach the rail."""
        ramp = ramp_length(clock_slew)
        label = f"{'high' if level else 'low'} pulse width taking {value} at clock slew {clock_slew}"
        try:
            return self.search(lambda w: self.pulse_run(level, clock_slew, w, value),
                               ramp + 3.0, ramp + 0.001, ramp + margin, step, label)
        except SearchError as error:
            if "passes even at the failing end" not in str(error):
                raise
            return ramp + 0.001

    def pulse_width(self, level, clock_slew):
        """The wider of the pulses that take a 1 and a 0 (a fresh single-point search)."""
        return worst([self.pulse_search(level, value, clock_slew) for value in (1, 0)])

    def pulse_widths(self, level, slews=None):
        """Minimum pulse width over the clock slews, the wider of the pulses that take a 1 and a
        0. Each search after the first starts at the margin above the ramp that the slew before
        it needed."""
        slews = CONSTRAINT_SLEWS if slews is None else slews
        widths = np.zeros((2, len(slews)))
        for row, value in enumerate((1, 0)):
            for j, sc in enumerate(slews):
                if j == 0:
                    widths[row, j] = self.pulse_search(level, value, sc)
                else:
                    # rounded, so that a margin at the floor lands on the failing end exactly
                    margin = round(widths[row, j - 1] - ramp_length(slews[j - 1]), 9)
                    widths[row, j] = self.pulse_search(level, value, sc, margin, NEIGHBOUR_STEP)
        return [worst(list(widths[:, j])) for j in range(len(slews))]

    def search(self, run, passing_end, failing_end, guess, step, label, reference=None):
        lazy = reference is not None
        reference = {} if reference is None else {"delay": reference}
        seen = {}

        def passes(x):
            # a point the search comes back to is not run again
            if x in seen:
                return seen[x]
            seen[x] = verdict(x)
            return seen[x]

        def verdict(x):
            ok, value = run(x)
            if "delay" not in reference:
                if not ok:
                    return False
                reference["delay"] = value
            return ok and not pushed_out(value, reference["delay"])

        try:
            return find_boundary(passes, passing_end, failing_end, SEARCH_TOLERANCE, guess, step, lazy=lazy)
        except SearchError as error:
            raise SearchError(f"{self.cell.name} {self.corner['name']}: {label}: {error}") from None


def neighbour_guess(table, i, j):
    """Start and first step of the search of grid point (i, j) from the points found before it
    in row order: (i, j - 1) moved by the change from (i - 1, j - 1) to (i - 1, j), or in the
    first row by the change from (0, j - 2) to (0, j - 1); the first point starts at 0."""
    if i == 0 and j == 0:
        return 0.0, 0.04
    if i == 0:
        guess = table[0, j - 1] + (table[0, j - 1] - table[0, j - 2] if j >= 2 else 0.0)
    elif j == 0:
        guess = table[i - 1, 0] + (table[i - 1, 0] - table[i - 2, 0] if i >= 2 else 0.0)
    else:
        guess = table[i, j - 1] + table[i - 1, j] - table[i - 1, j - 1]
    if not np.isfinite(guess):
        raise MeasureError(f"no guess for grid point ({i}, {j}) from {table}")
    return float(guess), NEIGHBOUR_STEP


def characterise(bench, slews=DELAY_SLEWS, loads=DELAY_LOADS, constraint_slews=CONSTRAINT_SLEWS):
    """Every table and figure of one cell at one corner."""
    cell = bench.cell
    tasks = []
    for pin in cell.outputs:
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                tasks.append((("delay", pin, i, j), lambda s=s, c=c, pin=pin: bench.delay_run(s, c, pin)))
    for i, s in enumerate(slews):
        tasks.append((("passive", i), lambda s=s: bench.passive_run(s)))
    for state in LEAKAGE_STATES:
        tasks.append((("leakage", state), lambda state=state: bench.leakage_run(state)))
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            tasks.append(((kind, edge),
                          lambda kind=kind, edge=edge: bench.constraint_table(kind, edge, constraint_slews)))
    for level in (1, 0):
        tasks.append((("pulse", level), lambda level=level: bench.pulse_widths(level, constraint_slews)))
    tasks.append((("probe",), bench.startup_run))

    def run_task(k):
        bench.runner.measuring(tasks[k][0][0])
        return tasks[k][1]()

    # long runs first, so the pool ends together
    order = sorted(range(len(tasks)), key=lambda k: tasks[k][0][0] not in ("setup", "hold"))
    values = bench.runner.map(run_task, order)
    raw = {tasks[k][0]: value for k, value in zip(order, values)}

    # leakage in pJ/ns, taken off every energy window
    leakage_mean = float(np.mean([raw[("leakage", state)] for state in LEAKAGE_STATES])) * 1e-9
    for key, value in raw.items():
        if key[0] == "delay":
            for item in value.values():
                item["energy"] -= leakage_mean * item["window"]
        elif key[0] == "passive":
            for item in value:
                item["energy"] -= leakage_mean * item["window"]

    result = {"cell": cell, "corner": bench.corner, "slews": list(slews), "loads": list(loads),
              "constraint_slews": list(constraint_slews), "arcs": {}, "constraints": {}, "pulse": {}}
    for pin in cell.outputs:
        for edge in ("rise", "fall"):
            for quantity in ("delay", "transition", "energy"):
                table = np.zeros((len(slews), len(loads)))
                for i in range(len(slews)):
                    for j in range(len(loads)):
                        table[i, j] = raw[("delay", pin, i, j)][(pin, edge)][quantity]
                result["arcs"][(pin, edge, quantity)] = table
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            result["constraints"][(kind, edge)] = raw[(kind, edge)]
    for level in (1, 0):
        result["pulse"][level] = np.array(raw[("pulse", level)])
    passive = {}
    for i in range(len(slews)):
        for item in raw[("passive", i)]:
            key = (item["pin"], item["edge"], item["when"])
            passive.setdefault(key, [None] * len(slews))[i] = item
    result["passive"] = passive
    result["leakage"] = {state: raw[("leakage", state)] for state in LEAKAGE_STATES}
    capacitance_index = slews.index(CAPACITANCE_SLEW) if CAPACITANCE_SLEW in slews else 0
    caps = {}
    for (pin, edge, when), items in passive.items():
        value = items[capacitance_index]["capacitance"]
        caps.setdefault(pin, {}).setdefault(edge, []).append(value)
    result["capacitance"] = {pin: {edge: worst(values) for edge, values in edges.items()}
                             for pin, edges in caps.items()}
    return result
