#!/usr/bin/env python3
"""Function check, equaliser sizing and offset search for jetsam_pufdff_1."""

import argparse
import os
import queue
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CDL = ROOT / "cells" / "jetsam_pufdff_1" / "jetsam_pufdff_1.cdl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# bench timing, fixed by the stimulus in puf_agree.sp
RELEASE_NS = (6.025, 18.025)
READ_DELAY_NS = 5.0
SETTLE_SHARE = 0.9


def format_width(width_um):
    if width_um < 1.0:
        return f"{width_um * 1000:.2f}n"
    return f"{width_um:.3f}u"


def spice_netlist(width_e=None, offset_source=False, two_stage_outputs=False, offset_inverter="I3"):
    """Turn the CDL into an ngspice subcircuit.

    The kit's devices are subcircuits, so every M card becomes an X card.
    The study's variants are edits of this copy; the CDL file is never changed.
    """
    lines = []
    for line in CDL.read_text().splitlines():
        if line.startswith("M"):
            name, drain, gate, source, bulk, rest = line.split(None, 5)
            if width_e is not None and name == "MNE":
                rest = re.sub(r"w=\S+", f"w={format_width(width_e)}", rest)
            if offset_source and name in ("MN" + offset_inverter, "MP" + offset_inverter):
                gate = "OFS"
            if two_stage_outputs and name in ("MNQ", "MPQ"):
                drain = "SB"
            if two_stage_outputs and name in ("MNQN", "MPQN"):
                drain = "TB"
            line = " ".join(["X" + name, drain, gate, source, bulk, rest])
        if line.upper().startswith(".ENDS"):
            if offset_source:
                node = {"I3": "S", "I4": "T"}[offset_inverter]
                lines.append(f"* offset source in series with the input of {offset_inverter}")
                lines.append(f"VOFS OFS {node} {{voff}}")
            if two_stage_outputs:
                # Q = !!T and Q_N = !!S keep the flip-flop's polarity
                lines.append("* second output stages")
                lines.append("XMNQ2 Q TB VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1")
                lines.append("XMPQ2 Q TB VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1")
                lines.append("XMNQN2 Q_N SB VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1")
                lines.append("XMPQN2 Q_N SB VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1")
        lines.append(line)
    return "\n".join(lines) + "\n"


class Runner:
    """A pool of ngspice workers, each with its own run folder."""

    def __init__(self, work, workers):
        self.workers = workers
        self.folders = queue.Queue()
        for index in range(workers):
            folder = Path(work) / f"w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(SPICEINIT, folder / ".spiceinit")
            self.folders.put(folder)
        self.env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    def run(self, deck, netlist, settings):
        folder = self.folders.get()
        try:
            (folder / "jetsam_pufdff_1.sp").write_text(netlist)
            (folder / "sample.inc").write_text(settings)
            shutil.copy(HERE / deck, folder / deck)
            waves = folder / "waves.txt"
            if waves.exists():
                waves.unlink()
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=self.env,
                                    capture_output=True, text=True)
            if result.returncode != 0 or not waves.exists():
                raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            return np.loadtxt(waves, skiprows=1)
        finally:
            self.folders.put(folder)

    def map(self, function, items):
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(function, items))


def settings_text(seed=None, vdd=1.2, temp=25, voff=None, loads=(), options="", pulse=2.0):
    section = "mos_tt" if seed is None else "mos_tt_mismatch"
    lines = [f".lib cornerMOSlv.lib {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".param vdd={vdd}", f".param pulse={pulse}n", f".temp {temp}"]
    if voff is not None:
        lines.append(f".param voff={voff:.6e}")
    for node in loads:
        lines.append(f"Cload_{node} {node} vss 5f")
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines) + "\n"


def evaluate(waves, vdd):
    """Response, settle time and leftover difference for both phases."""
    time, s, t = waves[:, 0] * 1e9, waves[:, 1], waves[:, 2]
    diff = np.abs(s - t)
    threshold = SETTLE_SHARE * vdd
    phases = []
    for release in RELEASE_NS:
        read = release + READ_DELAY_NS
        # T - S as the PUF_B rising edge starts, the leftover of equalisation
        at_release = float(np.interp(release - 0.025, time, t - s))
        s_read, t_read = np.interp(read, time, s), np.interp(read, time, t)
        window = (time >= release) & (time <= read)
        times, diffs = time[window], diff[window]
        if abs(s_read - t_read) < threshold:
            settle, bit = None, None
        else:
            below = np.nonzero(diffs < threshold)[0]
            if below.size == 0:
                settle = 0.0
            else:
                k = below[-1]
                fraction = (threshold - diffs[k]) / (diffs[k + 1] - diffs[k])
                settle = times[k] + fraction * (times[k + 1] - times[k]) - release
            # response 1 means Q high, so S low and T high
            bit = int(t_read > s_read)
        phases.append({"bit": bit, "settle": settle, "at_release": at_release})
    return phases


