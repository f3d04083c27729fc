"""Hand estimate of a flip-flop's data-pin capacitance from its extracted netlist.

The estimate is the second method against the charge that ngspice draws: wiring capacitance
plus gate capacitance in the textbook (Meyer) form, with the receiving inverter's gates at 2/3
of Cox W L, each conducting transmission-gate channel at 1/2 of Cox W L (it conducts over about
half the swing), and two gate overlaps on every such device. Junctions are left out.
"""

EPSILON_OXIDE = 3.9 * 8.854e-12

# sg13g2_moslv_parm.lib: toxo, and lov with pre_layout = 0 as the extraction sets it
OXIDE = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
OVERLAP = {"sg13_lv_nmos": 2.9423e-8 - 9e-9, "sg13_lv_pmos": 2.5254e-8 - 8.85e-9}


class HandError(RuntimeError):
    pass


def data_capacitance(subcircuit, nodes):
    """Estimate in farads for the set of nets `nodes` that move together."""
    nodes = set(nodes)
    present = {node for card in subcircuit.devices() for node in card[1:4]}
    missing = nodes - present
    if missing:
        raise HandError(f"{subcircuit.name}: no device touches {sorted(missing)}")
    wiring = sum(value for a, b, value in subcircuit.capacitors() if (a in nodes) != (b in nodes))
    gate = 0.0
    for name, drain, gate_node, source, bulk, model, params in subcircuit.devices():
        if model not in OXIDE:
            raise HandError(f"{subcircuit.name}: no oxide figures for model {model} of {name}")
        width, length = params["w"], params["l"]
        cox = EPSILON_OXIDE / OXIDE[model]
        overlap = 2 * cox * OVERLAP[model] * width
        if gate_node in nodes:
            gate += 2.0 / 3.0 * cox * width * length + overlap
        elif drain in nodes and source in nodes:
            gate += 0.5 * cox * width * length + overlap
    return wiring + gate
