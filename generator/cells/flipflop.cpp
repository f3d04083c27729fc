#include "cells/flipflop.h"

#include <algorithm>
#include <stdexcept>

namespace jetsam::cells::flop {

using namespace slice;

Plan plan(const Drawer& d, const std::string& cell) {
    Plan p{};
    p.cnt = d.rule("Cnt.a");
    p.gate_len = d.rule("Gat.a");
    p.poly_pad = p.cnt + 2 * d.rule("Cnt.d");
    p.endcap = d.rule("Gat.c");
    p.margin = tech::grid_nm;  // one grid step beyond the minimum
    p.contact_to_gate = p.cnt / 2 + d.rule("Cnt.f") + p.gate_len / 2;
    p.wall_to_pad = p.cnt / 2 + d.rule("M1.b") + p.cnt / 2;
    p.via_half = d.rule("V1.a") / 2 + d.rule("V1.c");
    p.via_end = d.rule("V1.a") / 2 + d.rule("V1.c1");
    p.m2_half = d.rule("M2.a") / 2;
    p.m2_pitch = d.rule("M2.a") + d.rule("M2.b");
    p.half_m1 = d.rule("M1.a") / 2;
    p.pad_half = p.cnt / 2 + d.rule("M1.c1");  // a gate pad's Metal1, half its height
    p.wall_to_via = p.cnt / 2 + d.rule("M1.b") + p.via_half + p.margin;
    p.gate_to_pad = p.gate_len / 2 + d.rule("Gat.b") + p.poly_pad / 2 + p.margin;
    p.pads_side_by_side = p.poly_pad + d.rule("Gat.b");
    p.diffusion_end = p.cnt / 2 + d.rule("Cnt.c");
    p.island_break = 2 * p.diffusion_end + d.rule("Act.b");
    p.j_gap = p.diffusion_end + d.rule("Cnt.e") + p.cnt / 2;
    p.edge_margin = kit_activ_margin + p.diffusion_end;
    // Act.c to the drive gate, Gat.d to the latch gate; the shared contact then only spans the
    // latch height
    p.step = (d.rule("Act.c") - d.rule("Gat.d")) / 2;

    p.n_bottom = kit_tie_reach + d.rule("pSD.c1") + d.rule("pSD.j");
    p.p_top = psd_top - d.rule("pSD.i");

    p.t1 = p.n_top(wn_latch) + d.rule("Cnt.e") + p.cnt / 2;  // low pads over latch devices
    p.t2 = p.t1 + m1_pitch;
    p.t3 = p.t2 + m1_pitch;
    // the S and T crossovers sit at equal distance below and above the centre, where a Via1
    // pad fits between them
    p.s_track = p.t1 + p.cnt / 2 + d.rule("M1.c1") + d.rule("M1.b") + d.rule("M1.a") / 2;
    p.centre = p.s_track + d.rule("M1.a") / 2 + d.rule("M1.b") + p.via_half;
    p.t_track = p.centre + p.via_half + d.rule("M1.b") + d.rule("M1.a") / 2;
    p.t5 = p.p_bottom(wp_latch) - d.rule("Cnt.e") - p.cnt / 2;  // high pads over latch devices
    p.w_low = p.n_top(wn_drive) + d.rule("Cnt.e") + p.cnt / 2 + drive_pad_margin;
    p.w_high = p.p_bottom(wp_drive) - d.rule("Cnt.e") - p.cnt / 2 - drive_pad_margin;
    p.w_mid = (p.w_low + p.w_high) / 2;
    p.bend_master = p.t3;
    p.bend_slave = p.t3 - bend_drop;
    p.column_clki_top = std::max(p.track(-2) + p.via_end, p.t1 + p.pad_half);
    p.column_top = height - rail_width / 2 - d.rule("M1.b");

    // the outer tracks keep m2_edge_clearance from the top and bottom edges
    if (p.track(-3) - p.m2_half < m2_edge_clearance || p.track(3) + p.m2_half > height - m2_edge_clearance)
        throw std::runtime_error(cell + ": the Metal2 tracks do not fit between the rail bands");
    return p;
}

// ---- devices

void Flop::n_piece(Coord xa, Coord xb, Coord w) { d.activ(Rect::of(xa, p.n_bottom, xb, p.n_top(w))); }
void Flop::p_piece(Coord xa, Coord xb, Coord w) { d.activ(Rect::of(xa, p.p_bottom(w), xb, p.p_top)); }

Flop::Stripes Flop::contacts(Coord xc, Coord wn, Coord wp, const std::string& n_net,
                             const std::string& p_net) {
    Stripes s{};
    if (!n_net.empty()) s.n = d.diff_contacts(xc, p.n_bottom, p.n_top(wn), n_net);
    if (!p_net.empty()) s.p = d.diff_contacts(xc, p.p_bottom(wp), p.p_top, p_net);
    return s;
}

void Flop::vss_stub(Coord xc, Coord wn) {
    Rect s = d.diff_contacts(xc, p.n_bottom, p.n_top(wn), "VSS");
    d.m1(Rect::of(s.x0, 0, s.x1, s.y1), "VSS");
}

void Flop::vdd_stub(Coord xc, Coord wp) {
    Rect s = d.diff_contacts(xc, p.p_bottom(wp), p.p_top, "VDD");
    d.m1(Rect::of(s.x0, s.y0, s.x1, height), "VDD");
}

void Flop::m1_wall(Coord xc, Coord wn, Coord wp, const std::string& net) {
    contacts(xc, wn, wp, net, net);
    d.m1_v(xc, p.n_bottom, p.p_top, net);
}

void Flop::n_gate(Coord xc, Coord wn, Coord y_top) {
    d.gate(xc, p.n_bottom - p.endcap, std::max(y_top, p.n_top(wn) + p.endcap));
}

void Flop::p_gate(Coord xc, Coord wp, Coord y_bottom) {
    d.gate(xc, std::min(y_bottom, p.p_bottom(wp) - p.endcap), p.p_top + p.endcap);
}

void Flop::full_gate(Coord xc) { d.gate(xc, p.n_bottom - p.endcap, p.p_top + p.endcap); }

Rect Flop::pad(Coord xc, Coord yc, const std::string& net, bool horizontal) {
    return d.poly_contact(xc, yc, net, horizontal);
}

Rect Flop::via(Coord xc, Coord yc, const std::string& net, bool m1_h, bool m2_h) {
    return d.via1(xc, yc, net, m1_h, m2_h);
}

// ---- clock inverters

Clocks draw_clocks(Flop& f, Coord x_clki) {
    const Plan& p = f.p;
    Drawer& d = f.d;
    Clocks c{};
    Coord x = x_clki;
    c.clki = x;
    c.ci2 = x += p.wall_to_pad;  // gate CLKB
    c.vss = x += p.contact_to_gate;
    c.ci1 = x += p.contact_to_gate;  // CLK
    c.clkb = x += p.wall_to_pad;
    const Coord de = p.diffusion_end;
    f.n_piece(c.clki - de, c.clkb + de, wn_drive);
    f.p_piece(c.clki - de, c.clkb + de, wp_drive);

    f.m1_wall(c.clki, wn_drive, wp_drive, "CLKI");
    f.full_gate(c.ci2);
    f.pad(c.ci2, p.w_high, "CLKB");
    f.vss_stub(c.vss, wn_drive);
    f.vdd_stub(c.vss, wp_drive);
    f.full_gate(c.ci1);
    f.pad(c.ci1, p.w_mid, "CLK");
    d.m1(Rect::of(c.ci1 - clk_pin_reach, p.w_mid - clk_pin_half_height, c.ci1 + p.half_m1,
                  p.w_mid + clk_pin_half_height), "CLK", true);
    f.m1_wall(c.clkb, wn_drive, wp_drive, "CLKB");
    d.m1_h(c.ci2, c.clkb, p.w_high, "CLKB");
    // the clocks leave on Metal2 from their walls, off the middle tracks over the CLK and D pins
    for (const int k : {-2, 3}) f.via(c.clki, p.track(k), "CLKI", false, true);
    c.clkb_via = c.ci1 + p.half_m1 + d.rule("M1.b") + p.via_half;  // clear of the CLK pin
    f.via(c.clkb_via, p.track(1), "CLKB", false, true);
    return c;
}

// ---- master latch

Master draw_master(Flop& f, Coord x_d) {
    const Plan& p = f.p;
    Drawer& d = f.d;
    Master m{};
    Coord x = x_d;
    m.d = x;
    m.tgin = x += p.wall_to_via;
    m.ma = x += p.wall_to_via;   // MA wall
    m.mfc = x += p.wall_to_via;  // feedback clock gates
    m.mfm = x += p.gate_to_pad;  // feedback data gate, MB
    m.vss = x += p.contact_to_gate;
    m.mi = x += p.contact_to_gate;  // MA -> MB
    m.mb = x += p.wall_to_via;      // MB wall: MI's drain and G1's far side
    const Coord de = p.diffusion_end;
    f.n_piece(m.d - de, m.vss - p.step, wn_latch);
    f.n_piece(m.vss - p.step, m.mb + p.step, wn_drive);
    f.p_piece(m.d - de, m.vss - p.step, wp_latch);
    f.p_piece(m.vss - p.step, m.mb + p.step, wp_drive);

    f.m1_wall(m.d, wn_latch, wp_latch, "D");
    // the pin is the part of the wall under the two free Metal2 tracks, where a router's Via1 fits,
    // with a tab into the gap on its left so that a vertical Metal2 track of the block crosses it
    // wherever the cell is placed
    d.m1(Rect::of(m.d - p.half_m1, p.track(-1) - p.m2_half, m.d + p.half_m1, p.track(0) + p.m2_half), "D", true);
    d.m1(Rect::of(m.d - d_pin_tab, p.track(-1) - p.m2_half, m.d, p.track(0) + p.m2_half - d_pin_tab_drop), "D",
         true);
    // TGIN: NMOS gate CLKB, PMOS gate CLKI; the PMOS gate turns under MA into the feedback NMOS
    // gate, which takes CLKI from below
    f.n_gate(m.tgin, wn_latch, p.t1 + p.poly_pad / 2);
    f.pad(m.tgin, p.t1, "CLKB");
    f.via(m.tgin, p.track(1), "CLKB", false, true);
    d.m1(Rect::of(m.tgin - p.via_half, p.n_bottom + row_overlap, m.tgin + p.via_half, p.track(1) + p.via_end),
         "CLKB");
    f.p_gate(m.tgin, wp_latch, p.bend_master - p.gate_len / 2);
    d.poly_h(m.tgin - p.gate_len / 2, m.mfc + p.gate_len / 2, p.bend_master);
    f.n_gate(m.mfc, wn_latch, p.bend_master + p.gate_len / 2);
    f.pad(m.mfc, p.t1, "CLKI");
    f.via(m.mfc, p.track(-2), "CLKI", false, true);
    d.m1(Rect::of(m.mfc - p.via_half, p.n_bottom + row_overlap, m.mfc + p.via_half, p.t1), "CLKI");
    f.m1_wall(m.ma, wn_latch, wp_latch, "MA");
    // feedback clocked inverter: PMOS gate CLKB on mfc, its via above the MA hop and the MB run
    f.p_gate(m.mfc, wp_latch, p.t5 - p.poly_pad / 2);
    f.pad(m.mfc, p.t5, "CLKB");
    const Coord x_mfc_via = m.ma + p.half_m1 + d.rule("M1.b") + p.via_end;
    f.via(x_mfc_via, p.track(1), "CLKB", true, true);
    d.m1(Rect::of(m.mfc - p.half_m1, p.track(1), m.mfc + p.half_m1, p.p_top - row_overlap), "CLKB");
    const Coord y_ma = p.t1 + p.pad_half + d.rule("M1.b") + p.half_m1;
    const Coord y_mb_run = y_ma + p.pad_half + d.rule("M1.b") + p.half_m1;
    f.full_gate(m.mfm);
    f.pad(m.mfm, y_mb_run, "MB", true);
    f.vss_stub(m.vss, wn_latch);
    f.vdd_stub(m.vss, wp_latch);
    f.full_gate(m.mi);
    f.pad(m.mi, y_ma, "MA");
    d.m1_h(m.ma, m.mi, y_ma, "MA");
    f.m1_wall(m.mb, wn_slave, wp_slave, "MB");
    d.m1_h(m.mfm, m.mb, y_mb_run, "MB");
    return m;
}

// ---- write gate and clocked feedback

Writer draw_writer(Flop& f, const Master& m) {
    const Plan& p = f.p;
    Drawer& d = f.d;
    Writer w{};
    Coord x = m.mb;
    w.g1 = x += p.wall_to_via;
    w.s = x += p.wall_to_via;  // S wall
    w.g4 = x += p.wall_to_pad;
    w.i4 = x += p.pads_side_by_side;
    w.vss = x += p.contact_to_gate;
    w.g4_clki = w.s + p.half_m1 + d.rule("M1.b") + p.via_end;  // CLKI beside G4's PMOS pad
    f.n_piece(m.mb + p.step, w.vss - p.step, wn_slave);
    f.p_piece(m.mb + p.step, w.vss - p.step, wp_slave);

    // G1: NMOS gate CLKI, PMOS gate CLKB; the PMOS gate turns under S into G4's NMOS. G1's
    // column between the MB and S walls is filled with Metal1, CLKI from its NMOS pad past its via
    // and CLKB from its via up past its PMOS pad, which keeps S from the MB wall. Where the two
    // clock fills meet is the gate-column trim of the power-up balance (study/powerup).
    const Coord clkb_column_bottom = p.column_clki_top + d.rule("M1.b") + clkb_column_trim;
    if (clkb_column_bottom > p.track(0) - p.via_end)
        throw std::runtime_error("the gate-column trim leaves CLKB's via");
    f.n_gate(w.g1, wn_latch, p.t1 + p.poly_pad / 2);
    f.pad(w.g1, p.t1, "CLKI");
    d.m1_v(w.g1, p.n_bottom + row_overlap, p.column_clki_top, "CLKI");
    f.via(w.g1, p.track(-2), "CLKI", false, true);
    f.p_gate(w.g1, wp_latch, p.bend_slave - p.gate_len / 2);
    d.poly_h(w.g1 - p.gate_len / 2, w.g4 + p.gate_len / 2, p.bend_slave);
    f.pad(w.g1, p.t5, "CLKB");
    d.m1_v(w.g1, clkb_column_bottom, p.column_top, "CLKB");
    f.via(w.g1, p.track(0), "CLKB", false, true);

    // the S wall stays on Metal1
    f.m1_wall(w.s, wn_slave, wp_slave, "S");

    // G4: NMOS gate CLKB (from G1's PMOS gate), PMOS gate CLKI from a via beside its pad. The
    // fills of its column, CLKB below the S crossover and CLKI above the PMOS pad, set the
    // power-up balance of the symmetric slave (study/powerup).
    f.n_gate(w.g4, wn_latch, p.bend_slave + p.gate_len / 2);
    f.pad(w.g4, p.t1, "CLKB");
    d.m1_v(w.g4, p.n_bottom, p.t1 + p.pad_half, "CLKB");
    f.p_gate(w.g4, wp_latch, p.t5 - p.poly_pad / 2);
    f.pad(w.g4, p.t5, "CLKI");
    d.m1_v(w.g4, p.t5, p.t5 + g4_clki_fill, "CLKI");
    f.via(w.g4_clki, p.track(2), "CLKI", true, true);
    d.m1(Rect::of(w.g4_clki, p.track(2) - p.via_half, w.g4_clki + p.via_end + g4_pad_reach,
                  p.track(2) + p.via_half), "CLKI");

    // I4, gate T, in series with G4
    f.full_gate(w.i4);
    f.vss_stub(w.vss, wn_slave);
    f.vdd_stub(w.vss, wp_slave);
    return w;
}

// ---- clock runs over the master

ClockSteps draw_clock_runs(Flop& f, const Clocks& c, const Master& m, const Writer& w) {
    const Plan& p = f.p;
    Drawer& d = f.d;
    ClockSteps s{};
    s.clkb = m.vss;
    s.free = s.clkb + p.m2_pitch;
    s.clki = s.free + p.m2_pitch;
    d.m2_h(c.clki - p.via_end, w.g1 + p.via_end, p.track(-2), "CLKI");
    d.m2_h(c.clki - p.via_end, s.clki + p.m2_half, p.track(3), "CLKI");
    d.m2_v(s.clki, p.track(2) - p.m2_half, p.track(3) + p.m2_half, "CLKI");
    d.m2_h(s.clki - p.m2_half, w.g4_clki + p.via_end, p.track(2), "CLKI");
    d.m2_h(c.clkb_via - p.via_end, s.clkb + p.m2_half, p.track(1), "CLKB");
    d.m2_v(s.clkb, p.track(0) - p.m2_half, p.track(1) + p.m2_half, "CLKB");
    d.m2_h(s.clkb - p.m2_half, w.g1 + p.via_end, p.track(0), "CLKB");
    return s;
}

// ---- output stages

void draw_first_stage(Flop& f, Coord x_vss, Coord x_gate, Coord x_n1, Coord x_j, Coord x_extra,
                      const std::string& n1) {
    const Plan& p = f.p;
    Drawer& d = f.d;
    const Coord dir = x_n1 > x_vss ? 1 : -1;
    const Coord xa = x_vss - dir * p.step;
    const Coord xb = x_n1 + dir * p.diffusion_end;
    f.n_piece(std::min(xa, xb), std::max(xa, xb), wn_latch);
    f.p_piece(std::min(xa, xb), std::max(xa, xb), wp_latch);
    f.full_gate(x_gate);
    // The NMOS drain, at the end of the diffusion, joins the PMOS drain (and a second NMOS drain
    // beyond, if any) through J, a poly jumper in the gap beside it that runs under the
    // crossovers from a contact at the NMOS contacts' height to one at the PMOS contacts'.
    const Coord y_j_low = p.n_bottom + wn_latch / 2;
    const Coord y_j_high = p.p_top - wp_latch / 2;
    f.contacts(x_n1, wn_latch, wp_latch, n1, n1);
    if (x_extra != 0) d.diff_contacts(x_extra, p.n_bottom, p.n_top(wn_latch), n1);
    d.gate(x_j, y_j_low, y_j_high);
    f.pad(x_j, y_j_low, n1, true);
    f.pad(x_j, y_j_high, n1, true);
    const Coord low_far = x_extra != 0 ? x_extra : x_j;
    d.m1_h(std::min(x_n1, low_far), std::max(x_n1, low_far), y_j_low, n1);
    d.m1_h(std::min(x_n1, x_j), std::max(x_n1, x_j), y_j_high, n1);
    f.via(x_n1, p.track(-3), n1, false, true);
    // Metal1 up towards the storage node wires on the low track, for Metal1's minimum area
    d.m1(Rect::of(x_n1 - p.via_half, rail_width / 2 + d.rule("M1.b"), x_n1 + p.via_half,
                  p.t1 - p.half_m1 - d.rule("M1.b")), n1);
}

void draw_driver(Flop& f, Coord x_wall, Coord x_gate, Coord x_vss, Coord x_end, Coord vss_width,
                 const std::string& n1, const std::string& out) {
    const Plan& p = f.p;
    Drawer& d = f.d;
    const bool left = x_gate > x_wall;  // the wall at the cell's left edge
    const Coord x_start = left ? x_wall - p.diffusion_end : x_wall + p.diffusion_end;
    f.n_piece(std::min(x_start, x_end), std::max(x_start, x_end), wn_drive);
    f.p_piece(std::min(x_start, x_end), std::max(x_start, x_end), wp_drive);
    f.m1_wall(x_wall, wn_drive, wp_drive, out);
    f.full_gate(x_gate);
    f.pad(x_gate, p.w_mid, n1);
    f.via(x_gate, p.w_mid, n1);
    if (left)
        d.m1(Rect::of(x_gate - p.via_half, p.w_mid - pad_half_height, x_gate + pad_reach,
                      p.w_mid + pad_half_height), n1);
    else
        d.m1(Rect::of(x_gate - pad_reach, p.w_mid - pad_half_height, x_gate + p.via_half,
                      p.w_mid + pad_half_height), n1);
    d.m2_v(x_gate, p.track(-3) - p.m2_half, p.w_mid, n1);
    f.vss_stub(x_vss, vss_width);
    f.vdd_stub(x_vss, wp_drive);
    d.m1(Rect::of(x_wall - p.half_m1, p.n_bottom, x_wall + p.half_m1, p.p_top), out, true);
}

void draw_n1_run(Flop& f, Coord x_n1, Coord x_driver_gate, const std::string& n1) {
    const Plan& p = f.p;
    if (x_driver_gate < x_n1)
        f.d.m2_h(x_driver_gate - p.m2_half, x_n1 + p.via_end, p.track(-3), n1);
    else
        f.d.m2_h(x_n1 - p.via_end, x_driver_gate + p.m2_half, p.track(-3), n1);
}

}  // namespace jetsam::cells::flop
