"""python3 -m char: Liberty of flip-flops and combinational cells from their extracted netlists."""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import combinational, liberty, spice
from .corners import CornerError, read_corners
from .flipflop import Bench, characterise, flip_flop
from .logic import FunctionError
from .netlist import NetlistError, read_subcircuit
from .search import SearchError
from .waveform import MeasureError

COMPARE_SLEW = 0.0966
COMPARE_LOAD = 0.0234


def lef_area(paths, cell):
    """Width times height of MACRO `cell` in the first LEF file that has it."""
    for path in paths:
        path = Path(path.replace("{cell}", cell))
        if not path.exists():
            continue
        inside = False
        for line in path.read_text().splitlines():
            fields = line.replace(";", " ").split()
            if fields[:2] == ["MACRO", cell]:
                inside = True
            elif inside and fields[:1] == ["SIZE"] and len(fields) >= 4 and fields[2] == "BY":
                return float(fields[1]) * float(fields[3])
            elif inside and fields[:2] == ["END", cell]:
                break
    raise liberty.LibertyError(f"no LEF among {paths} gives the SIZE of {cell}")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cost_split(costs, wall):
    """Core-seconds of one cell's characterisation by kind of measurement. "start-up" is what
    the workers' sessions took to load the cell and quit, and "probe" one process that only
    loads it, which gives the start-up of each process that a kind ran on its own."""
    if "probe" not in costs or costs["probe"]["processes"] != 1:
        raise spice.SpiceError("the characterisation ran no start-up probe to measure")
    startup = costs["probe"]["core_s"]
    split = {"wall_s": round(wall, 1), "startup_core_s": round(startup, 3), "kinds": {}}
    for kind, entry in sorted(costs.items()):
        split["kinds"][kind] = {"core_s": round(entry["core_s"], 1), "processes": entry["processes"],
                                "runs": entry["runs"]}
        if kind not in ("start-up", "probe"):
            split["kinds"][kind]["startup_core_s"] = round(startup * entry["processes"], 1)
    split["core_s"] = round(sum(entry["core_s"] for entry in costs.values()), 1)
    return split


def combinational_summary(result, area):
    """Delay and energy of each arc (its group without a condition, so the slowest side state)
    at the comparison point, where the load is scaled by the cell's drive as the kit's grid is."""
    cell = result["cell"]
    slews, loads = result["slews"], result["loads"]
    compare_load = round(COMPARE_LOAD * cell.drive, 6)
    i, j = slews.index(COMPARE_SLEW), loads.index(compare_load)
    figures = {"kind": "combinational", "area_um2": area, "compare_load_pf": compare_load}
    for group, tables in result["arcs"]:
        if group.when is not None:
            continue
        arc = f"{group.related.lower()}_to_{group.output.lower()}"
        for edge in ("rise", "fall"):
            figures[f"{arc}_{edge}_ns"] = float(tables[(edge, "delay")][i, j])
            figures[f"{arc}_{edge}_energy_pj"] = float(tables[(edge, "energy")][i, j])
    figures["leakage_pw"] = float(np.mean(list(result["leakage"].values())))
    for pin, caps in result["capacitance"].items():
        figures[f"{pin.lower()}_capacitance_pf"] = float(max(caps.values()))
    return figures


def summary_of(result, area):
    if result.get("kind") == "combinational":
        return combinational_summary(result, area)
    slews, loads = result["slews"], result["loads"]
    i, j = slews.index(COMPARE_SLEW), loads.index(COMPARE_LOAD)
    cell = result["cell"]
    figures = {"area_um2": area}
    for pin in cell.outputs:
        for edge in ("rise", "fall"):
            figures[f"clk_to_{pin.lower()}_{edge}_ns"] = float(result["arcs"][(pin, edge, "delay")][i, j])
            figures[f"clk_to_{pin.lower()}_{edge}_energy_pj"] = float(result["arcs"][(pin, edge, "energy")][i, j])
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            figures[f"{kind}_{edge}_ns"] = float(result["constraints"][(kind, edge)][0, 0])
    idle = [result["passive"][(cell.clock, edge, "!D & !Q")][i]["energy"] for edge in ("rise", "fall")]
    figures["clock_energy_idle_pj"] = float(sum(idle))
    figures["min_pulse_high_ns"] = float(result["pulse"][1][0])
    figures["min_pulse_low_ns"] = float(result["pulse"][0][0])
    figures["leakage_pw"] = float(np.mean(list(result["leakage"].values())))
    for pin, caps in result["capacitance"].items():
        figures[f"{pin.lower()}_capacitance_pf"] = float(max(caps.values()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char", description=__doc__)
    parser.add_argument("--cells", nargs="+", required=True,
                        help="flip-flops and combinational cells to characterise, in library order")
    parser.add_argument("--physical", nargs="*", default=[], help="cells with area only, such as taps")
    parser.add_argument("--limits", default="signoff/jetsam.limits.toml")
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner)")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", nargs="+", default=["build/lef/{cell}.lef"])
    parser.add_argument("--out", help="folder for PREFIX_CORNER.lib")
    parser.add_argument("--prefix", default="jetsam")
    parser.add_argument("--work", default="build/char/run")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--summary", help="JSON file of the comparison figures and run times")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        if args.corners:
            unknown = set(args.corners) - {c["name"] for c in corners}
            if unknown:
                raise CornerError(f"{args.limits}: no corner named {', '.join(sorted(unknown))}")
            corners = [c for c in corners if c["name"] in args.corners]
        subcircuits = {name: read_subcircuit(args.netlist.replace("{cell}", name), name)
                       for name in args.cells}
        cells = {name: combinational.combinational(sub) if name in combinational.FUNCTIONS else flip_flop(sub)
                 for name, sub in subcircuits.items()}
        areas = {name: lef_area(args.lef, name) for name in args.cells + args.physical}
        runner = spice.Runner(args.work, args.jobs)
        summary = {"jobs": runner.workers, "corners": {}}
        for corner in corners:
            start, cpu = time.time(), child_seconds()
            results, splits = [], {}
            for name in args.cells:
                netlist = args.netlist.replace("{cell}", name)
                runner.costs = {}
                cell_start = time.time()
                if isinstance(cells[name], combinational.Combinational):
                    bench = combinational.Bench(cells[name], corner, netlist, runner)
                    results.append(combinational.characterise(bench))
                else:
                    results.append(characterise(Bench(cells[name], corner, netlist, runner)))
                runner.close_sessions()
                splits[name] = cost_split(runner.costs, time.time() - cell_start)
            wall, core = time.time() - start, child_seconds() - cpu
            entry = {"wall_s": round(wall, 1), "core_s": round(core, 1), "cells": {}, "split": splits}
            for result in results:
                entry["cells"][result["cell"].name] = summary_of(result, areas[result["cell"].name])
            summary["corners"][corner["name"]] = entry
            if args.out:
                name = f"{args.prefix}_{corner['name']}"
                generator = "python3 -m char --cells " + " ".join(args.cells)
                if args.physical:
                    generator += " --physical " + " ".join(args.physical)
                text = liberty.library(name, corner, results, areas, args.physical, generator=generator)
                Path(args.out).mkdir(parents=True, exist_ok=True)
                (Path(args.out) / f"{name}.lib").write_text(text)
            print(f"char: {corner['name']}: {', '.join(args.cells)} in {wall:.1f} s wall, "
                  f"{core:.0f} core-s on {runner.workers} workers", flush=True)
        if args.summary:
            Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
            Path(args.summary).write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    except (CornerError, NetlistError, MeasureError, SearchError, spice.SpiceError,
            liberty.LibertyError, combinational.CellError, FunctionError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
