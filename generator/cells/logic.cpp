#include "cells/logic.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace jetsam::cells::logic {

namespace {

// SI's gate one Metal2 pitch at least from LOADB's hop, so that a Via1 on SI clears it
Coord si_gap(const flop::Plan& p) { return std::max(p.gate_to_pad, p.m2_pitch); }

// height of a Metal1 strip of the given width at Metal1's minimum area
Coord min_area_length(const tech::RuleTable& rules, Coord width) {
    const double area_nm2 = rules.um("M1.d") * 1e6;
    return tech::snap_up(static_cast<Coord>(std::ceil(area_nm2 / static_cast<double>(width))));
}

}  // namespace

Levels levels(const flop::Plan& p, const Drawer& d) {
    Levels l{};
    const Coord pad_to_active = d.rule("Cnt.e") + p.cnt / 2;
    l.low = p.n_top(wn_stack) + pad_to_active;
    l.bend = l.low + p.poly_pad / 2 + d.rule("Gat.b") + p.gate_len / 2;
    l.middle = l.bend + p.gate_len / 2 + d.rule("Gat.b") + p.poly_pad / 2;
    l.high = p.p_bottom(wp_stack) - pad_to_active;
    l.output = l.low + p.via_end + d.rule("M1.b") + p.half_m1;
    return l;
}

Coord min_area_side(const tech::RuleTable& rules) {
    const double side_nm = std::sqrt(rules.um("M1.d")) * 1000.0;
    // a hair below the square root, so that an exact 300 nm is not rounded up
    return tech::snap_up(static_cast<Coord>(std::ceil(side_nm - 1e-6)));
}

Coord mux_span(const flop::Plan& p) {
    return 2 * p.wall_to_pad + 4 * p.contact_to_gate + p.gate_to_pad + 2 * p.wall_to_via + si_gap(p) +
           p.edge_margin;
}

Mux draw_mux(flop::Flop& f, const tech::RuleTable& rules, Coord x_left, Coord x_right,
             const MuxNets& nets) {
    const flop::Plan& p = f.p;
    Drawer& d = f.d;
    const Levels l = levels(p, d);
    const Coord de = p.diffusion_end;
    const Coord m1_space = d.rule("M1.b");

    Mux m{};
    Coord x = x_left;
    m.load_b = x;
    m.select = x += p.wall_to_pad;
    m.supply_left = x += p.contact_to_gate;
    m.pd = x += p.contact_to_gate;
    m.gate_b = x += p.gate_to_pad;   // NMOS LOAD, PMOS LOADB
    m.node = x += p.wall_to_via;     // output wall of both clocked inverters
    m.gate_c = x += p.wall_to_via;   // NMOS LOADB, PMOS LOAD
    // SI's branch and the output inverter against the right edge
    m.y = x_right - p.edge_margin;
    m.output = m.y - p.wall_to_pad;
    m.supply_right = m.output - p.contact_to_gate;
    m.si = m.supply_right - p.contact_to_gate;
    if (m.si - m.gate_c < si_gap(p)) throw std::runtime_error("the mux does not fit between its edges");
    m.pd_y = l.high;

    const Coord side = min_area_side(rules);
    if (m.pd_y - side / 2 - m1_space < l.middle + p.half_m1)
        throw std::runtime_error("the PD pad meets LOADB's run");

    // diffusion: select inverter, clocked inverters, output inverter
    f.n_piece(m.load_b - de, m.supply_left - p.step, wn_select);
    f.p_piece(m.load_b - de, m.supply_left - p.step, wp_select);
    f.n_piece(m.supply_left - p.step, m.supply_right - p.step, wn_stack);
    f.p_piece(m.supply_left - p.step, m.supply_right - p.step, wp_stack);
    f.n_piece(m.supply_right - p.step, m.y + de, wn_output);
    f.p_piece(m.supply_right - p.step, m.y + de, wp_output);

    // select inverter; LOAD runs on the low level from its gate to gate B
    f.m1_wall(m.load_b, wn_select, wp_select, nets.load_b);
    f.full_gate(m.select);
    f.pad(m.select, l.low, nets.load);
    f.vss_stub(m.supply_left, wn_select);
    f.vdd_stub(m.supply_left, wp_select);
    d.m1(Rect::of(m.select - p.half_m1, l.low - p.via_half, m.gate_b + p.half_m1, l.low + p.via_half),
         nets.load, true);

    // PD's data gate, its pad on the high level
    f.full_gate(m.pd);
    f.pad(m.pd, m.pd_y, nets.pd);
    d.m1(Rect::centred({m.pd, m.pd_y}, side, side), nets.pd, nets.pd_pin);

    // Gate B's NMOS (LOAD) turns on the bend under the output wall into gate C's PMOS; LOADB
    // reaches gate B's PMOS on Metal1 and hops the output wall on Metal2 to gate C's NMOS.
    f.n_gate(m.gate_b, wn_stack, l.bend + p.gate_len / 2);
    f.pad(m.gate_b, l.low, nets.load);
    f.p_gate(m.gate_b, wp_stack, l.middle - p.poly_pad / 2);
    f.pad(m.gate_b, l.middle, nets.load_b);
    f.via(m.gate_b, l.middle, nets.load_b);
    d.m1_h(m.load_b, m.gate_b, l.middle, nets.load_b);
    d.poly_h(m.gate_b - p.gate_len / 2, m.gate_c + p.gate_len / 2, l.bend);
    f.m1_wall(m.node, wn_stack, wp_stack, nets.node);
    f.p_gate(m.gate_c, wp_stack, l.bend - p.gate_len / 2);
    f.n_gate(m.gate_c, wn_stack, l.low + p.poly_pad / 2);
    f.pad(m.gate_c, l.low, nets.load_b);
    f.via(m.gate_c, l.low, nets.load_b);
    // the via pad stretched down over gate C's NMOS, for Metal1's minimum area
    const Coord stretched = min_area_length(rules, 2 * p.via_half);
    d.m1(Rect::of(m.gate_c - p.via_half, l.low + p.via_end - stretched, m.gate_c + p.via_half,
                  l.low + p.via_end), nets.load_b);
    d.m2_h(m.gate_b - p.m2_half, m.gate_c + p.m2_half, l.middle, nets.load_b);
    d.m2_v(m.gate_c, l.low, l.middle + p.m2_half, nets.load_b);

    // SI's data gate; its pin rises from the output run to the high level
    f.full_gate(m.si);
    const Coord si_bottom = l.output + p.half_m1 + m1_space;
    d.m1(Rect::of(m.si - p.via_half, si_bottom, m.si + p.via_half, l.high), nets.si, true);
    f.pad(m.si, tech::snap_down((si_bottom + l.high) / 2), nets.si);
    f.vss_stub(m.supply_right, wn_stack);
    f.vdd_stub(m.supply_right, wp_stack);

    // output inverter; the Y wall is widened for a Via1 above the gate pad
    d.m1_h(m.node, m.output, l.output, nets.node);
    f.full_gate(m.output);
    f.pad(m.output, l.output, nets.node);
    f.m1_wall(m.y, wn_output, wp_output, nets.y);
    d.m1(Rect::of(m.y - p.half_m1, p.n_bottom, m.y + p.half_m1, p.p_top), nets.y, true);
    d.m1(Rect::of(m.y + p.half_m1 - 2 * p.via_half, l.output + p.pad_half + m1_space, m.y + p.half_m1, p.p_top),
         nets.y, true);
    return m;
}

}  // namespace jetsam::cells::logic
