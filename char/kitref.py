"""python3 -m char.kitref OURS.lib CORNER CELL...: delay and slew tables of combinational cells
against the kit's own Liberty of that corner, entry by entry."""

import sys

import numpy as np

from .compare import KIT_LIB, CompareError
from .specify import Library, SpecifyError, liberty_numbers, read_liberty, when_levels

TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


def table(group, name, where):
    found = [child for child in group.groups if child.kind == name]
    if len(found) != 1:
        raise CompareError(f"{where}: {len(found)} {name} tables, expected one")
    values = np.array([liberty_numbers([row], where) for row in found[0].complex["values"][0][0]])
    indices = [liberty_numbers(found[0].complex[f"index_{k}"][0][0], where) for k in (1, 2)]
    return values, indices


def timing_groups(library, cell_name):
    """{(output, related pin, condition): (group, sense)} of a cell's combinational arcs."""
    cell = library.cell(cell_name)
    found = {}
    for pin in cell.groups:
        if pin.kind != "pin":
            continue
        for group in pin.groups:
            if group.kind != "timing" or group.attributes.get("timing_type", ("", 0))[0] != "combinational":
                continue
            when = group.attributes.get("when", (None, 0))[0]
            key = (pin.arguments[0], group.attributes["related_pin"][0], None if when is None else when_levels(when))
            if key in found:
                raise CompareError(f"{library.path}: {cell_name} has two timing groups for {key}")
            found[key] = (group, group.attributes.get("timing_sense", ("", 0))[0])
    if not found:
        raise CompareError(f"{library.path}: {cell_name} has no combinational timing group")
    return found


def errors(ours, kit, cell_name):
    """Relative errors (ours less the kit's, over the kit's) of every entry, as
    {(quantity, kind): [errors]} with kind "state" for a group of one sense and "slowest" for a
    non-unate group without a condition, which we fill with the slowest side state and the kit
    with one of them."""
    mine, theirs = timing_groups(ours, cell_name), timing_groups(kit, cell_name)
    missing = sorted(set(mine) ^ set(theirs), key=str)
    if missing:
        raise CompareError(f"{cell_name}: the two Liberty files differ in the arcs {missing}")
    result = {}
    for key, (group, sense) in mine.items():
        kind = "slowest" if sense == "non_unate" else "state"
        for name, quantity in TABLES.items():
            where = f"{cell_name} {key[1]} to {key[0]} {name}"
            ours_values, ours_index = table(group, name, where)
            kit_values, kit_index = table(theirs[key][0], name, where)
            if ours_index != kit_index or ours_values.shape != kit_values.shape:
                raise CompareError(f"{where}: the grids differ")
            relative = (ours_values - kit_values) / np.abs(kit_values)
            for (i, j), value in np.ndenumerate(relative):
                result.setdefault((quantity, kind), []).append(
                    (float(value), f"{name} of {key[1]} at {ours_index[0][i]:g} ns, {ours_index[1][j]:g} pF"))
    return result


def report(ours_path, corner, cells):
    ours = Library(read_liberty(ours_path), ours_path)
    kit = Library(read_liberty(KIT_LIB / f"sg13g2_stdcell_{corner}.lib"), corner)
    lines = []
    for cell_name in cells:
        for (quantity, kind), entries in sorted(errors(ours, kit, cell_name).items()):
            values = np.array([value for value, _ in entries]) * 100
            worst = int(np.argmax(np.abs(values)))
            lines.append(f"{corner} {cell_name} {quantity} ({kind}, {values.size} entries): median {np.median(values):+.1f}%, "
                         f"median of magnitudes {np.median(np.abs(values)):.1f}%, worst {values[worst]:+.1f}% "
                         f"({entries[worst][1]})")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m char.kitref OURS.lib CORNER CELL...", file=sys.stderr)
        return 2
    try:
        lines = report(argv[0], argv[1], argv[2:])
    except (CompareError, SpecifyError, KeyError) as error:
        print(f"char.kitref: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
