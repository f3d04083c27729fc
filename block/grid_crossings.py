#!/usr/bin/env python3
"""Power stripes and rail via stacks of a routed block that cross the instances of given cells."""

import argparse
import re
import sys
from pathlib import Path

from defread import database_units, placed_components

SPECIALNETS = re.compile(r"^\s*SPECIALNETS\s+(\d+)\s*;(.*?)^\s*END\s+SPECIALNETS", re.MULTILINE | re.DOTALL)
NET = re.compile(r"-\s+(\S+)(.*?);", re.DOTALL)
SEGMENT_START = re.compile(r"\+\s*(?:ROUTED|FIXED|COVER)\b|\bNEW\b")
WIRE = re.compile(r"^(\S+)\s+(\d+)\s*(?:\+\s*SHAPE\s+(\S+)\s*)?(?:\+\s*MASK\s+\d+\s*)?"
                  r"((?:\(\s*(?:-?\d+|\*)\s+(?:-?\d+|\*)(?:\s+-?\d+)?\s*\)\s*)+)([A-Za-z_][^\s;]*)?\s*(.*)$",
                  re.DOTALL)
POINT = re.compile(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)")
NET_OPTION = re.compile(r"\+\s*(USE|SOURCE|WEIGHT|ORIGINAL|PATTERN|ESTCAP|FIXEDBUMP|VOLTAGE)\s+\S+\s*")
VIAS = re.compile(r"^\s*VIAS\s+(\d+)\s*;(.*?)^\s*END\s+VIAS", re.MULTILINE | re.DOTALL)
VIA = re.compile(r"-\s+(\S+)(.*?);", re.DOTALL)
VIA_OPTION = re.compile(r"\+\s*(VIARULE|CUTSIZE|LAYERS|CUTSPACING|ENCLOSURE|ROWCOL|ORIGIN|OFFSET|PATTERN"
                        r"|RECT|POLYGON)((?:\s+[^+\s]+)*)")
