#include <algorithm>
#include <string>
#include <tuple>
#include <vector>

#include "cells/cells.h"
#include "cells/devices.h"

namespace jetsam::cells {

namespace {

// device widths; the slave latch is kept weak so that E can pull S and T together within a
// 2 ns PUF_B pulse at 1.08 V (study/equaliser)
inline constexpr Coord wn_latch = 420;
inline constexpr Coord wp_latch = 420;
inline constexpr Coord wn_slave = 300;
inline constexpr Coord wp_slave = 300;
inline constexpr Coord wn_drive = 640;
inline constexpr Coord wp_drive = 840;
inline constexpr Coord wp_nor = 840;
// equaliser, set by the agreement bench in study/equaliser
inline constexpr Coord wn_equaliser = 960;

// dummy clock pair, as small as the slave's devices (study/powerup)
inline constexpr Coord wn_dummy = 300;
inline constexpr Coord wp_dummy = 300;

// seven sites over the first drawing: the dummy clock pair, and the output drivers moved in
// beside the slave, in mirror image, so that the n1 runs stay off the pins
inline constexpr int pufdff_sites = 39;

// routing sizes
inline constexpr Coord m1_pitch = 400;          // channel tracks over the latch devices
inline constexpr Coord drive_pad_margin = 40;   // pads over the drive devices, off their contacts
inline constexpr Coord pin_half_height = 250;   // pin pads in the channel
inline constexpr Coord clk_pin_half_height = 150;
inline constexpr Coord clk_pin_reach = 280;     // CLK pad, widened to Metal1's minimum area
inline constexpr Coord puf_pin_reach = 130;     // PUF_B pad, wide enough for the router's Via1
inline constexpr Coord d_pin_tab = 200;         // D pin's tab left of its wall
inline constexpr Coord d_pin_tab_drop = 80;     // the tab's top, below CLKB's via beside it
inline constexpr Coord pad_reach = 200;         // gate pads with a via, widened to Metal1's minimum area
inline constexpr Coord pad_half_height = 160;
inline constexpr Coord row_overlap = 220;       // via pads reaching into a row over a gate
inline constexpr Coord eq_pad_reach = 220;      // E's gate pad, widened to Metal1's minimum area
inline constexpr Coord bend_drop = 40;          // slave clock bend, below track 3
// gate-column trim: how far above the lowest place the CLKB fill of G1's column and the DCLKB
// fill of G1d's column start, below their vias (study/powerup)
inline constexpr Coord clkb_column_trim = 0;
inline constexpr Coord dclkb_column_trim = 40;
// CLKI's fill in G4's column above its PMOS pad; G3's DCLKI fill reaches to the top of the column
inline constexpr Coord g4_clki_fill = 170;
// DCLKB's fill in G3's column, down from its NMOS pad; G4's CLKB fill reaches the NMOS row's bottom
inline constexpr Coord g3_dclkb_fill = 570;
inline constexpr Coord g4_pad_reach = 80;       // CLKI's via pad beside G4's PMOS pad, for Metal1's minimum area

}  // namespace

Drawn draw_pufdff_1(const tech::RuleTable& rules) {
    using namespace slice;
    Drawn drawn{geometry::Cell("jetsam_pufdff_1"), io::LefOptions{}};
    geometry::Cell& cell = drawn.cell;
    Drawer d(cell, rules);

    const Coord width = pufdff_sites * site_width;
    slice_frame(d, width);

    // rule-derived pitches
    const Coord cnt = d.rule("Cnt.a");
    const Coord gate_len = d.rule("Gat.a");
    const Coord poly_pad = cnt + 2 * d.rule("Cnt.d");
    const Coord contact_to_gate = cnt / 2 + d.rule("Cnt.f") + gate_len / 2;
    // a gate with a contacted pad beside a Metal1 wall
    const Coord wall_to_pad = cnt / 2 + d.rule("M1.b") + cnt / 2;
    // a gate with a Via1 pad beside a Metal1 wall
    const Coord margin = tech::grid_nm;  // one grid step beyond the minimum
    const Coord via_half = d.rule("V1.a") / 2 + d.rule("V1.c");
    const Coord via_end = d.rule("V1.a") / 2 + d.rule("V1.c1");
    const Coord m2_half = d.rule("M2.a") / 2;
    const Coord wall_to_via = cnt / 2 + d.rule("M1.b") + via_half + margin;
    // two gates, one with a pad, no contact between; two gates with pads side by side
    const Coord gate_to_pad = gate_len / 2 + d.rule("Gat.b") + poly_pad / 2 + margin;
    const Coord pads_side_by_side = poly_pad + d.rule("Gat.b");
    const Coord diffusion_end = cnt / 2 + d.rule("Cnt.c");
    const Coord island_break = 2 * diffusion_end + d.rule("Act.b");
    // a contact column to a poly contact in the diffusion gap beside it
    const Coord j_gap = diffusion_end + d.rule("Cnt.e") + cnt / 2;
    const Coord edge_margin = kit_activ_margin + diffusion_end;
    const Coord endcap = d.rule("Gat.c");

    // rows: NFETs sit on n_bottom, PFETs hang from p_top
    const Coord n_bottom = kit_tie_reach + d.rule("pSD.c1") + d.rule("pSD.j");
    const Coord p_top = psd_top - d.rule("pSD.i");
    auto n_top = [&](Coord w) { return n_bottom + w; };
    auto p_bottom = [&](Coord w) { return p_top - w; };

    // channel tracks (Metal1 centres)
    const Coord t1 = n_top(wn_latch) + d.rule("Cnt.e") + cnt / 2;  // low pads over latch devices
    const Coord t2 = t1 + m1_pitch;
    const Coord t3 = t2 + m1_pitch;
    // the S and T crossovers sit at equal distance below and above E's gate pad, so that EQ
    // couples equally into both storage nodes
    const Coord s_track = t1 + cnt / 2 + d.rule("M1.c1") + d.rule("M1.b") + d.rule("M1.a") / 2;
    const Coord e_pad = s_track + d.rule("M1.a") / 2 + d.rule("M1.b") + via_half;
    const Coord t_track = e_pad + via_half + d.rule("M1.b") + d.rule("M1.a") / 2;
    const Coord t5 = p_bottom(wp_latch) - d.rule("Cnt.e") - cnt / 2;  // high pads over latch devices
    const Coord w_low = n_top(wn_drive) + d.rule("Cnt.e") + cnt / 2 + drive_pad_margin;
    const Coord w_high = p_bottom(wp_drive) - d.rule("Cnt.e") - cnt / 2 - drive_pad_margin;
    const Coord w_mid = (w_low + w_high) / 2;

    // Metal2 tracks: seven at the Metal2 pitch, centred on E's gate pad, the outer two
    // m2_edge_clearance from the top and bottom edges. The S crossover runs one track below the
    // pad and the T crossover one above it.
    //   track   over the master        over the left half of the slave    right half, mirrored
    //   +3      n1T                    n1T                                n1S
    //   +2      CLKI                   CLKI to G4's PMOS gate             DCLKI to G3's
    //   +1      EQ                     EQ, over the T crossover           EQ
    //    0      CLKB                   CLKB to G1's PMOS gate; EQ         DCLKB to G1d's; EQ
    //   -1      free over the D pin    MB; EQ over the S crossover        MB; EQ
    //   -2      CLKI                   CLKI to G1's NMOS gate; MB         DCLKI to G1d's; MB
    //   -3      n1T                    n1T                                n1S
    const Coord m2_pitch = d.rule("M2.a") + d.rule("M2.b");
    auto track = [&](int k) { return e_pad + k * m2_pitch; };
    if (track(-3) - m2_half < m2_edge_clearance || track(3) + m2_half > height - m2_edge_clearance)
        throw std::runtime_error("jetsam_pufdff_1: the Metal2 tracks do not fit between the rail bands");

    // column positions, left to right
    Coord x = edge_margin;
    const Coord x_q = x;                      // Q wall
    const Coord x_q2 = x += wall_to_via;      // second stage of Q, gate n1T
    const Coord x_vss_a = x += contact_to_gate;
    const Coord x_nor_a = x += contact_to_gate;  // PUF_B
    const Coord x_eq_n = x += wall_to_pad;       // EQ, NMOS side
    const Coord x_nor_b = x += wall_to_pad;      // CLKI
    const Coord x_eq_p = x += wall_to_pad;       // EQ, PMOS side; VSS below
    const Coord x_clki = x += island_break;      // CLKI wall
    const Coord x_ci2 = x += wall_to_pad;        // gate CLKB
    const Coord x_vss_b = x += contact_to_gate;
    const Coord x_ci1 = x += contact_to_gate;    // CLK
    const Coord x_clkb = x += wall_to_pad;       // CLKB wall
    const Coord x_d = x += island_break;         // D wall
    const Coord x_tgin = x += wall_to_via;
    const Coord x_ma = x += wall_to_via;         // MA wall
    const Coord x_mfc = x += wall_to_via;        // feedback clock gates
    const Coord x_mfm = x += gate_to_pad;        // feedback data gate, MB
    const Coord x_vss_c = x += contact_to_gate;
    const Coord x_mi = x += contact_to_gate;     // MA -> MB
    const Coord x_mb = x += wall_to_via;         // MB wall: MI's drain and G1's far side
    const Coord x_g1 = x += wall_to_via;
    const Coord x_s = x += wall_to_via;          // S wall
    const Coord x_g4 = x += wall_to_pad;
    const Coord x_i4 = x += pads_side_by_side;
    const Coord x_vss_d = x += contact_to_gate;
    const Coord x_o1t = x += contact_to_gate;    // first stage on T
    const Coord x_n1t = x += contact_to_gate;    // n1T, at the end of the first stage's diffusion
    // a poly jumper J in the gap joins the first stage's NMOS and PMOS drains under the
    // crossovers, so that n1T leaves on one Metal2 run
    const Coord x_j = x += j_gap;
    const Coord x_n1t2 = x += j_gap;             // n1T again, the pull-down's drain
    const Coord x_pdt = x += contact_to_gate;    // holds n1T low while EQ is high
    const Coord x_vss_p = x += contact_to_gate;
    const Coord x_tp = x += island_break;        // E's T side
    const Coord axis = x += contact_to_gate;     // E
    auto mirror = [&](Coord left) { return 2 * axis - left; };
    const Coord x_sp = mirror(x_tp);
    const Coord x_n1s = mirror(x_n1t);
    const Coord x_js = mirror(x_j);
    const Coord x_n1s2 = mirror(x_n1t2);
    const Coord x_pds = mirror(x_pdt);
    const Coord x_vss_q = mirror(x_vss_p);
    const Coord x_o1s = mirror(x_o1t);
    const Coord x_vss_e = mirror(x_vss_d);
    const Coord x_i3 = mirror(x_i4);
    const Coord x_g3 = mirror(x_g4);
    const Coord x_t = mirror(x_s);
    const Coord x_g1d = mirror(x_g1);
    const Coord x_gd = mirror(x_mb);             // G1d far side, MB, the mirror image of the MB wall
    x = x_gd;
    // dummy clock pair: DCLKB = !VSS and DCLKI = !DCLKB sit where CLKB and CLKI sit while CLK is
    // low, for the gates of G3 and G1d
    const Coord x_dci = x += island_break;       // DCLKI wall
    const Coord x_dg2 = x += wall_to_pad;        // gate DCLKB
    const Coord x_dst = x += contact_to_gate;    // supply stubs
    const Coord x_dg1 = x += contact_to_gate;    // gate VSS
    const Coord x_dcb = x += wall_to_pad;        // DCLKB wall
    const Coord x_vss_f = x += island_break;
    const Coord x_qn2 = x += contact_to_gate;    // second stage of Q_N, gate n1S
    const Coord x_qn = x += wall_to_via;         // Q_N wall
    if (x_qn + edge_margin > width)
        throw std::runtime_error("jetsam_pufdff_1 does not fit in " + std::to_string(pufdff_sites) +
                                 " sites");

    // diffusion: (x0, x1, width) pieces; an island is a run of touching pieces
    auto n_piece = [&](Coord xa, Coord xb, Coord w) {
        d.activ(Rect::of(xa, n_bottom, xb, n_top(w)));
    };
    auto p_piece = [&](Coord xa, Coord xb, Coord w) {
        d.activ(Rect::of(xa, p_bottom(w), xb, p_top));
    };
    const Coord de = diffusion_end;

    // NMOS row
    // a step between a drive and a latch device sits in their shared contact: Act.c to the
    // drive gate, Gat.d to the latch gate; that contact then only spans the latch height
    const Coord step = (d.rule("Act.c") - d.rule("Gat.d")) / 2;
    n_piece(x_q - de, x_vss_a + step, wn_drive);
    n_piece(x_vss_a + step, x_eq_p + de, wn_latch);
    n_piece(x_clki - de, x_clkb + de, wn_drive);
    n_piece(x_d - de, x_vss_c - step, wn_latch);
    n_piece(x_vss_c - step, x_mb + step, wn_drive);
    n_piece(x_mb + step, x_vss_d - step, wn_slave);
    n_piece(x_vss_d - step, x_n1t + de, wn_latch);
    n_piece(x_n1t2 - de, x_vss_p + de, wn_latch);
    n_piece(x_tp - de, x_sp + de, wn_equaliser);
    n_piece(x_vss_q - de, x_n1s2 + de, wn_latch);
    n_piece(x_n1s - de, x_vss_e + step, wn_latch);
    n_piece(x_vss_e + step, x_gd + de, wn_slave);
    n_piece(x_dci - de, x_dcb + de, wn_dummy);
    n_piece(x_vss_f - de, x_qn + de, wn_drive);

    // PMOS row: the equaliser has no PMOS partner
    p_piece(x_q - de, x_eq_p + de, wp_drive);
    p_piece(x_clki - de, x_clkb + de, wp_drive);
    p_piece(x_d - de, x_vss_c - step, wp_latch);
    p_piece(x_vss_c - step, x_mb + step, wp_drive);
    p_piece(x_mb + step, x_vss_d - step, wp_slave);
    p_piece(x_vss_d - step, x_n1t + de, wp_latch);
    p_piece(x_n1s - de, x_vss_e + step, wp_latch);
    p_piece(x_vss_e + step, x_gd + de, wp_slave);
    p_piece(x_dci - de, x_dcb + de, wp_dummy);
    p_piece(x_vss_f - de, x_qn + de, wp_drive);

    // contacts of one column on both rows; returns nothing, stripes are drawn
    struct Stripes { Rect n, p; };
    auto contacts = [&](Coord xc, Coord wn, Coord wp, const std::string& n_net,
                        const std::string& p_net) {
        Stripes s{};
        if (!n_net.empty()) s.n = d.diff_contacts(xc, n_bottom, n_top(wn), n_net);
        if (!p_net.empty()) s.p = d.diff_contacts(xc, p_bottom(wp), p_top, p_net);
        return s;
    };
    // supply stubs: stripe joined to its rail
    auto vss_stub = [&](Coord xc, Coord wn) {
        Rect s = d.diff_contacts(xc, n_bottom, n_top(wn), "VSS");
        d.m1(Rect::of(s.x0, 0, s.x1, s.y1), "VSS");
    };
    auto vdd_stub = [&](Coord xc, Coord wp) {
        Rect s = d.diff_contacts(xc, p_bottom(wp), p_top, "VDD");
        d.m1(Rect::of(s.x0, s.y0, s.x1, height), "VDD");
    };
    // full-height wall on Metal1 between the two stripes
    auto m1_wall = [&](Coord xc, Coord wn, Coord wp, const std::string& net) {
        contacts(xc, wn, wp, net, net);
        d.m1_v(xc, n_bottom, p_top, net);
    };

    // gates: NMOS part from below the row to y_top, PMOS part from y_bottom to above the row
    auto n_gate = [&](Coord xc, Coord wn, Coord y_top) {
        d.gate(xc, n_bottom - endcap, std::max(y_top, n_top(wn) + endcap));
    };
    auto p_gate = [&](Coord xc, Coord wp, Coord y_bottom) {
        d.gate(xc, std::min(y_bottom, p_bottom(wp) - endcap), p_top + endcap);
    };
    auto full_gate = [&](Coord xc, Coord wn, Coord wp) {
        d.gate(xc, n_bottom - endcap, p_top + endcap);
        (void)wn;
        (void)wp;
    };
    auto pad = [&](Coord xc, Coord yc, const std::string& net, bool horizontal = false) {
        return d.poly_contact(xc, yc, net, horizontal);
    };
    // Via1 with pads; vertical Metal1 endcaps unless told
    auto via = [&](Coord xc, Coord yc, const std::string& net, bool m1_h = false, bool m2_h = false) {
        return d.via1(xc, yc, net, m1_h, m2_h);
    };
    const Coord half_m1 = d.rule("M1.a") / 2;
    const Coord pad_half = cnt / 2 + d.rule("M1.c1");  // a gate pad's Metal1, half its height

    // ---- second stage of Q
    m1_wall(x_q, wn_drive, wp_drive, "Q");
    full_gate(x_q2, wn_drive, wp_drive);
    pad(x_q2, w_mid, "N1T");
    via(x_q2, w_mid, "N1T");
    d.m1(Rect::of(x_q2 - via_half, w_mid - pad_half_height, x_q2 + pad_reach, w_mid + pad_half_height), "N1T");
    d.m2_v(x_q2, track(-3) - m2_half, w_mid, "N1T");
    vss_stub(x_vss_a, wn_latch);
    vdd_stub(x_vss_a, wp_drive);

    // ---- NOR: EQ = NOR(CLKI, PUF_B); NMOS in parallel, PMOS in series
    full_gate(x_nor_a, wn_latch, wp_nor);
    pad(x_nor_a, w_mid, "PUF_B");
    d.m1(Rect::of(x_nor_a - puf_pin_reach, w_mid - pin_half_height, x_nor_a + half_m1, w_mid + pin_half_height),
         "PUF_B", true);
    Stripes eq = contacts(x_eq_n, wn_latch, wp_nor, "EQ", "");
    full_gate(x_nor_b, wn_latch, wp_nor);
    pad(x_nor_b, w_low, "CLKI");
    Stripes eq_p = contacts(x_eq_p, wn_latch, wp_nor, "", "EQ");
    vss_stub(x_eq_p, wn_latch);
    // EQ joins its NMOS and PMOS sides in the channel and leaves on its track above the CLK pin
    d.m1_v(x_eq_n, eq.n.y0, w_mid + half_m1, "EQ");
    d.m1_h(x_eq_n - half_m1, x_eq_p + half_m1, w_mid, "EQ");
    d.m1_v(x_eq_p, w_mid - half_m1, eq_p.p.y0 + cnt / 2, "EQ");
    via(x_eq_p, track(2), "EQ", false, true);

    // ---- clock inverters: CLKB = !CLK, CLKI = !CLKB
    m1_wall(x_clki, wn_drive, wp_drive, "CLKI");
    full_gate(x_ci2, wn_drive, wp_drive);
    pad(x_ci2, w_high, "CLKB");
    vss_stub(x_vss_b, wn_drive);
    vdd_stub(x_vss_b, wp_drive);
    full_gate(x_ci1, wn_drive, wp_drive);
    pad(x_ci1, w_mid, "CLK");
    d.m1(Rect::of(x_ci1 - clk_pin_reach, w_mid - clk_pin_half_height, x_ci1 + half_m1,
                  w_mid + clk_pin_half_height), "CLK", true);
    m1_wall(x_clkb, wn_drive, wp_drive, "CLKB");
    d.m1_h(x_ci2, x_clkb, w_high, "CLKB");
    d.m1_h(x_nor_b, x_clki, w_low, "CLKI");
    // the clocks leave on Metal2 from their walls, off the middle tracks over the CLK and D pins
    for (const int k : {-2, 3}) via(x_clki, track(k), "CLKI", false, true);
    d.m1(Rect::of(x_clki - via_half, track(-2), x_clki, w_low + half_m1), "CLKI");  // no notch
    const Coord x_clkb_via = x_ci1 + half_m1 + d.rule("M1.b") + via_half;  // clear of the CLK pin
    via(x_clkb_via, track(1), "CLKB", false, true);

    // ---- master latch, transparent while CLK is low
    m1_wall(x_d, wn_latch, wp_latch, "D");
    // the pin is the part of the wall under the two free Metal2 tracks, where a router's Via1 fits,
    // with a tab into the gap on its left so that a vertical Metal2 track of the block crosses it
    // wherever the cell is placed
    d.m1(Rect::of(x_d - half_m1, track(-1) - m2_half, x_d + half_m1, track(0) + m2_half), "D", true);
    d.m1(Rect::of(x_d - d_pin_tab, track(-1) - m2_half, x_d, track(0) + m2_half - d_pin_tab_drop), "D", true);
    // TGIN: NMOS gate CLKB, PMOS gate CLKI; the PMOS gate turns under MA into the feedback NMOS
    // gate, which takes CLKI from below
    const Coord bend_master = t3;
    n_gate(x_tgin, wn_latch, t1 + poly_pad / 2);
    pad(x_tgin, t1, "CLKB");
    via(x_tgin, track(1), "CLKB", false, true);
    d.m1(Rect::of(x_tgin - via_half, n_bottom + row_overlap, x_tgin + via_half, track(1) + via_end), "CLKB");
    p_gate(x_tgin, wp_latch, bend_master - gate_len / 2);
    d.poly_h(x_tgin - gate_len / 2, x_mfc + gate_len / 2, bend_master);
    n_gate(x_mfc, wn_latch, bend_master + gate_len / 2);
    pad(x_mfc, t1, "CLKI");
    via(x_mfc, track(-2), "CLKI", false, true);
    d.m1(Rect::of(x_mfc - via_half, n_bottom + row_overlap, x_mfc + via_half, t1), "CLKI");
    m1_wall(x_ma, wn_latch, wp_latch, "MA");
    // feedback clocked inverter: PMOS gate CLKB on x_mfc, its via above the MA hop and the MB run
    p_gate(x_mfc, wp_latch, t5 - poly_pad / 2);
    pad(x_mfc, t5, "CLKB");
    const Coord x_mfc_via = x_ma + half_m1 + d.rule("M1.b") + via_end;
    via(x_mfc_via, track(1), "CLKB", true, true);
    d.m1(Rect::of(x_mfc - half_m1, track(1), x_mfc + half_m1, p_top - row_overlap), "CLKB");
    const Coord y_ma = t1 + pad_half + d.rule("M1.b") + half_m1;
    const Coord y_mb_run = y_ma + pad_half + d.rule("M1.b") + half_m1;
    full_gate(x_mfm, wn_latch, wp_latch);
    pad(x_mfm, y_mb_run, "MB", true);
    vss_stub(x_vss_c, wn_latch);
    vdd_stub(x_vss_c, wp_latch);
    full_gate(x_mi, wn_drive, wp_drive);
    pad(x_mi, y_ma, "MA");
    d.m1_h(x_ma, x_mi, y_ma, "MA");
    m1_wall(x_mb, wn_slave, wp_slave, "MB");
    d.m1_h(x_mfm, x_mb, y_mb_run, "MB");

    // ---- clock and EQ runs over the master to the slave. Over the D pin they keep the two tracks
    // below the middle free; beside the master's supply stubs CLKB, EQ and the upper CLKI run step
    // down one track each to their slave tracks.
    const Coord x_g4_clki = x_s + half_m1 + d.rule("M1.b") + via_end;  // CLKI beside G4's PMOS pad
    const Coord x_step_clkb = x_vss_c;
    const Coord x_step_eq = x_step_clkb + m2_pitch;
    const Coord x_step_clki = x_step_eq + m2_pitch;
    d.m2_h(x_clki - via_end, x_g1 + via_end, track(-2), "CLKI");
    d.m2_h(x_clki - via_end, x_step_clki + m2_half, track(3), "CLKI");
    d.m2_v(x_step_clki, track(2) - m2_half, track(3) + m2_half, "CLKI");
    d.m2_h(x_step_clki - m2_half, x_g4_clki + via_end, track(2), "CLKI");
    d.m2_h(x_clkb_via - via_end, x_step_clkb + m2_half, track(1), "CLKB");
    d.m2_v(x_step_clkb, track(0) - m2_half, track(1) + m2_half, "CLKB");
    d.m2_h(x_step_clkb - m2_half, x_g1 + via_end, track(0), "CLKB");
    d.m2_h(x_eq_p - via_end, x_step_eq + m2_half, track(2), "EQ");
    d.m2_v(x_step_eq, track(1) - m2_half, track(2) + m2_half, "EQ");

    // ---- MB crosses the slave to G1d's far side: from the MB wall over G1's column on track -1,
    // then on track -2, below the S crossover, and back up to the far wall in mirror image
    const Coord x_mb_jog = x_g1 + via_end + d.rule("M2.b") + m2_half;
    via(x_mb, track(-1), "MB", false, true);
    via(x_gd, track(-1), "MB", false, true);
    d.m2_h(x_mb - via_end, x_mb_jog + m2_half, track(-1), "MB");
    d.m2_v(x_mb_jog, track(-2) - m2_half, track(-1) + m2_half, "MB");
    d.m2_h(x_mb_jog - m2_half, mirror(x_mb_jog) + m2_half, track(-2), "MB");
    d.m2_v(mirror(x_mb_jog), track(-2) - m2_half, track(-1) + m2_half, "MB");
    d.m2_h(mirror(x_mb_jog) - m2_half, x_gd + via_end, track(-1), "MB");

    // ---- write gate G1: NMOS gate CLKI, PMOS gate CLKB; the PMOS gate turns under S into G4's NMOS
    const Coord bend_slave = t3 - bend_drop;
    // G1's column between the MB and S walls is filled with Metal1, CLKI from its NMOS pad past
    // its via and CLKB from its via up past its PMOS pad; G1d's column is its mirror image with
    // DCLKI and DCLKB. The fills keep S and T from the MB walls, which follow D. Where the two
    // clock fills meet is the gate-column trim of the power-up balance (study/powerup).
    const Coord column_clki_top = std::max(track(-2) + via_end, t1 + pad_half);
    const Coord clkb_column_bottom = column_clki_top + d.rule("M1.b") + clkb_column_trim;
    const Coord dclkb_column_bottom = column_clki_top + d.rule("M1.b") + dclkb_column_trim;
    const Coord column_top = height - rail_width / 2 - d.rule("M1.b");
    if (std::max(clkb_column_bottom, dclkb_column_bottom) > track(0) - via_end)
        throw std::runtime_error("jetsam_pufdff_1: the gate-column trim leaves CLKB's via");
    n_gate(x_g1, wn_latch, t1 + poly_pad / 2);
    pad(x_g1, t1, "CLKI");
    d.m1_v(x_g1, n_bottom + row_overlap, column_clki_top, "CLKI");
    via(x_g1, track(-2), "CLKI", false, true);
    p_gate(x_g1, wp_latch, bend_slave - gate_len / 2);
    d.poly_h(x_g1 - gate_len / 2, x_g4 + gate_len / 2, bend_slave);
    pad(x_g1, t5, "CLKB");
    d.m1_v(x_g1, clkb_column_bottom, column_top, "CLKB");
    via(x_g1, track(0), "CLKB", false, true);

    // ---- S and T walls stay on Metal1
    m1_wall(x_s, wn_slave, wp_slave, "S");
    m1_wall(x_t, wn_slave, wp_slave, "T");

    // ---- G4: NMOS gate CLKB (from G1's PMOS gate), PMOS gate CLKI from a via beside its pad.
    // The fills of its column, CLKB below the S crossover and CLKI above the PMOS pad, and their
    // mirror images in G3's column set the power-up balance of S and T (study/powerup).
    n_gate(x_g4, wn_latch, bend_slave + gate_len / 2);
    pad(x_g4, t1, "CLKB");
    d.m1_v(x_g4, n_bottom, t1 + pad_half, "CLKB");
    p_gate(x_g4, wp_latch, t5 - poly_pad / 2);
    pad(x_g4, t5, "CLKI");
    d.m1_v(x_g4, t5, t5 + g4_clki_fill, "CLKI");
    via(x_g4_clki, track(2), "CLKI", true, true);
    d.m1(Rect::of(x_g4_clki, track(2) - via_half, x_g4_clki + via_end + g4_pad_reach, track(2) + via_half), "CLKI");

    // ---- slave inverters in clocked form: I4 (gate T) under G4, I3 (gate S) under G3
    full_gate(x_i4, wn_latch, wp_latch);
    full_gate(x_i3, wn_latch, wp_latch);
    vss_stub(x_vss_d, wn_slave);
    vdd_stub(x_vss_d, wp_slave);
    vss_stub(x_vss_e, wn_slave);
    vdd_stub(x_vss_e, wp_slave);

    // ---- first output stages, on the slave's axis side
    full_gate(x_o1t, wn_latch, wp_latch);
    full_gate(x_o1s, wn_latch, wp_latch);
    // The first stage's NMOS drain, at the end of its diffusion, joins the pull-down's drain and
    // the first stage's PMOS drain through J, a poly jumper in the gap beside it that runs under
    // the crossovers from a contact at the NMOS contacts' height to one at the PMOS contacts'.
    // n1 leaves on its lowest Metal2 track for the output driver.
    const Coord y_j_low = n_bottom + wn_latch / 2;
    const Coord y_j_high = p_top - wp_latch / 2;
    for (const auto& [xc, xj, xc2, net] :
         {std::tuple<Coord, Coord, Coord, const char*>{x_n1t, x_j, x_n1t2, "N1T"}, {x_n1s, x_js, x_n1s2, "N1S"}}) {
        contacts(xc, wn_latch, wp_latch, net, net);
        d.diff_contacts(xc2, n_bottom, n_top(wn_latch), net);
        d.gate(xj, y_j_low, y_j_high);
        pad(xj, y_j_low, net, true);
        pad(xj, y_j_high, net, true);
        d.m1_h(std::min(xc, xc2), std::max(xc, xc2), y_j_low, net);
        d.m1_h(std::min(xc, xj), std::max(xc, xj), y_j_high, net);
        via(xc, track(-3), net, false, true);
        // Metal1 up towards the S and T wires on the low track, for Metal1's minimum area
        d.m1(Rect::of(xc - via_half, rail_width / 2 + d.rule("M1.b"), xc + via_half,
                      t1 - half_m1 - d.rule("M1.b")), net);
    }
    d.m2_h(x_q2 - m2_half, x_n1t + via_end, track(-3), "N1T");
    d.m2_h(x_n1s - via_end, x_qn2 + m2_half, track(-3), "N1S");

    // ---- equaliser on the axis
    // contacts only up to the latch height, which keeps the stripes clear of E's gate pad
    Rect e_t = d.diff_contacts(x_tp, n_bottom, n_top(wn_latch), "T");
    Rect e_s = d.diff_contacts(x_sp, n_bottom, n_top(wn_latch), "S");
    if (e_pad - cnt / 2 - d.rule("Cnt.e") < n_top(wn_equaliser))
        throw std::runtime_error("equaliser too wide for its gate pad");
    // E's gate runs on to the two pull-downs of the first output stages. The S crossover crosses
    // the three gates below E's pad; they reach on under the T crossover too, so that EQ couples
    // to S and T alike.
    const Coord eq_poly_top = t_track + half_m1 + endcap;
    d.gate(axis, n_bottom - endcap, eq_poly_top);
    pad(axis, e_pad, "EQ", true);
    d.poly_h(x_pdt - gate_len / 2, x_pds + gate_len / 2, e_pad);
    d.gate(x_pdt, n_bottom - endcap, eq_poly_top);
    d.gate(x_pds, n_bottom - endcap, eq_poly_top);
    vss_stub(x_vss_p, wn_latch);
    vss_stub(x_vss_q, wn_latch);
    via(axis, e_pad, "EQ", true, true);
    d.m1(Rect::of(axis - eq_pad_reach, e_pad - via_half, axis + eq_pad_reach, e_pad + via_half), "EQ");

    // E's sides meet the inverter gates on the low track, in mirror image
    pad(x_i4, t1, "T", true);
    d.m1_v(x_tp, e_t.y0, t1 + half_m1, "T");
    d.m1_h(x_i4, x_tp, t1, "T");
    pad(x_i3, t1, "S", true);
    d.m1_v(x_sp, e_s.y0, t1 + half_m1, "S");
    d.m1_h(x_sp, x_i3, t1, "S");

    // crossovers: S below E's pad to I3 and its first stage, T above it to I4 and its first stage
    pad(x_o1s, s_track, "S", true);
    pad(x_i3, s_track, "S", true);
    d.poly(Rect::of(x_i3 - poly_pad / 2, t1 - poly_pad / 2, x_i3 + poly_pad / 2, s_track + poly_pad / 2));
    d.m1_h(x_s, x_i3, s_track, "S");
    pad(x_o1t, t_track, "T", true);
    pad(x_i4, t_track, "T", true);
    d.m1_h(x_i4, x_t, t_track, "T");

    // ---- EQ over the slave: its track from the NOR runs over the T crossover to the axis, and
    // lines on the middle track and over the S crossover join it there at E's pad, in mirror
    // image, so that EQ couples to S and T alike when it falls at the release. EQ is low in
    // flip-flop mode and while the supply ramps, and it shields S and T from the routing above.
    const Coord x_eq_mid = x_g1 + via_end + d.rule("M2.b") + m2_half;
    const Coord x_eq_low = x_mb_jog + m2_pitch;
    d.m2_h(x_step_eq - m2_half, x_gd + m2_half, track(1), "EQ");
    d.m2_v(x_eq_mid, track(0) - m2_half, track(1), "EQ");
    d.m2_h(x_eq_mid - m2_half, mirror(x_eq_mid) + m2_half, track(0), "EQ");
    d.m2_v(mirror(x_eq_mid), track(0) - m2_half, track(1), "EQ");
    d.m2_h(x_eq_low - m2_half, mirror(x_eq_low) + m2_half, track(-1), "EQ");
    d.m2_v(axis, track(-1) - m2_half, track(1) + m2_half, "EQ");

    // ---- right half: G3 mirrors G4 and G1d mirrors G1, on the dummy clocks
    n_gate(x_g3, wn_latch, bend_slave + gate_len / 2);
    p_gate(x_g3, wp_latch, t5 - poly_pad / 2);
    n_gate(x_g1d, wn_latch, t1 + poly_pad / 2);
    p_gate(x_g1d, wp_latch, bend_slave - gate_len / 2);
    d.poly_h(x_g3 - gate_len / 2, x_g1d + gate_len / 2, bend_slave);
    // G1d's far side: the MB wall's mirror image
    m1_wall(x_gd, wn_slave, wp_slave, "MB");
    pad(x_g1d, t1, "DCLKI");
    d.m1_v(x_g1d, n_bottom + row_overlap, column_clki_top, "DCLKI");
    via(x_g1d, track(-2), "DCLKI", false, true);
    pad(x_g1d, t5, "DCLKB");
    d.m1_v(x_g1d, dclkb_column_bottom, column_top, "DCLKB");
    via(x_g1d, track(0), "DCLKB", false, true);
    pad(x_g3, t1, "DCLKB");
    d.m1_v(x_g3, t1 + pad_half - g3_dclkb_fill, t1 + pad_half, "DCLKB");
    pad(x_g3, t5, "DCLKI");
    d.m1_v(x_g3, t5, column_top, "DCLKI");
    via(mirror(x_g4_clki), track(2), "DCLKI", true, true);
    d.m1(Rect::of(mirror(x_g4_clki) - via_end - g4_pad_reach, track(2) - via_half, mirror(x_g4_clki),
                  track(2) + via_half), "DCLKI");

    // ---- dummy clock pair: the first inverter's input on VSS gives DCLKB, the second DCLKI
    m1_wall(x_dci, wn_dummy, wp_dummy, "DCLKI");
    full_gate(x_dg2, wn_dummy, wp_dummy);
    pad(x_dg2, w_mid, "DCLKB");
    vss_stub(x_dst, wn_dummy);
    vdd_stub(x_dst, wp_dummy);
    d.m1_v(x_dst, 0, t1 + pad_half, "VSS");
    full_gate(x_dg1, wn_dummy, wp_dummy);
    pad(x_dg1, t1, "VSS");
    d.m1(Rect::of(x_dst - half_m1, t1 - pad_half, x_dg1, t1 + pad_half), "VSS");
    m1_wall(x_dcb, wn_dummy, wp_dummy, "DCLKB");
    d.m1_h(x_dg2, x_dcb, w_mid, "DCLKB");
    // their runs to G3 and G1d, the mirror images of CLKI's and CLKB's
    for (const int k : {-2, 2}) via(x_dci, track(k), "DCLKI", false, true);
    via(x_dcb, track(0), "DCLKB", false, true);
    d.m2_h(x_g1d - via_end, x_dci + via_end, track(-2), "DCLKI");
    d.m2_h(mirror(x_g4_clki) - via_end, x_dci + via_end, track(2), "DCLKI");
    d.m2_h(x_g1d - via_end, x_dcb + via_end, track(0), "DCLKB");

    // ---- second stage of Q_N
    vss_stub(x_vss_f, wn_drive);
    vdd_stub(x_vss_f, wp_drive);
    full_gate(x_qn2, wn_drive, wp_drive);
    pad(x_qn2, w_mid, "N1S");
    via(x_qn2, w_mid, "N1S");
    d.m1(Rect::of(x_qn2 - pad_reach, w_mid - pad_half_height, x_qn2 + via_half, w_mid + pad_half_height), "N1S");
    d.m2_v(x_qn2, track(-3) - m2_half, w_mid, "N1S");
    m1_wall(x_qn, wn_drive, wp_drive, "Q_N");

    // pins
    for (const char* net : {"Q", "Q_N"}) {
        const Coord xc = std::string(net) == "Q" ? x_q : x_qn;
        d.m1(Rect::of(xc - half_m1, n_bottom, xc + half_m1, p_top), net, true);
    }
    cell.add_pin({"D", "INPUT", "SIGNAL"});
    cell.add_pin({"CLK", "INPUT", "SIGNAL"});
    cell.add_pin({"PUF_B", "INPUT", "SIGNAL"});
    cell.add_pin({"Q", "OUTPUT", "SIGNAL"});
    cell.add_pin({"Q_N", "OUTPUT", "SIGNAL"});
    cell.add_pin({"VDD", "INOUT", "POWER"});
    cell.add_pin({"VSS", "INOUT", "GROUND"});
    (void)w_low;
    return drawn;
}

}  // namespace jetsam::cells
