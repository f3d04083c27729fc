"""python3 -m char.compare OURS.json KIT.json: the comparison table of doc/comparison.rst.

Our figures come from the characteriser's summaries; the kit's own Liberty at the same grid
points stands beside them as a second reference."""

import json
import os
import sys
from pathlib import Path

from .corners import CornerError, read_corners
from .specify import Library, SpecifyError, liberty_numbers, read_liberty

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
DELAY_POINT = (("input_net_transition",), 0.0966), (("total_output_net_capacitance",), 0.0234)
CONSTRAINT_POINT = (("constrained_pin_transition",), 0.0186), (("related_pin_transition",), 0.0186)
ENERGY_SLEW = 0.0966
LIMITS = "signoff/jetsam.limits.toml"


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
        entries = [(name, "char", figures) for name, figures in ours["corners"][corner]["cells"].items()]
        for name, figures in kit["corners"][corner]["cells"].items():
            entries.append((name, "char", figures))
            entries.append((name, "kit Liberty", kit_figures(library, name)))
        for name, source, figures in entries:
            missing = [column for column in columns if column not in figures]
            if missing:
                raise CompareError(f"{corner} {name}: the summary lacks {', '.join(missing)}")
            cells = [f"{figures[c] * k:.{d}f}" for c, k, d in zip(columns, scale, digits)]
            lines.append("   * - " + "\n     - ".join([name, source] + cells))
        lines.append("")
    return lines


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