MACRO_SIZE = re.compile(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", re.MULTILINE | re.DOTALL)
SIZE = re.compile(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;")
ROTATED = ("E", "W", "FE", "FW")
RAIL_LAYER = "Metal1"


class GridError(RuntimeError):
    pass


def read_sizes(lef_files):
    sizes = {}
    for path in lef_files:
        for match in MACRO_SIZE.finditer(path.read_text()):
            size = SIZE.search(match.group(2))
            if not size:
                raise GridError(f"{path}: MACRO {match.group(1)} has no SIZE")
            found = (float(size.group(1)), float(size.group(2)))
            if sizes.get(match.group(1), found) != found:
                raise GridError(f"{path}: MACRO {match.group(1)} has a second, different SIZE")
            sizes[match.group(1)] = found
    return sizes


def parse_segment(text, net):
    wire = WIRE.match(text.strip())
    if not wire:
        raise GridError(f"net {net}: cannot read '{' '.join(text.split())[:80]}'")
    layer, width, shape, points_text, via, rest = wire.groups()
    if NET_OPTION.sub("", rest).strip():
        raise GridError(f"net {net}: cannot read '{' '.join(rest.split())[:80]}'")
    points = []
    for x, y in POINT.findall(points_text):
        if (x == "*" or y == "*") and not points:
            raise GridError(f"net {net}: '*' in the first point of a wire")
        points.append((points[-1][0] if x == "*" else int(x), points[-1][1] if y == "*" else int(y)))
    return {"net": net, "layer": layer, "width": int(width), "shape": shape, "points": points, "via": via}


def via_pads(text):
    """Rectangle of each generated via on its upper layer, relative to the via's point."""
    section = VIAS.search(text)
    if not section:
        return {}
    pads = {}
    for name, body in VIA.findall(section.group(2)):
        options = {}
        for option in VIA_OPTION.finditer(body):
            options[option.group(1)] = option.group(2).split()
        if VIA_OPTION.sub("", body).strip():
            pads[name] = f"via {name}: cannot read '{' '.join(body.split())[:80]}'"
        elif set(options) - {"VIARULE", "CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE", "ROWCOL"} \
                or not {"CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE"} <= set(options):
            pads[name] = f"via {name}: only the plain VIARULE form is read"
        else:
            cut_x, cut_y = map(int, options["CUTSIZE"])
            space_x, space_y = map(int, options["CUTSPACING"])
            enclosure = list(map(int, options["ENCLOSURE"]))
            rows, columns = map(int, options.get("ROWCOL", ["1", "1"]))
            width = columns * cut_x + (columns - 1) * space_x + 2 * enclosure[2]
            height = rows * cut_y + (rows - 1) * space_y + 2 * enclosure[3]
            pads[name] = (-width / 2, -height / 2, width / 2, height / 2)
    return pads


def read_def(text):
    """Scale, placed instances, special-net segments and via pads of a DEF."""
    scale = database_units(text, GridError)
    instances = placed_components(text, GridError)

    special = SPECIALNETS.search(text)
    if not special:
        raise GridError("no SPECIALNETS section")
    nets = NET.findall(special.group(2))
    if len(nets) != int(special.group(1)):
        raise GridError(f"SPECIALNETS says {special.group(1)} but {len(nets)} were read")
    segments = []
    for name, body in nets:
        starts = list(SEGMENT_START.finditer(body))
        for start, end in zip(starts, starts[1:] + [None]):
            segments.append(parse_segment(body[start.end():end.start() if end else len(body)], name))
    return scale, instances, segments, via_pads(text)


def stripe_box(segment):
    """Rectangle of a straight special wire, with square ends at its points."""
    (x0, y0), (x1, y1) = segment["points"][0], segment["points"][-1]
    half = segment["width"] / 2
    if len(segment["points"]) != 2 or (x0 != x1 and y0 != y1):
        raise GridError(f"net {segment['net']}: {segment['layer']} stripe is not one straight run")
    if x0 == x1:
        return (x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    return (min(x0, x1), y0 - half, max(x0, x1), y0 + half)


def instance_box(instance, sizes, scale):
    width, height = sizes[instance["master"]]
    if instance["orient"] in ROTATED:
        raise GridError(f"{instance['name']} is turned ({instance['orient']}), which no row cell may be")
    return (instance["x"], instance["y"], instance["x"] + round(width * scale),
            instance["y"] + round(height * scale))


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def crossings(scale, instances, segments, pads, sizes, master, layers):
    if master not in sizes:
        raise GridError(f"no LEF SIZE for {master}")
    cells = {instance["name"]: instance_box(instance, sizes, scale)
             for instance in instances if instance["master"] == master}
    if not cells:
        raise GridError(f"no {master} in COMPONENTS")
    figures = {}
    for layer in layers:
        stripes = [segment for segment in segments
                   if segment["layer"] == layer and segment["shape"] == "STRIPE" and segment["via"] is None]
        if not stripes:
            raise GridError(f"no {layer} wire in SPECIALNETS")
        boxes = [stripe_box(stripe) for stripe in stripes]
        over = [[name for name, cell in sorted(cells.items()) if overlaps(box, cell)] for box in boxes]
        figures[layer] = {"wires": len(stripes), "crossing": sum(1 for names in over if names),
                          "pairs": sum(len(names) for names in over),
                          "cells": sorted({name for names in over for name in names})}

    # A rail via stack has its lowest via on the rail layer. Its pad on the layer above is what
    # meets the cell's own wiring.
    stacks = {}
    for segment in segments:
        if segment["layer"] == RAIL_LAYER and segment["via"] is not None:
            pad = pads.get(segment["via"])
            if pad is None:
                raise GridError(f"net {segment['net']}: via {segment['via']} is not in VIAS")
            if isinstance(pad, str):
                raise GridError(pad)
            point = segment["points"][0]
            box = tuple(value + point[index % 2] for index, value in enumerate(pad))
            names = [name for name, cell in sorted(cells.items()) if overlaps(box, cell)]
            if names:
                stacks[(point, segment["net"])] = names
    figures["stacks"] = stacks
    return cells, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    parser.add_argument("--master", nargs="+", default=["jetsam_pufdff_1"])
    parser.add_argument("--layers", nargs="+", default=["TopMetal1", "TopMetal2"])
    args = parser.parse_args(arguments)
    try:
        sizes = read_sizes(args.lef)
        scale, instances, segments, pads = read_def(args.def_file.read_text())
        results = [(master, *crossings(scale, instances, segments, pads, sizes, master, args.layers))
                   for master in args.master]
    except (OSError, GridError) as error:
        print(f"grid_crossings: {error}", file=sys.stderr)
        return 2

    for master, cells, figures in results:
        print(f"{len(cells)} {master}")
        for layer in args.layers:
            layer_figures = figures[layer]
            names = " ".join(layer_figures["cells"]) or "none"
            print(f"{layer}: {layer_figures['wires']} stripe wires, {layer_figures['crossing']} over a "
                  f"{master}, {layer_figures['pairs']} crossings, cells {names}")
        stacks = figures["stacks"]
        cells_hit = sorted({name for names in stacks.values() for name in names})
        print(f"rail via stacks with a pad over a {master}: {len(stacks)}, "
              f"cells {' '.join(cells_hit) or 'none'}")
        for (point, net), names in sorted(stacks.items()):
            print(f"  {net} at ({point[0] / scale:g}, {point[1] / scale:g}): {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