def command_function(args, runner):
    waves = runner.run("pufdff_function.sp", spice_netlist(), settings_text(vdd=args.vdd))
    time, clk, q, qn = waves[:, 0] * 1e9, waves[:, 1], waves[:, 3], waves[:, 4]
    vdd = args.vdd
    edges = [2.0, 6.0, 10.0, 14.0, 18.0, 22.0]
    data = [1, 0, 1, 1, 0, 0]
    failures = 0
    print(f"{'edge_ns':>8} {'D':>2} {'check':>11} {'t_ns':>6} {'Q_V':>6} {'Q_N_V':>6} result")
    for edge, bit in zip(edges, data):
        for label, delay in (("clk high", 1.9), ("clk low", 2.9), ("next edge", 3.9)):
            at = edge + delay
            q_at, qn_at = np.interp(at, time, q), np.interp(at, time, qn)
            good = (q_at > 0.9 * vdd if bit else q_at < 0.1 * vdd) and \
                   (qn_at < 0.1 * vdd if bit else qn_at > 0.9 * vdd)
            failures += not good
            print(f"{edge:8.1f} {bit:2d} {label:>11} {at:6.1f} {q_at:6.3f} {qn_at:6.3f} {'pass' if good else 'FAIL'}")

    # clock to Q, 50% to 50%
    print()
    half = vdd / 2
    for edge, bit, previous in zip(edges[1:], data[1:], data[:-1]):
        if bit == previous:
            continue
        clk_time = crossing(time, clk, half, edge - 0.5, rising=True)
        q_time = crossing(time, q, half, clk_time, rising=bool(bit))
        print(f"clk-to-Q at {edge:.0f} ns, Q {'rising' if bit else 'falling'}: {(q_time - clk_time) * 1e3:.1f} ps")
    checks = 3 * len(edges)
    print(f"\n{checks - failures} passed, {failures} failed")
    return failures == 0


