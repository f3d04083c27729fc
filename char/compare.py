"""python3 -m char.compare OURS.json KIT.json: the comparison table of doc/comparison.rst.

Our figures come from the characteriser's summaries; the kit's own Liberty at the same grid
points stands beside them as a second reference."""

import json
import os
import sys
from pathlib import Path

from .combinational import FUNCTIONS
from .corners import CornerError, read_corners
from .specify import Library, SpecifyError, liberty_numbers, read_liberty

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
DELAY_POINT = (("input_net_transition",), 0.0966), (("total_output_net_capacitance",), 0.0234)
CONSTRAINT_POINT = (("constrained_pin_transition",), 0.0186), (("related_pin_transition",), 0.0186)
ENERGY_SLEW = 0.0966
LIMITS = "signoff/jetsam.limits.toml"
TYPICAL = "typ_1p20V_25C"

# The kit cells that each combinational slice is held against, and for each of its arcs the kit
# arcs that do its work: delays and energies of a chain add up, which holds for the edges because
# every arc after the first is positive unate.
COUNTERPARTS = {
    "jetsam_scanmux_1": (["sg13g2_mux2_1"], {
        ("SI", "Y"): [("sg13g2_mux2_1", "A0", "X")],
        ("PD", "Y"): [("sg13g2_mux2_1", "A1", "X")],
        ("LOAD", "Y"): [("sg13g2_mux2_1", "S", "X")]}),
    "jetsam_prbsfb_1": (["sg13g2_xor2_1", "sg13g2_mux2_1"], {
        ("A", "Y"): [("sg13g2_xor2_1", "A", "X"), ("sg13g2_mux2_1", "A1", "X")],
        ("B", "Y"): [("sg13g2_xor2_1", "B", "X"), ("sg13g2_mux2_1", "A1", "X")],
        ("SIN", "Y"): [("sg13g2_mux2_1", "A0", "X")],
        ("PRBS", "Y"): [("sg13g2_mux2_1", "S", "X")]}),
    "jetsam_spinedrv_4": (["sg13g2_buf_4"] * 3, {
        ("CLK", "CLK_SPINE"): [("sg13g2_buf_4", "A", "X")],
        ("PUF_B", "PUF_B_SPINE"): [("sg13g2_buf_4", "A", "X")],
        ("LOAD", "LOAD_SPINE"): [("sg13g2_buf_4", "A", "X")]}),
}


class CompareError(RuntimeError):
    pass


def kit_figures(library, cell_name):
    """The kit Liberty's figures at the comparison points, in the summary's names and units."""
    cell = library.cell(cell_name)
    figures = {"area_um2": float(cell.attributes["area"][0])}
    for edge in ("rise", "fall"):
        timing = library.timing(cell, "Q", "CLK", "rising_edge")
        figures[f"clk_to_q_{edge}_ns"] = library.value(timing, f"cell_{edge}", DELAY_POINT, "Q")
        for kind in ("setup", "hold"):
            timing = library.timing(cell, "D", "CLK", f"{kind}_rising")
            figures[f"{kind}_{edge}_ns"] = library.value(timing, f"{edge}_constraint", CONSTRAINT_POINT, "D")

    # clock energy with D = Q = 0 and the reset released
    clock = library.pin(cell, "CLK")
    energy = None
    for group in clock.groups:
        if group.kind != "internal_power" or "when" not in group.attributes:
            continue
        terms = {term.strip() for term in group.attributes["when"][0].strip("()").replace("*", "&").split("&")}
        if {"!D", "RESET_B", "!Q"} <= terms:
            energy = 0.0
            for table in group.groups:
                if table.kind not in ("rise_power", "fall_power"):
                    continue
                index = liberty_numbers(table.complex["index_1"][0][0], f"{cell_name} CLK power")
                values = liberty_numbers(table.complex["values"][0][0], f"{cell_name} CLK power")
                if len(values) == 1:
                    energy += values[0]
                elif ENERGY_SLEW in index:
                    energy += values[index.index(ENERGY_SLEW)]
                else:
                    raise CompareError(f"{cell_name}: CLK power has no point at {ENERGY_SLEW} ns")
    if energy is None:
        raise CompareError(f"{cell_name}: no CLK internal power when !D, RESET_B and !Q")
    figures["clock_energy_idle_pj"] = energy

    # leakage of the states with the reset released
    states = []
    for group in cell.groups:
        if group.kind == "leakage_power":
            when = group.attributes["when"][0]
            terms = {term.strip() for term in when.replace("*", "&").split("&")}
            if "RESET_B" in terms:
                states.append(float(group.attributes["value"][0]))
    if not states:
        raise CompareError(f"{cell_name}: no leakage state with the reset released")
    figures["leakage_pw"] = sum(states) / len(states)
    return figures


