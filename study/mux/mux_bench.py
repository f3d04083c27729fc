#!/usr/bin/env python3
"""Function and timing of the extracted jetsam_scanmux_1 and jetsam_prbsfb_1 at one corner.

The inputs walk every edge of the input cube in both directions, one input changing at a time,
so every arc of Y is met with every setting of the other inputs. Y is read at the end of each
step, and where it changes the delay from the input and its 20-80% slew are measured.
"""

import argparse
import hashlib
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import benchrun  # noqa: E402

CELLS = {
    "jetsam_scanmux_1": {
        "inputs": ("SI", "PD", "LOAD"),
        "output": "Y",
        "function": lambda v: v["PD"] if v["LOAD"] else v["SI"],
    },
    "jetsam_prbsfb_1": {
        "inputs": ("A", "B", "SIN", "PRBS"),
        "output": "Y",
        "function": lambda v: (v["A"] ^ v["B"]) if v["PRBS"] else v["SIN"],
    },
    # the kit's mux, under jetsam_scanmux_1's load for comparison
    "sg13g2_mux2_1": {
        "inputs": ("A0", "A1", "S"),
        "output": "X",
        "function": lambda v: v["A1"] if v["S"] else v["A0"],
    },
}
CORNERS = {
    "slow_1p08V_125C": {"process": "ss", "vdd": 1.08, "temp": 125},
    "typ_1p20V_25C": {"process": "tt", "vdd": 1.2, "temp": 25},
    "fast_1p32V_m40C": {"process": "ff", "vdd": 1.32, "temp": -40},
}

SLOT_NS = 2.0      # one input change a slot
RAMP_PS = 100      # input edges, 0 to 100%
READ_BEFORE_NS = 0.1
# jetsam_scanmux_1 drives jetsam_pufdff_1's D and about 3 um of Metal2 at 0.1 fF/um
D_PIN_FF = 6.4
WIRE_FF_PER_UM = 0.1
SCANMUX_WIRE_UM = 3.0
# jetsam_prbsfb_1 drives SI of bit 0's mux, one row up, over about 5 um of Metal2
PRBSFB_WIRE_UM = 5.0
LEVEL_SHARE = 0.1  # Y must be within 10% of a rail at the read


class BenchFailure(RuntimeError):
    pass


def cube_walk(count):
    """Input states visiting every directed edge of the count-cube once, from all zeros: a
    list of (state, changed input) with state a tuple of 0/1 and None for the first."""
    if count < 1:
        raise ValueError("a walk needs one input at least")
    unused = {state: list(range(count)) for state in range(2 ** count)}
    stack, circuit = [(0, None)], []
    while stack:
        state, bit = stack[-1]
        if unused[state]:
            flip = unused[state].pop()
            stack.append((state ^ (1 << flip), flip))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return [(tuple((state >> i) & 1 for i in range(count)), bit) for state, bit in circuit]


def subckt_ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise BenchFailure(f"{netlist} holds no subcircuit {cell}")