def crossing(time, values, level, start, rising):
    index = np.nonzero(time >= start)[0]
    for k in index[:-1]:
        a, b = values[k] - level, values[k + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return time[k] + (time[k + 1] - time[k]) * a / (a - b)
    return float("nan")


def agreement(runner, width, vdd, temp, seeds, options="", pulse=2.0):
    netlist = spice_netlist(width_e=width)

    def one(seed):
        waves = runner.run("puf_agree.sp", netlist, settings_text(seed=seed, vdd=vdd, temp=temp, options=options,
                                                                  pulse=pulse))
        return seed, evaluate(waves, vdd)

    return runner.map(one, seeds)


def summarise(label, results, vdd, per_sample):
    agree = ones = settled_bits = 0
    settles, leftovers = [], []
    # memory is how much of the stored value is left in T - S at release
    if per_sample:
        print(f"  {'seed':>4} {'ones':>4} {'zeros':>5} {'settle1_ns':>10} {'settle0_ns':>10} {'TS1_mV':>8} {'TS0_mV':>8}")
    for seed, phases in results:
        bits = [phase["bit"] for phase in phases]
        if None not in bits and bits[0] == bits[1]:
            agree += 1
        for phase in phases:
            leftovers.append(phase["at_release"])
            if phase["bit"] is not None:
                settled_bits += 1
                ones += phase["bit"]
                settles.append(phase["settle"])
        if per_sample:
            cells = ["-" if b is None else str(b) for b in bits]
            times = ["unsettled" if p["settle"] is None else f"{p['settle']:.3f}" for p in phases]
            print(f"  {seed:4d} {cells[0]:>4} {cells[1]:>5} {times[0]:>10} {times[1]:>10} "
                  f"{phases[0]['at_release'] * 1e3:8.1f} {phases[1]['at_release'] * 1e3:8.1f}")
    memory = [abs(p[0]["at_release"] - p[1]["at_release"]) * 1e3 for _, p in results]
    samples = len(results)
    unsettled = 2 * samples - settled_bits
    settle_mean = float(np.mean(settles)) if settles else float("nan")
    settle_max = float(np.max(settles)) if settles else float("nan")
    print(f"{label}: agree {agree}/{samples} = {agree / samples:.2f}, "
          f"ones {ones}/{settled_bits} = {ones / max(settled_bits, 1):.2f} (pufmode after ones: "
          f"{sum(1 for _, p in results if p[0]['bit'] == 1)}/{samples}), "
          f"settle mean {settle_mean:.3f} ns max {settle_max:.3f} ns, unsettled {unsettled}, "
          f"max |T-S| at release {max(abs(x) for x in leftovers) * 1e3:.1f} mV, "
          f"memory median {np.median(memory):.2f} mV max {max(memory):.1f} mV")
    sys.stdout.flush()


def command_agree(args, runner):
    seeds = list(range(args.first_seed, args.first_seed + args.samples))
    for width in args.width:
        for vdd in args.vdd_list:
            for temp in args.temp_list:
                results = agreement(runner, width, vdd, temp, seeds, args.options, args.pulse)
                label = f"W_E {width:.2f} um, {vdd:.2f} V, {temp} C, pulse {args.pulse} ns, seeds {seeds[0]}..{seeds[-1]}"
                summarise(label, results, vdd, args.per_sample)


def response(runner, netlist, voff, loads, phase, options, pulse):
    settings = settings_text(voff=voff, loads=loads, options=options, pulse=pulse)
    waves = runner.run("puf_agree.sp", netlist, settings)
    return evaluate(waves, 1.2)[phase]["bit"]


def flip_offset(runner, netlist, loads, phase, low, high, resolution, options, pulse):
    """Bisect the I3 series voltage at which the response changes."""
    bit_low = response(runner, netlist, low, loads, phase, options, pulse)
    bit_high = response(runner, netlist, high, loads, phase, options, pulse)
    if bit_low is None or bit_high is None or bit_low == bit_high:
        return None, bit_low, bit_high
    while high - low > resolution:
        middle = (low + high) / 2
        bit = response(runner, netlist, middle, loads, phase, options, pulse)
        if bit is None:
            return None, "unsettled", f"{middle * 1e3:.2f} mV"
        if bit == bit_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2, bit_low, bit_high


def command_offset(args, runner):
    cases = [
        ("Q 5 fF, Q_N open", ("q",), False),
        ("Q_N 5 fF, Q open", ("q_n",), False),
        ("both open", (), False),
    ]
    # second output stages added to a netlist that has none, as tried on the first netlist
    if args.two_stage_variant:
        cases.append(("two-stage outputs, Q 5 fF, Q_N open", ("q",), True))
    jobs = []
    for name, loads, two_stage in cases:
        netlist = spice_netlist(width_e=args.width, offset_source=True, two_stage_outputs=two_stage)
        for phase in (0, 1):
            jobs.append((name, netlist, loads, phase))

    def one(job):
        name, netlist, loads, phase = job
        return flip_offset(runner, netlist, loads, phase, -args.range * 1e-3, args.range * 1e-3,
                           args.resolution * 1e-3, args.options, args.pulse)

    # each search is sequential, so the searches share the workers
    with ThreadPoolExecutor(min(len(jobs), runner.workers)) as pool:
        found = list(pool.map(one, jobs))
    width = "as drawn" if args.width is None else f"{args.width:.2f} um"
    print(f"W_E {width}, 1.20 V, 25 C, no mismatch, pulse {args.pulse} ns, bisection to {args.resolution} mV, "
          f"options '{args.options}'")
    print(f"{'case':<38} {'stored':>6} {'flip_mV':>8} {'below':>5} {'above':>5}")
    for (name, _, _, phase), (value, below, above) in zip(jobs, found):
        stored = "ones" if phase == 0 else "zeros"
        text = "none" if value is None else f"{value * 1e3:8.2f}"
        print(f"{name:<38} {stored:>6} {text:>8} {str(below):>5} {str(above):>5}")


def main():
    global CDL
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(HERE / "run"), help="folder for the run folders")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--cdl", default=None, help="netlist of the cell, as hand-written")
    commands = parser.add_subparsers(dest="command", required=True)

    function = commands.add_parser("function", help="flip-flop capture and hold, nominal")
    function.add_argument("--vdd", type=float, default=1.2)

    agree = commands.add_parser("agree", help="agreement over mismatch samples")
    agree.add_argument("--width", type=float, nargs="+", default=[0.96])
    agree.add_argument("--vdd", dest="vdd_list", type=float, nargs="+", default=[1.2])
    agree.add_argument("--temp", dest="temp_list", type=int, nargs="+", default=[25])
    agree.add_argument("--samples", type=int, default=50)
    agree.add_argument("--first-seed", type=int, default=1)
    agree.add_argument("--per-sample", action="store_true")
    agree.add_argument("--pulse", type=float, default=2.0, help="PUF_B low time in ns, at most 2.9")
    agree.add_argument("--options", default="", help="extra .option text, e.g. reltol=1e-4")

    offset = commands.add_parser("offset", help="systematic offset of the slave, no mismatch")
    offset.add_argument("--width", type=float, default=None, help="E width in um, default the netlist's")
    offset.add_argument("--range", type=float, default=10.0, help="search span, +- mV")
    offset.add_argument("--resolution", type=float, default=0.1, help="mV")
    offset.add_argument("--options", default="reltol=1e-5 vntol=1e-8", help="extra .option text")
    offset.add_argument("--pulse", type=float, default=2.0, help="PUF_B low time in ns, at most 2.9")
    offset.add_argument("--two-stage-variant", action="store_true",
                        help="also add second output stages to a netlist that has none")

    args = parser.parse_args()
    if args.cdl:
        CDL = Path(args.cdl)
    runner = Runner(Path(args.work) / args.command, args.workers)
    if args.command == "function":
        sys.exit(0 if command_function(args, runner) else 1)
    if args.command == "agree":
        command_agree(args, runner)
    if args.command == "offset":
        command_offset(args, runner)


if __name__ == "__main__":
    main()
