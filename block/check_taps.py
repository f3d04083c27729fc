#!/usr/bin/env python3
"""Taps of a placed block: jetsam_tapcap at both ends of every row, and near every tapless cell."""

import argparse
import re
import sys
from pathlib import Path

from defread import database_units, placed_components

TAP = "jetsam_tapcap"
# cell widths in um, from their LEF
WIDTHS = {"jetsam_tapcap": 0.96, "jetsam_pufdff_1": 22.56, "jetsam_dff_1": 12.00,
          "jetsam_scanmux_1": 3.84, "jetsam_prbsfb_1": 7.68, "jetsam_spinedrv_4": 11.52}
TAPLESS = ("jetsam_pufdff_1", "jetsam_dff_1", "jetsam_scanmux_1", "jetsam_prbsfb_1", "jetsam_spinedrv_4")
ROW_HEIGHT = 3.78

ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)"
                 r"\s+STEP\s+(-?\d+)\s+(-?\d+)\s*;", re.MULTILINE)


class TapError(RuntimeError):
    pass


def read_def(text):
    scale = database_units(text, TapError)
    rows = []
    for match in ROW.finditer(text):
        name, _, x, y, _, count, _, step, _ = match.groups()
        rows.append({"name": name, "x0": int(x) / scale, "y": int(y) / scale,
                     "x1": (int(x) + int(count) * int(step)) / scale})
    if not rows:
        raise TapError("no ROW lines")
    instances = [{"name": instance["name"], "master": instance["master"], "x": instance["x"] / scale,
                  "y": instance["y"] / scale} for instance in placed_components(text, TapError)]
    return rows, instances


def farthest_point(x0, x1, taps):
    """Distance along the row from the point of [x0, x1] farthest from every tap to its nearest tap.

    A point is served by whichever tap is nearest, as in the kit's LU.a and LU.b, so a cell wider
    than the distance passes with a tap near each of its ends. The farthest point is an end of the
    cell or the middle between two taps.
    """
    def nearest(x):
        return min(max(t0 - x, x - t1, 0.0) for t0, t1 in taps)
    points = [x0, x1]
    edges = sorted(taps)
    for (_, left_end), (right_start, _) in zip(edges, edges[1:]):
        middle = (left_end + right_start) / 2
        if x0 < middle < x1:
            points.append(middle)
    return max(nearest(x) for x in points)


def check(rows, instances, distance):
    """Problems found, and the figures: taps, end caps and the worst tap distance in um."""
    problems = []
    by_row = {row["y"]: [] for row in rows}
    for instance in instances:
        # a new cell of ours would otherwise pass unchecked
        if instance["master"].startswith("jetsam_") and instance["master"] not in WIDTHS:
            problems.append(f"{instance['name']}: no width known for {instance['master']}")
            continue
        if instance["master"] in WIDTHS or instance["master"].startswith("sg13g2_"):
            if instance["y"] not in by_row:
                problems.append(f"{instance['name']} is on no row (y = {instance['y']:g} um)")
                continue
            by_row[instance["y"]].append(instance)

    # A tap serves the wells of its own row and, across the shared rail, of the rows above and
    # below, which is how the flow's checkerboard of taps is laid out.
    taps_near = {}
    for row in rows:
        taps_near[row["y"]] = [cell for y, cells in by_row.items() if abs(y - row["y"]) < ROW_HEIGHT + 1e-6
                               for cell in cells if cell["master"] == TAP]

    ends = 0
    worst = 0.0
    for row in rows:
        cells = by_row[row["y"]]
        taps = [cell for cell in cells if cell["master"] == TAP]
        left = [tap for tap in taps if abs(tap["x"] - row["x0"]) < 1e-6]
        right = [tap for tap in taps if abs(tap["x"] + WIDTHS[TAP] - row["x1"]) < 1e-6]
        if not left:
            problems.append(f"row {row['name']}: no {TAP} at its left end ({row['x0']:g} um)")
        if not right:
            problems.append(f"row {row['name']}: no {TAP} at its right end ({row['x1']:g} um)")
        ends += len(left) + len(right)
        for cell in cells:
            if cell["master"] not in TAPLESS:
                continue
            near = taps_near[row["y"]]
            if not near:
                problems.append(f"{cell['name']}: no {TAP} in row {row['name']} or beside it")
                continue
            x0, x1 = cell["x"], cell["x"] + WIDTHS[cell["master"]]
            gap = farthest_point(x0, x1, [(tap["x"], tap["x"] + WIDTHS[TAP]) for tap in near])
            worst = max(worst, gap)
            if gap > distance:
                problems.append(f"{cell['name']}: {gap:.2f} um from the nearest {TAP} in its row or "
                                f"the rows beside it, over {distance:g} um")
    taps = sum(1 for instance in instances if instance["master"] == TAP)
    return problems, {"taps": taps, "end_caps": ends, "worst_um": worst}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--distance", type=float, default=20.0, help="um")
    args = parser.parse_args(arguments)
    try:
        rows, instances = read_def(args.def_file.read_text())
        problems, figures = check(rows, instances, args.distance)
    except (OSError, TapError) as error:
        print(f"check_taps: {args.def_file}: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"check_taps: {problem}", file=sys.stderr)
    print(f"{len(rows)} rows, {figures['taps']} {TAP} ({figures['end_caps']} at row ends), "
          f"farthest tapless point {figures['worst_um']:.2f} um from a tap (at most {args.distance:g})")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
