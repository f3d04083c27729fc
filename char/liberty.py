"""Liberty text for the characterised cells of one corner."""

import numpy as np

from .flipflop import CONSTRAINT_SLEWS, DELAY_LOADS

TEMPLATES = """  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("%(constraint)s");
    index_2 ("%(constraint)s");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("%(constraint)s");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%(slews)s");
    index_2 ("%(loads)s");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("%(slews)s");
    index_2 ("%(loads)s");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("%(slews)s");
  }
"""


class LibertyError(RuntimeError):
    pass


def number(value):
    value = float(value)
    if not np.isfinite(value):
        raise LibertyError("a table holds a value that is not a number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(v) for v in values)


def check_table(name, table, shape):
    table = np.asarray(table, dtype=float)
    if table.shape != shape:
        raise LibertyError(f"{name}: table of shape {table.shape}, expected {shape}")
    if not np.all(np.isfinite(table)):
        raise LibertyError(f"{name}: table holds a value that is not a number")
    return table


def table_2d(out, indent, group, template, index_1, index_2, table, name):
    table = check_table(name, table, (len(index_1), len(index_2)))
    pad = " " * indent
    out.append(f"{pad}{group} ({template}) {{")
    out.append(f'{pad}  index_1 ("{row(index_1)}");')
    out.append(f'{pad}  index_2 ("{row(index_2)}");')
    out.append(f"{pad}  values ( \\")
    lines = [f'{pad}    "{row(r)}"' for r in table]
    out.append(", \\\n".join(lines) + " \\")
    out.append(f"{pad}  );")
    out.append(f"{pad}}}")


def table_1d(out, indent, group, template, index_1, values, name):
    values = check_table(name, values, (len(index_1),))
    pad = " " * indent
    out.append(f"{pad}{group} ({template}) {{")
    out.append(f'{pad}  index_1 ("{row(index_1)}");')
    out.append(f'{pad}  values ("{row(values)}");')
    out.append(f"{pad}}}")


def flip_flop_cell(out, result, area):
    cell = result["cell"]
    name = cell.name
    slews, loads, cslews = result["slews"], result["loads"], result["constraint_slews"]
    static = "".join(f" & {pin}" if level else f" & !{pin}" for pin, level in cell.static.items())
    out.append(f"  cell ({name}) {{")
    out.append(f"    area : {number(area)};")
    leakage = result["leakage"]
    if any(value <= 0 for value in leakage.values()):
        raise LibertyError(f"{name}: a leakage state is not positive")
    out.append(f"    cell_leakage_power : {number(np.mean(list(leakage.values())))};")
    for state, value in leakage.items():
        terms = state + static
        if "Q_N" in cell.outputs:
            terms += " & Q_N" if state.split("&")[-1].strip() == "!Q" else " & !Q_N"
        out.append("    leakage_power () {")
        out.append(f"      value : {number(value)};")
        out.append(f'      when : "{terms}";')
        out.append("    }")

    out.append(f"    ff (IQ,IQN) {{")
    out.append(f'      clocked_on : "{cell.clock}";')
    out.append(f'      next_state : "{cell.data}";')
    out.append("    }")

    # outputs
    for pin, sense in cell.outputs.items():
        out.append(f"    pin ({pin}) {{")
        out.append('      direction : "output";')
        out.append(f'      function : "{"IQ" if sense > 0 else "IQN"}";')
        out.append(f"      max_capacitance : {number(loads[-1])};")
        out.append("      timing () {")
        out.append(f'        related_pin : "{cell.clock}";')
        out.append("        timing_sense : non_unate;")
        out.append("        timing_type : rising_edge;")
        for group, edge, quantity in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                                      ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
            table_2d(out, 8, group, "TIMING_DELAY_7x7ds1", slews, loads,
                     result["arcs"][(pin, edge, quantity)], f"{name} {pin} {group}")
        out.append("      }")
        out.append("      internal_power () {")
        out.append(f'        related_pin : "{cell.clock}";')
        for group, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            table_2d(out, 8, group, "POWER_7x7ds1", slews, loads,
                     result["arcs"][(pin, edge, "energy")], f"{name} {pin} {group}")
        out.append("      }")
        out.append("    }")

    # inputs
    for pin in cell.inputs:
        caps = result["capacitance"][pin]
        out.append(f"    pin ({pin}) {{")
        out.append('      direction : "input";')
        if pin == cell.clock:
            out.append("      clock : true;")
        if pin == cell.data:
            out.append('      nextstate_type : "data";')
        out.append(f"      max_transition : {number(slews[-1])};")
        out.append(f"      capacitance : {number(max(caps['rise'], caps['fall']))};")
        out.append(f"      rise_capacitance : {number(caps['rise'])};")
        out.append(f"      fall_capacitance : {number(caps['fall'])};")
        if pin == cell.data:
            for kind in ("setup", "hold"):
                out.append("      timing () {")
                out.append(f'        related_pin : "{cell.clock}";')
                out.append(f"        timing_type : {kind}_rising;")
                for group, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                    table_2d(out, 8, group, "CONSTRAINT_4x4", cslews, cslews,
                             result["constraints"][(kind, edge)], f"{name} {pin} {kind} {edge}")
                out.append("      }")
        if pin == cell.clock:
            out.append("      timing () {")
            out.append(f'        related_pin : "{cell.clock}";')
            out.append("        timing_type : min_pulse_width;")
            table_1d(out, 8, "rise_constraint", "mpw_CONSTRAINT_4x4", cslews, result["pulse"][1],
                     f"{name} high pulse")
            table_1d(out, 8, "fall_constraint", "mpw_CONSTRAINT_4x4", cslews, result["pulse"][0],
                     f"{name} low pulse")
            out.append("      }")
        whens = sorted({when for (power_pin, _, when) in result["passive"] if power_pin == pin})
        for when in whens:
            groups = []
            for edge in ("rise", "fall"):
                items = result["passive"].get((pin, edge, when))
                if items is None or any(item is None for item in items):
                    raise LibertyError(f"{name} {pin}: no {edge} energy when {when}")
                groups.append((edge, [item["energy"] for item in items]))
            out.append("      internal_power () {")
            out.append(f'        when : "{when}";')
            for edge, values in groups:
                table_1d(out, 8, f"{edge}_power", "passive_POWER_7x1ds1", slews, values,
                         f"{name} {pin} {edge} power")
            out.append("      }")
        out.append("    }")
    out.append("  }")


def combinational_cell(out, result, area):
    cell = result["cell"]
    name = cell.name
    slews, loads = result["slews"], result["loads"]
    out.append(f"  cell ({name}) {{")
    out.append(f"    area : {number(area)};")
    leakage = result["leakage"]
    if not leakage or any(value <= 0 for value in leakage.values()):
        raise LibertyError(f"{name}: a leakage state is missing or not positive")
    out.append(f"    cell_leakage_power : {number(np.mean(list(leakage.values())))};")
    for when, value in leakage.items():
        out.append("    leakage_power () {")
        out.append(f"      value : {number(value)};")
        out.append(f'      when : "{when}";')
        out.append("    }")

    # outputs
    for pin, function in cell.outputs.items():
        arcs = [(group, tables) for group, tables in result["arcs"] if group.output == pin]
        if not arcs:
            raise LibertyError(f"{name}: output {pin} has no arc")
        out.append(f"    pin ({pin}) {{")
        out.append('      direction : "output";')
        out.append(f'      function : "{function.text}";')
        out.append(f"      max_capacitance : {number(loads[-1])};")
        for group, tables in arcs:
            where = f"{name} {pin} from {group.related}" + (f" when {group.when}" if group.when else "")
            out.append("      timing () {")
            out.append(f'        related_pin : "{group.related}";')
            if group.when:
                out.append(f'        when : "{group.when}";')
                out.append(f'        sdf_cond : "{group.sdf_cond}";')
            out.append(f"        timing_sense : {group.sense};")
            out.append("        timing_type : combinational;")
            for table, edge, quantity in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                                          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
                table_2d(out, 8, table, "TIMING_DELAY_7x7ds1", slews, loads, tables[(edge, quantity)],
                         f"{where} {table}")
            out.append("      }")
        for group, tables in arcs:
            where = f"{name} {pin} from {group.related}" + (f" when {group.when}" if group.when else "")
            out.append("      internal_power () {")
            out.append(f'        related_pin : "{group.related}";')
            if group.when:
                out.append(f'        when : "{group.when}";')
            for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                table_2d(out, 8, table, "POWER_7x7ds1", slews, loads, tables[(edge, "energy")], f"{where} {table}")
            out.append("      }")
        out.append("    }")

    # inputs
    for pin in cell.inputs:
        caps = result["capacitance"].get(pin)
        if not caps or set(caps) != {"rise", "fall"}:
            raise LibertyError(f"{name}: input {pin} has no rise and fall capacitance")
        out.append(f"    pin ({pin}) {{")
        out.append('      direction : "input";')
        out.append(f"      max_transition : {number(slews[-1])};")
        out.append(f"      capacitance : {number(max(caps['rise'], caps['fall']))};")
        out.append(f"      rise_capacitance : {number(caps['rise'])};")
        out.append(f"      fall_capacitance : {number(caps['fall'])};")
        for group, tables in result["passive"]:
            if group.related != pin:
                continue
            out.append("      internal_power () {")
            if group.when:
                out.append(f'        when : "{group.when}";')
            for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                table_1d(out, 8, table, "passive_POWER_7x1ds1", slews, tables[edge],
                         f"{name} {pin} {table}" + (f" when {group.when}" if group.when else ""))
            out.append("      }")
        out.append("    }")
    out.append("  }")


def header_grid(results):
    """Slews, loads and constraint slews of the library's templates: those of its first
    flip-flop, or the kit's own grid where it holds combinational cells only. Every cell must
    share the slews; a cell of a higher drive has its own loads in each table."""
    slews = results[0]["slews"]
    if any(list(result["slews"]) != list(slews) for result in results):
        raise LibertyError("the cells of one library were characterised at different slews")
    flops = [result for result in results if result.get("kind") != "combinational"]
    if flops:
        return slews, flops[0]["loads"], flops[0]["constraint_slews"]
    return slews, DELAY_LOADS, CONSTRAINT_SLEWS


def physical_cell(out, name, area):
    out.append(f"  cell ({name}) {{")
    out.append(f"    area : {number(area)};")
    out.append("    cell_leakage_power : 0;")
    out.append("    dont_touch : true;")
    out.append("    dont_use : true;")
    out.append("  }")


def library(name, corner, results, areas, physical=(), generator="python3 -m char"):
    """The whole library text; `results` come from flipflop.characterise and
    combinational.characterise, and the cells are written in their order."""
    if not results:
        raise LibertyError("no characterised cell to write")
    slews, loads, cslews = header_grid(results)
    out = [
        "/* Generated by char (" + generator + ") from the netlists that signoff extract writes.",
        "   ngspice with the kit's models; do not edit by hand. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(loads[-1])};",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {number(slews[-1])};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(corner['vdd'])};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {name};",
        TEMPLATES.rstrip("\n") % {"constraint": row(cslews), "slews": row(slews), "loads": row(loads)},
    ]
    for result in results:
        if result.get("kind") == "combinational":
            combinational_cell(out, result, areas[result["cell"].name])
        else:
            flip_flop_cell(out, result, areas[result["cell"].name])
    for cell_name in physical:
        physical_cell(out, cell_name, areas[cell_name])
    out.append("}")
    return "\n".join(out) + "\n"
