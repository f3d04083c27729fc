#include <algorithm>
#include <string>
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

inline constexpr int pufdff_sites = 32;

// routing sizes
inline constexpr Coord m1_pitch = 400;          // channel tracks over the latch devices
inline constexpr Coord drive_pad_margin = 40;   // pads over the drive devices, off their contacts
inline constexpr Coord via_jog = 120;           // a Via1 beside a gate pad, off the wall next to it
inline constexpr Coord n1_clkb_distance = 890;  // CLKB's run over the master, above n1T's run
inline constexpr Coord pin_half_height = 250;   // pin pads in the channel
inline constexpr Coord clk_pin_half_height = 150;
inline constexpr Coord clk_pin_reach = 280;     // CLK pad, widened to Metal1's minimum area
inline constexpr Coord puf_pin_reach = 130;     // PUF_B pad, wide enough for the router's Via1
inline constexpr Coord pad_reach = 200;         // gate pads with a via, widened to Metal1's minimum area
inline constexpr Coord pad_half_height = 160;
inline constexpr Coord row_overlap = 220;       // via pads reaching into a row over a gate
inline constexpr Coord eq_pad_reach = 220;      // E's gate pad, widened to Metal1's minimum area
inline constexpr Coord g4_via_reach = 60;       // CLKB's via under G4, widened to Metal1's minimum area
inline constexpr Coord ma_offset = 120;         // the MA hop, above the middle track
inline constexpr Coord bend_drop = 40;          // slave clock bend, below track 3
inline constexpr Coord eq_riser_drop = 250;     // EQ's via below the PMOS row's top
inline constexpr Coord clkb_column_reach = 360;  // CLKB down G1's column below its pad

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

    // Metal2 tracks, two at each edge inside the rail bands; vias on the inner tracks have
    // their Metal2 pads along the track
    const Coord m2_bottom_a = m2_edge_clearance + m2_half;                   // n1T, n1S
    const Coord m2_bottom_b = m2_bottom_a + 2 * m2_half + d.rule("M2.b");    // CLKB; VDD
    const Coord m2_top_a = height - m2_edge_clearance - m2_half;            // EQ
    const Coord m2_top_b = m2_top_a - 2 * m2_half - d.rule("M2.b");         // CLKI; VSS
    // vias that rise from a lower track, or drop from the channel, stop one space short of
    // the next track
    const Coord above_bottom_b = m2_bottom_b + m2_half + d.rule("M2.b") + via_end;
    const Coord below_top_a = m2_top_a - m2_half - d.rule("M2.b") - via_end;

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
    const Coord x_mb = x += wall_to_pad;         // MB wall
    const Coord x_g1 = x += wall_to_via;
    const Coord x_s = x += wall_to_via;          // S wall
    const Coord x_g4 = x += wall_to_pad;
    const Coord x_i4 = x += pads_side_by_side;
    const Coord x_vss_d = x += contact_to_gate;
    const Coord x_o1t = x += contact_to_gate;    // first stage on T
    const Coord x_n1t = x += contact_to_gate;    // n1T, joined on Metal2
    const Coord x_pdt = x += contact_to_gate;    // holds n1T low while EQ is high
    const Coord x_vss_p = x += contact_to_gate;
    const Coord x_tp = x += island_break;        // E's T side
    const Coord axis = x += contact_to_gate;     // E
    auto mirror = [&](Coord left) { return 2 * axis - left; };
    const Coord x_sp = mirror(x_tp);
    const Coord x_n1s = mirror(x_n1t);
    const Coord x_pds = mirror(x_pdt);
    const Coord x_vss_q = mirror(x_vss_p);
    const Coord x_o1s = mirror(x_o1t);
    const Coord x_vss_e = mirror(x_vss_d);
    const Coord x_i3 = mirror(x_i4);
    const Coord x_g3 = mirror(x_g4);
    const Coord x_t = mirror(x_s);
    const Coord x_g1d = mirror(x_g1);
    const Coord x_gd = mirror(x_mb);             // G1d far side, tied to VSS
    x = x_gd;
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
    n_piece(x_vss_d - step, x_vss_p + de, wn_latch);
    n_piece(x_tp - de, x_sp + de, wn_equaliser);
    n_piece(x_vss_q - de, x_vss_e + step, wn_latch);
    n_piece(x_vss_e + step, x_gd + de, wn_slave);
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

    // ---- second stage of Q
    m1_wall(x_q, wn_drive, wp_drive, "Q");
    full_gate(x_q2, wn_drive, wp_drive);
    pad(x_q2, w_mid, "N1T");
    via(x_q2, w_mid, "N1T");
    d.m1(Rect::of(x_q2 - via_half, w_mid - pad_half_height, x_q2 + pad_reach, w_mid + pad_half_height), "N1T");
    d.m2_v(x_q2, m2_bottom_a, w_mid, "N1T");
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
    // EQ joins its NMOS and PMOS sides in the channel
    d.m1_v(x_eq_n, eq.n.y0, w_mid + half_m1, "EQ");
    d.m1_h(x_eq_n - half_m1, x_eq_p + half_m1, w_mid, "EQ");
    d.m1_v(x_eq_p, w_mid - half_m1, eq_p.p.y0 + cnt / 2, "EQ");
    via(x_eq_p, p_top - eq_riser_drop + m2_half, "EQ");
    d.m2_v(x_eq_p, p_top - eq_riser_drop, m2_top_a, "EQ");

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
    // clocks leave on Metal2: CLKI over the PMOS row, CLKB over the NMOS row
    via(x_clki, m2_top_b, "CLKI", false, true);
    // Over the clock inverters and the master, CLKB runs well above n1T's Metal2 run to the Q
    // driver, and drops to its slave track only over the slave. Run beside n1T there, CLKB gave
    // n1T 1.0 fF that n1S has no counterpart of, and the power-up response leaned to Q = 1.
    const Coord clkb_track = m2_bottom_a + n1_clkb_distance;
    via(x_clkb, t1, "CLKB");
    d.m2_v(x_clkb, t1, clkb_track, "CLKB");

    // ---- master latch, transparent while CLK is low
    m1_wall(x_d, wn_latch, wp_latch, "D");
    d.m1(Rect::of(x_d - half_m1, n_bottom, x_d + half_m1, p_top), "D", true);
    // TGIN: NMOS gate CLKB, PMOS gate CLKI; the PMOS gate turns under MA into the feedback NMOS gate
    const Coord bend_master = t3;
    n_gate(x_tgin, wn_latch, t1 + poly_pad / 2);
    pad(x_tgin, t1, "CLKB");
    via(x_tgin, t1, "CLKB");
    d.m1(Rect::of(x_tgin - via_half, n_bottom + row_overlap, x_tgin + via_half, t1 + via_end), "CLKB");
    d.m2_v(x_tgin, t1, clkb_track, "CLKB");
    p_gate(x_tgin, wp_latch, bend_master - gate_len / 2);
    pad(x_tgin, t5, "CLKI");
    via(x_tgin, t5, "CLKI");
    d.m1(Rect::of(x_tgin - via_half, t5 - via_end, x_tgin + via_half, p_top - row_overlap), "CLKI");
    d.m2_v(x_tgin, t5, m2_top_b, "CLKI");
    d.poly_h(x_tgin - gate_len / 2, x_mfc + gate_len / 2, bend_master);
    n_gate(x_mfc, wn_latch, bend_master + gate_len / 2);
    m1_wall(x_ma, wn_latch, wp_latch, "MA");
    // feedback clocked inverter: PMOS gate CLKB on x_mfc
    // its via sits below the pad, clear of the CLKI track, and above the MA hop
    p_gate(x_mfc, wp_latch, t5 - poly_pad / 2);
    pad(x_mfc, t5, "CLKB");
    const Coord mfc_via = w_mid + ma_offset + half_m1 + d.rule("M1.b") + via_end;
    via(x_mfc, mfc_via, "CLKB", false, true);
    d.m1(Rect::of(x_mfc - via_half, mfc_via - via_end, x_mfc + via_half, p_top - row_overlap), "CLKB");
    d.m2_v(x_mfc, clkb_track, mfc_via, "CLKB");
    full_gate(x_mfm, wn_latch, wp_latch);
    pad(x_mfm, t2, "MB", true);
    vss_stub(x_vss_c, wn_latch);
    vdd_stub(x_vss_c, wp_latch);
    full_gate(x_mi, wn_drive, wp_drive);
    pad(x_mi, w_mid + ma_offset, "MA");
    d.m1_h(x_ma, x_mi, w_mid + ma_offset, "MA");
    m1_wall(x_mb, wn_slave, wp_slave, "MB");
    d.m1_h(x_mfm, x_mb, t2, "MB");

    // ---- write gate G1: NMOS gate CLKI, PMOS gate CLKB; the PMOS gate turns under S into G4's NMOS
    const Coord bend_slave = t3 - bend_drop;
    // G1's column between the MB and S walls is filled with Metal1, CLKI from its NMOS pad and
    // CLKB from its PMOS pad, and G1d's column between T and the VSS wall with VSS. Without them
    // S took 0.08 fF from MB, which follows D, so the power-up response did too. CLKB reaches
    // further down G1's column than its pad because T's crossover, the upper one, takes about
    // 0.15 fF more than S's from the PMOS side's wiring; CLKB follows VDD as the supply ramps,
    // and the reach is the one that brought the power-up offset near zero (study/powerup).
    const Coord column_top = t5 - cnt / 2 - d.rule("M1.c1") - d.rule("M1.b");
    const Coord clkb_column_bottom = column_top + d.rule("M1.b") - clkb_column_reach;
    // CLKI reaches the column from its track above, clear of CLKB's track below
    n_gate(x_g1, wn_latch, t1 + poly_pad / 2);
    pad(x_g1, t1, "CLKI");
    d.m1(Rect::of(x_g1 - via_half, n_bottom + row_overlap, x_g1 + via_half,
                  clkb_column_bottom - d.rule("M1.b")), "CLKI");
    via(x_g1, above_bottom_b, "CLKI");
    d.m2_v(x_g1, above_bottom_b, m2_top_b, "CLKI");
    p_gate(x_g1, wp_latch, bend_slave - gate_len / 2);
    d.poly_h(x_g1 - gate_len / 2, x_g4 + gate_len / 2, bend_slave);

    // ---- S and T walls stay on Metal1
    m1_wall(x_s, wn_slave, wp_slave, "S");
    m1_wall(x_t, wn_slave, wp_slave, "T");

    // ---- G4: NMOS gate CLKB (from G1's PMOS), PMOS gate CLKI
    // CLKB's via hangs below G4's pad, one space off the S wall
    n_gate(x_g4, wn_latch, bend_slave + gate_len / 2);
    pad(x_g4, t1, "CLKB");
    const Coord jog_end = via_jog + via_end;
    const Coord x_g4_via = x_s + half_m1 + d.rule("M1.b") + via_half;
    via(x_g4_via, m2_bottom_b, "CLKB", false, true);
    d.m1(Rect::of(x_g4 - half_m1, m2_bottom_b - via_end - g4_via_reach, x_g4_via + via_half, t1), "CLKB");
    const Coord x_clkb_drop = (x_mi + x_mb) / 2;
    d.m2_h(x_clkb - m2_half, x_clkb_drop + m2_half, clkb_track, "CLKB");
    d.m2_v(x_clkb_drop, m2_bottom_b, clkb_track, "CLKB");
    d.m2_h(x_clkb_drop - m2_half, x_g4_via + via_end, m2_bottom_b, "CLKB");
    p_gate(x_g4, wp_latch, t5 - poly_pad / 2);
    pad(x_g4, t5, "CLKI");
    d.m1_v(x_g4, t5, m2_top_b + via_end, "CLKI");
    d.m1(Rect::of(x_g4 - half_m1, m2_top_b - via_half, x_g4 + pad_reach, m2_top_b + via_half), "CLKI");
    via(x_g4 + via_jog, m2_top_b, "CLKI", true, true);
    d.m2_h(x_clki - m2_half, x_g4 + jog_end, m2_top_b, "CLKI");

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
    // the two drains meet on Metal2 between the n1 track and a via below the EQ track
    for (const auto& [xc, net] : {std::pair<Coord, const char*>{x_n1t, "N1T"}, {x_n1s, "N1S"}}) {
        Stripes s = contacts(xc, wn_latch, wp_latch, net, net);
        via(xc, m2_bottom_a, net, false, true);
        via(xc, below_top_a, net);
        d.m1(Rect::of(xc - via_half, m2_bottom_a - via_end, xc + via_half, t1 - half_m1 - d.rule("M1.b")), net);
        d.m1(Rect::of(xc - via_half, below_top_a - via_end, xc + via_half, s.p.y1), net);
        d.m2_v(xc, m2_bottom_a, below_top_a, net);
    }
    d.m2_h(x_q2 - m2_half, x_n1t + m2_half, m2_bottom_a, "N1T");

    // ---- equaliser on the axis
    // contacts only up to the latch height, which keeps the stripes clear of E's gate pad
    Rect e_t = d.diff_contacts(x_tp, n_bottom, n_top(wn_latch), "T");
    Rect e_s = d.diff_contacts(x_sp, n_bottom, n_top(wn_latch), "S");
    if (e_pad - cnt / 2 - d.rule("Cnt.e") < n_top(wn_equaliser))
        throw std::runtime_error("equaliser too wide for its gate pad");
    d.gate(axis, n_bottom - endcap, e_pad);
    pad(axis, e_pad, "EQ", true);
    // E's gate runs on to the two pull-downs of the first output stages
    d.poly_h(x_pdt - gate_len / 2, x_pds + gate_len / 2, e_pad);
    d.gate(x_pdt, n_bottom - endcap, e_pad);
    d.gate(x_pds, n_bottom - endcap, e_pad);
    vss_stub(x_vss_p, wn_latch);
    vss_stub(x_vss_q, wn_latch);
    via(axis, e_pad, "EQ", true);
    d.m1(Rect::of(axis - eq_pad_reach, e_pad - via_half, axis + eq_pad_reach, e_pad + via_half), "EQ");
    d.m2_v(axis, e_pad, m2_top_a, "EQ");
    d.m2_h(x_eq_p - m2_half, x_gd + m2_half, m2_top_a, "EQ");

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

    // ---- right half: G3 mirrors G4 and G1d mirrors G1; their gates sit at VDD and VSS
    n_gate(x_g3, wn_latch, bend_slave + gate_len / 2);
    p_gate(x_g3, wp_latch, t5 - poly_pad / 2);
    n_gate(x_g1d, wn_latch, t1 + poly_pad / 2);
    p_gate(x_g1d, wp_latch, bend_slave - gate_len / 2);
    d.poly_h(x_g3 - gate_len / 2, x_g1d + gate_len / 2, bend_slave);
    // GD wall: the dummy's far side is tied to VSS, and carries VSS into the channel
    m1_wall(x_gd, wn_slave, wp_slave, "VSS");
    d.m1(Rect::of(x_gd - half_m1, 0, x_gd + half_m1, n_bottom), "VSS");
    // G1d's NMOS gate at VSS from Metal2, like G1's; its PMOS gate and G3's NMOS gate at VDD from
    // the rail
    pad(x_g1d, t1, "VSS");
    d.m1(Rect::of(x_g1d - via_half, n_bottom + row_overlap, x_g1d + via_half, column_top), "VSS");
    via(x_g1d, above_bottom_b, "VSS");
    d.m2_v(x_g1d, above_bottom_b, m2_top_b, "VSS");
    pad(x_g1d, t5, "VDD");
    d.m1_v(x_g1d, t5, height, "VDD");
    // mirror images of the other side's gate wiring, so that both storage nodes see the same
    // neighbours: G1's PMOS pad (CLKB) and G3's NMOS pad (VDD)
    pad(x_g1, t5, "CLKB");
    d.m1_v(x_g1, t5, height - rail_width / 2 - d.rule("M1.b"), "CLKB");
    d.m1(Rect::of(x_g1 - via_half, clkb_column_bottom, x_g1 + via_half, t5), "CLKB");
    pad(x_g3, t1, "VDD");
    const Coord x_g3_via = mirror(x_g4_via);
    via(x_g3_via, m2_bottom_b, "VDD", false, true);
    d.m1(Rect::of(x_g3_via - via_half, m2_bottom_b - via_end - g4_via_reach, x_g3 + half_m1, t1), "VDD");
    d.m2_h(x_g3_via - via_end, x_gd + via_half, m2_bottom_b, "VDD");
    // G3's PMOS gate at VSS over the T wall on Metal2
    pad(x_g3, t5, "VSS");
    d.m1_v(x_g3, t5, m2_top_b + via_end, "VSS");
    d.m1(Rect::of(x_g3 - pad_reach, m2_top_b - via_half, x_g3 + half_m1, m2_top_b + via_half), "VSS");
    via(x_g3 - via_jog, m2_top_b, "VSS", true, true);
    via(x_gd, m2_top_b, "VSS", false, true);
    d.m2_h(x_g3 - jog_end, x_gd + via_half, m2_top_b, "VSS");

    // ---- Metal2 shield over the S and T wiring on either side of the axis, tied to VDD
    // through the VDD stubs between I4 and the first stage on T, and their mirror images; the
    // n1 tracks pass the VSS stubs below
    {
        const Coord space = d.rule("M2.e");  // the shield is a wide line
        const Coord x0 = x_g1 + m2_half + space;
        const Coord x1 = x_n1t - via_half - space;
        const Coord y0 = m2_bottom_b + m2_half + space;
        const Coord y1 = m2_top_b - m2_half - space;
        for (const bool right : {false, true}) {
            const Coord a = right ? mirror(x1) : x0;
            const Coord b = right ? mirror(x0) : x1;
            d.m2(Rect::of(a, y0, b, y1), "VDD");
            const Coord tie = right ? x_vss_e : x_vss_d;
            d.m2_v(tie, y1, below_top_a, "VDD");
            via(tie, below_top_a, "VDD");
            d.m1(Rect::of(tie - via_half, below_top_a - via_end, tie + via_half, p_top), "VDD");
        }
    }

    // ---- second stage of Q_N
    vss_stub(x_vss_f, wn_drive);
    vdd_stub(x_vss_f, wp_drive);
    full_gate(x_qn2, wn_drive, wp_drive);
    pad(x_qn2, w_mid, "N1S");
    via(x_qn2, w_mid, "N1S");
    d.m1(Rect::of(x_qn2 - pad_reach, w_mid - pad_half_height, x_qn2 + via_half, w_mid + pad_half_height), "N1S");
    d.m2_v(x_qn2, m2_bottom_a, w_mid, "N1S");
    d.m2_h(x_n1s - m2_half, x_qn2 + m2_half, m2_bottom_a, "N1S");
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