def combinational(figures):
    return figures.get("kind") == "combinational"


def arc_key(related, output, figure):
    return f"{related.lower()}_to_{output.lower()}_{figure}"


def power_group(library, cell, pin_name, related):
    """The internal_power group of an arc without a condition."""
    pin = library.pin(cell, pin_name)
    groups = [group for group in pin.groups if group.kind == "internal_power" and "when" not in group.attributes
              and group.attributes.get("related_pin", ("", 0))[0] == related]
    if len(groups) != 1:
        raise CompareError(f"{library.path}: pin {pin_name} of {cell.arguments[0]} has {len(groups)} internal "
                           f"power groups from {related} without a condition, expected one")
    return groups[0]


def kit_combinational_figures(library, cell_name):
    """The kit Liberty's figures of a combinational cell at the comparison point, in the
    summary's names and units: each arc's group without a condition, at 0.0966 ns and the
    second load of the cell's grid, which the kit scales by the drive."""
    if cell_name not in FUNCTIONS:
        raise CompareError(f"{cell_name} is no combinational cell that the characteriser knows")
    inputs, outputs, drive = FUNCTIONS[cell_name]
    # the look-up scales the load of a grid that the kit scaled by the drive
    load = round(DELAY_POINT[1][1] * drive, 6)
    point = ((("input_net_transition", "input_transition_time"), DELAY_POINT[0][1]), DELAY_POINT[1])
    cell = library.cell(cell_name)
    figures = {"area_um2": float(cell.attributes["area"][0]), "compare_load_pf": load}
    for output in outputs:
        for related in inputs:
            timings = [group for group in library.pin(cell, output).groups if group.kind == "timing"
                       and group.attributes.get("related_pin", ("", 0))[0] == related]
            if not timings:
                continue
            timing = library.timing(cell, output, related, "combinational")
            power = power_group(library, cell, output, related)
            for edge in ("rise", "fall"):
                figures[arc_key(related, output, f"{edge}_ns")] = library.value(
                    timing, f"cell_{edge}", point, output)
                figures[arc_key(related, output, f"{edge}_energy_pj")] = library.value(
                    power, f"{edge}_power", point, output)
    states = [float(group.attributes["value"][0]) for group in cell.groups if group.kind == "leakage_power"]
    if not states:
        raise CompareError(f"{cell_name}: no leakage state")
    figures["leakage_pw"] = sum(states) / len(states)
    return figures


def counterpart_figures(name, kit_cells):
    """A slice's kit counterpart as one cell: areas and leakage of its kit cells added, and each
    arc's delays and energies added along its chain of kit arcs."""
    cells, arcs = COUNTERPARTS[name]
    missing = sorted(set(cells) - set(kit_cells))
    if missing:
        raise CompareError(f"{name}: the kit summary lacks {', '.join(missing)}")
    figures = {"area_um2": sum(kit_cells[cell]["area_um2"] for cell in cells),
               "leakage_pw": sum(kit_cells[cell]["leakage_pw"] for cell in cells)}
    for (related, output), chain in arcs.items():
        for figure in ("rise_ns", "fall_ns", "rise_energy_pj", "fall_energy_pj"):
            keys = [(cell, arc_key(kit_related, kit_output, figure)) for cell, kit_related, kit_output in chain]
            absent = [f"{cell} {key}" for cell, key in keys if key not in kit_cells[cell]]
            if absent:
                raise CompareError(f"{name}: the kit summary lacks {', '.join(absent)}")
            figures[arc_key(related, output, figure)] = sum(kit_cells[cell][key] for cell, key in keys)
    return figures


def combinational_table(title, columns, arcs):
    """A list-table with a row a figure: area, leakage, then each arc's delays and energy."""
    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(["figure"] + [heading for heading, _ in columns]))
    figures = [("area (um2)", lambda f: f"{f['area_um2']:.2f}"),
               ("leakage (pW)", lambda f: f"{f['leakage_pw']:.0f}")]
    for related, output in arcs:
        figures.append((f"{related} to {output}, delay rise / fall (ps)",
                        lambda f, r=related, o=output: f"{f[arc_key(r, o, 'rise_ns')] * 1000:.0f} / "
                                                       f"{f[arc_key(r, o, 'fall_ns')] * 1000:.0f}"))
        figures.append((f"{related} to {output}, energy rise + fall (fJ)",
                        lambda f, r=related, o=output: f"{(f[arc_key(r, o, 'rise_energy_pj')] + f[arc_key(r, o, 'fall_energy_pj')]) * 1000:.1f}"))
    for label, text in figures:
        cells = []
        for heading, source in columns:
            try:
                cells.append(text(source))
            except KeyError as error:
                raise CompareError(f"{title}: {heading} lacks {error.args[0]}") from None
        lines.append("   * - " + "\n     - ".join([label] + cells))
    lines.append("")
    return lines