def deck(cell, ports, walk, load_lines, vdd):
    inputs = CELLS[cell]["inputs"]
    expected = [CELLS[cell]["function"](dict(zip(inputs, state))) for state, _ in walk]
    output = CELLS[cell]["output"]
    if sorted(ports) != sorted(set(inputs) | {output, "VDD", "VSS"}):
        raise BenchFailure(f"{cell}: ports {' '.join(ports)} are not {', '.join(inputs)}, {output}, VDD, VSS")
    ramp = RAMP_PS * 1e-12
    lines = [f"{cell} at one corner, every arc of its output", "Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for index, name in enumerate(inputs):
        points = ["0 0"]
        for step, (state, bit) in enumerate(walk[1:], start=1):
            if bit == index:
                start = step * SLOT_NS * 1e-9
                before = state[index] ^ 1
                points.append(f"{start:.12g} {{{before}*vdd}}")
                points.append(f"{start + ramp:.12g} {{{state[index]}*vdd}}")
        lines.append(f"V{name.lower()} {name.lower()} 0 pwl({' '.join(points)})")
    nodes = {name: name.lower() for name in inputs} | {output: "y", "VDD": "vdd", "VSS": "vss"}
    lines.append(f"Xdut {' '.join(nodes[port] for port in ports)} {cell}")
    lines += load_lines
    stop = len(walk) * SLOT_NS
    lines.append(f".tran 1p {stop:.12g}n")
    lines += [".control", "set num_threads=1", "run"]
    measures = []
    for step, (state, bit) in enumerate(walk):
        read = ((step + 1) * SLOT_NS - READ_BEFORE_NS) * 1e-9
        # a find prints its figure on its own; the other measures print theirs below
        lines.append(f"meas tran level_{step} find v(y) at={read:.12g}")
        if step == 0 or expected[step] == expected[step - 1]:
            continue
        start = step * SLOT_NS * 1e-9
        source = inputs[bit].lower()
        edge = "rise" if state[bit] else "fall"
        y_edge = "rise" if expected[step] else "fall"
        low, high = (0.2 * vdd, 0.8 * vdd) if expected[step] else (0.8 * vdd, 0.2 * vdd)
        lines.append(f"meas tran delay_{step} trig v({source}) val={0.5 * vdd:.6g} td={start:.12g} {edge}=1 "
                     f"targ v(y) val={0.5 * vdd:.6g} td={start:.12g} {y_edge}=1")
        lines.append(f"meas tran slew_{step} trig v(y) val={low:.6g} td={start:.12g} {y_edge}=1 "
                     f"targ v(y) val={high:.6g} td={start:.12g} {y_edge}=1")
        measures += [f"delay_{step}", f"slew_{step}"]
    lines += [f"print {name}" for name in measures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def one(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise BenchFailure(f"figure {name} printed {len(values)} times")
    return values[0]


def results(cell, walk, expected, figures, vdd):
    """Rows (input, input edge, Y edge, delay ps, slew ps, other inputs) of every step that
    changes Y; raises on a level that is not the function's or on a figure that is missing."""
    inputs = CELLS[cell]["inputs"]
    rows = []
    for step, (state, bit) in enumerate(walk):
        level = one(figures, f"level_{step}")
        want = expected[step]
        if (want and level < (1 - LEVEL_SHARE) * vdd) or (not want and level > LEVEL_SHARE * vdd):
            raise BenchFailure(f"{cell}: {CELLS[cell]['output']} = {level:.3f} V at step {step} with "
                               f"{dict(zip(inputs, state))}, expected {want}")
        if step == 0 or want == expected[step - 1]:
            continue
        others = " ".join(f"{name}={value}" for name, value in zip(inputs, state) if name != inputs[bit])
        rows.append((inputs[bit], "rise" if state[bit] else "fall", "rise" if want else "fall",
                     one(figures, f"delay_{step}") * 1e12,
                     one(figures, f"slew_{step}") * 1e12, others))
    return rows


def summary(rows):
    """(input, Y edge) -> largest delay and largest slew over the steps, in ps."""
    table = {}
    for name, _, y_edge, delay, slew, _ in rows:
        key = (name, y_edge)
        worst = table.get(key, (float("-inf"), float("-inf")))
        table[key] = (max(worst[0], delay), max(worst[1], slew))
    return table


def load_lines(cell, scanmux_netlist):
    if cell != "jetsam_prbsfb_1":
        return [f"Cload y 0 {D_PIN_FF + WIRE_FF_PER_UM * SCANMUX_WIRE_UM:.6g}f"]
    ports = subckt_ports(scanmux_netlist, "jetsam_scanmux_1")
    nodes = {"SI": "y", "PD": "vss", "LOAD": "vss", "Y": "y_next", "VDD": "vdd", "VSS": "vss"}
    return [f".include {Path(scanmux_netlist).resolve()}",
            f"Xload {' '.join(nodes[port] for port in ports)} jetsam_scanmux_1",
            f"Cwire y 0 {WIRE_FF_PER_UM * PRBSFB_WIRE_UM:.6g}f"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--corner", choices=sorted(CORNERS), default="slow_1p08V_125C")
    parser.add_argument("--netlist", type=Path, help="default build/extracted/CELL.spice")
    parser.add_argument("--scanmux", type=Path, default=ROOT / "build" / "extracted" / "jetsam_scanmux_1.spice",
                        help="the mux that jetsam_prbsfb_1 drives")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "study" / "mux")
    args = parser.parse_args()

    netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    corner = CORNERS[args.corner]
    folder = args.work / f"{args.cell}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    # copies, so that a new extraction during the run cannot reach it
    copies = {}
    for source in {netlist, args.scanmux} if args.cell == "jetsam_prbsfb_1" else {netlist}:
        if not source.is_file():
            raise BenchFailure(f"{source} is missing")
        copies[source] = folder / source.name
        shutil.copy(source, copies[source])
    ports = subckt_ports(copies[netlist], args.cell)
    walk = cube_walk(len(CELLS[args.cell]["inputs"]))
    text, expected = deck(args.cell, ports, walk, load_lines(args.cell, copies.get(args.scanmux)),
                          corner["vdd"])
    path = folder / "bench.sp"
    path.write_text(text)
    figures = benchrun.run(path, copies[netlist], folder, vdd=corner["vdd"], temp=corner["temp"],
                           process=corner["process"])
    rows = results(args.cell, walk, expected, figures, corner["vdd"])

    digest = hashlib.sha256(copies[netlist].read_bytes()).hexdigest()
    print("# written by study/mux/mux_bench.py")
    print(f"# {args.cell}, {args.corner}, netlist {netlist.name} sha256 {digest}")
    output = CELLS[args.cell]["output"]
    print(f"# inputs 0-100% in {RAMP_PS} ps; {len(walk) - 1} steps of {SLOT_NS:g} ns, {output} as expected at every one")
    print(f"# input  edge  {output}     delay_ps  slew_20_80_ps  other inputs")
    for name, edge, y_edge, delay, slew, others in rows:
        print(f"{name:6} {edge:5} {y_edge:5} {delay:9.1f} {slew:14.1f}  {others}")
    print(f"# largest over the steps: input, {output} edge, delay_ps, slew_20_80_ps")
    for (name, y_edge), (delay, slew) in sorted(summary(rows).items()):
        print(f"{name:6} {y_edge:5} {delay:9.1f} {slew:14.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, benchrun.BenchError) as error:
        sys.exit(f"mux_bench: {error}")
