#!/usr/bin/env python3
"""Delay and slew of jetsam_spinedrv_4's outputs into the macro's spines, at a corner of the
specification, on the extracted netlist (spine_load.sp)."""

import argparse
import hashlib
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
REPOSITORY = STUDY.parent.parent
sys.path.insert(0, str(REPOSITORY))
sys.path.insert(0, str(REPOSITORY / "tests"))
import benchrun  # noqa: E402
from char.corners import CornerError, read_corners  # noqa: E402

DECK = STUDY / "spine_load.sp"
NETLIST = REPOSITORY / "build" / "extracted" / "jetsam_spinedrv_4.spice"
LIMITS = REPOSITORY / "signoff" / "jetsam.limits.toml"
WORK = REPOSITORY / "build" / "study" / "spine_load"

# drivers of the deck, and the load each of them drives
DRIVERS = {
    "clk": ("CLK_SPINE", "clk"),
    "puf": ("PUF_B_SPINE", "puf"),
    "load": ("LOAD_SPINE", "load"),
    "kit": ("sg13g2_buf_4, for comparison", "clk"),
}
TIMES = [f"{edge}_{where}_{kind}" for where in ("pin", "far") for edge in ("rise", "fall")
         for kind in ("delay", "slew")]
STUBS = ["clk_stub_a", "clk_stub_b", "puf_stub_a", "puf_stub_b", "load_stub_a", "load_stub_b"]
# the deck reads the far pin of each spine at the end of this stub, which must be the longer
FAR_STUBS = {"clk": ("clk_stub_b", "clk_stub_a"), "puf": ("puf_stub_a", "puf_stub_b")}


class SpineLoadError(RuntimeError):
    pass


def corner(name, limits=LIMITS):
    try:
        corners = read_corners(limits)
    except CornerError as error:
        raise SpineLoadError(str(error)) from None
    for entry in corners:
        if entry["name"] == name:
            return entry
    names = ", ".join(entry["name"] for entry in corners)
    raise SpineLoadError(f"{limits}: no corner {name} (there are {names})")


def figures_of(printed):
    """The deck's figures, each printed exactly once, with the far pins checked."""
    wanted = [f"load_{load}_ff" for load in ("clk", "puf", "load")] + STUBS
    wanted += [f"{driver}_{time}" for driver in DRIVERS for time in TIMES]
    figures = {}
    for name in wanted:
        values = printed.get(name, [])
        if len(values) != 1:
            raise SpineLoadError(f"the deck printed {name} {len(values)} times, not once")
        figures[name] = values[0]
    for spine, (far, near) in FAR_STUBS.items():
        if figures[far] < figures[near]:
            raise SpineLoadError(f"{spine}: the far pin is read at the end of {far} "
                                 f"({figures[far]} um), shorter than {near} ({figures[near]} um)")
    return figures


def table(figures, entry):
    lines = [
        f"Corner {entry['name']} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C), input slew "
        "0.0966 ns; delays from the input's 50%, slews from 20 to 80%, in ps; pin is the driver's "
        "output, far the last row's farther load pin.",
        "",
        "| driver | load, fF | delay to pin, rise / fall | delay to far, rise / fall "
        "| slew at pin, rise / fall | slew at far, rise / fall |",
        "|---|---|---|---|---|---|",
    ]
    for driver, (title, load) in DRIVERS.items():
        def pair(where, kind):
            rise = 1e12 * figures[f"{driver}_rise_{where}_{kind}"]
            fall = 1e12 * figures[f"{driver}_fall_{where}_{kind}"]
            return f"{rise:.0f} / {fall:.0f}"
        lines.append(f"| {title} | {figures[f'load_{load}_ff']:.1f} | {pair('pin', 'delay')} "
                     f"| {pair('far', 'delay')} | {pair('pin', 'slew')} | {pair('far', 'slew')} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, help="also write the table here")
    args = parser.parse_args(argv)
    try:
        entry = corner(args.corner)
        if not args.netlist.is_file():
            raise SpineLoadError(f"{args.netlist} is missing: run signoff extract signoff/jetsam.toml "
                                 "jetsam_spinedrv_4")
        printed = benchrun.run(DECK, args.netlist, WORK / entry["name"], vdd=entry["vdd"],
                               temp=entry["temp"], process=entry["process"])
        text = table(figures_of(printed), entry)
    except (SpineLoadError, benchrun.BenchError) as error:
        print(f"spine_load: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        digest = hashlib.sha256(args.netlist.read_bytes()).hexdigest()
        try:
            shown = args.netlist.resolve().relative_to(REPOSITORY)
        except ValueError:
            shown = args.netlist
        args.out.write_text(f"Written by python3 study/spine_load/run.py --corner {entry['name']}, on {shown} "
                            f"(sha256 {digest[:8]}...{digest[-5:]})\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