def combinational_rows(ours, kit, corner=TYPICAL):
    """Tables of the combinational slices against their kit counterparts at one corner, or,
    while no slice is characterised, of the kit's combinational cells against the kit's
    Liberty."""
    mine = {name: figures for name, figures in ours["corners"].get(corner, {}).get("cells", {}).items()
            if combinational(figures)}
    kits = {name: figures for name, figures in kit["corners"].get(corner, {}).get("cells", {}).items()
            if combinational(figures)}
    if not mine and not kits:
        return []
    if corner not in ours["corners"] or corner not in kit["corners"]:
        raise CompareError(f"combinational cells are compared at {corner}, which a summary lacks")
    library = Library(read_liberty(KIT_LIB / f"sg13g2_stdcell_{corner}.lib"), corner)
    unknown = sorted(set(mine) - set(COUNTERPARTS))
    if unknown:
        raise CompareError(f"no kit counterpart is given for {', '.join(unknown)}")
    lines = []
    for name, figures in sorted(mine.items()):
        cells, arcs = COUNTERPARTS[name]
        kit_liberty = {cell: kit_combinational_figures(library, cell) for cell in set(cells)}
        counterpart = " + ".join(cells)
        columns = [(f"{name}, char", figures), (f"{counterpart}, char", counterpart_figures(name, kits)),
                   (f"{counterpart}, kit Liberty", counterpart_figures(name, kit_liberty))]
        lines += combinational_table(f"{name} at {corner}", columns, list(arcs))
    if not mine:
        for name, figures in sorted(kits.items()):
            inputs, outputs, _ = FUNCTIONS[name]
            arcs = [(related, output) for output in outputs for related in inputs
                    if arc_key(related, output, "rise_ns") in figures]
            columns = [(f"{name}, char", figures), (f"{name}, kit Liberty", kit_combinational_figures(library, name))]
            lines += combinational_table(f"{name} at {corner}", columns, arcs)
    return lines


def rows(ours, kit, order=None):
    """Table lines, a table a corner, in the specification's order of corners where given."""
    lines = []
    corners = sorted(ours["corners"])
    if sorted(kit["corners"]) != corners:
        raise CompareError(f"the two summaries have different corners: {corners} and {sorted(kit['corners'])}")
    if order:
        missing = [corner for corner in corners if corner not in order]
        if missing:
            raise CompareError(f"corners {', '.join(missing)} are not in the specification")
        corners = [corner for corner in order if corner in corners]
    columns = ["area_um2", "clk_to_q_rise_ns", "clk_to_q_fall_ns", "setup_rise_ns", "setup_fall_ns",
               "hold_rise_ns", "hold_fall_ns", "clock_energy_idle_pj", "leakage_pw"]
    scale = [1, 1000, 1000, 1000, 1000, 1000, 1000, 1000, 1]
    digits = [2, 0, 0, 0, 0, 0, 0, 1, 0]
    header = ["cell", "source", "area (um2)", "CLK to Q rise (ps)", "CLK to Q fall (ps)", "setup rise (ps)",
              "setup fall (ps)", "hold rise (ps)", "hold fall (ps)", "clock energy (fJ)", "leakage (pW)"]
    for corner in corners:
        library = Library(read_liberty(KIT_LIB / f"sg13g2_stdcell_{corner}.lib"), corner)
        lines += [corner, "~" * len(corner), "", ".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - " + "\n     - ".join(header))
        entries = [(name, "char", figures) for name, figures in ours["corners"][corner]["cells"].items()
                   if not combinational(figures)]
        for name, figures in kit["corners"][corner]["cells"].items():
            if combinational(figures):
                continue
            entries.append((name, "char", figures))
            entries.append((name, "kit Liberty", kit_figures(library, name)))
        for name, source, figures in entries:
            missing = [column for column in columns if column not in figures]
            if missing:
                raise CompareError(f"{corner} {name}: the summary lacks {', '.join(missing)}")
            cells = [f"{figures[c] * k:.{d}f}" for c, k, d in zip(columns, scale, digits)]
            lines.append("   * - " + "\n     - ".join([name, source] + cells))
        lines.append("")
    return lines + combinational_rows(ours, kit)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m char.compare OURS.json KIT.json", file=sys.stderr)
        return 2
    try:
        ours, kit = (json.loads(Path(path).read_text()) for path in argv)
        order = [corner["name"] for corner in read_corners(LIMITS)]
        text = rows(ours, kit, order)
    except (OSError, ValueError, KeyError, CompareError, SpecifyError, CornerError) as error:
        print(f"char.compare: error: {error}", file=sys.stderr)
        return 1
    print(".. Generated by python3 -m char.compare " + " ".join(argv) + "; do not edit.")
    print()
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
