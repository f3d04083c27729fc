#include <algorithm>
#include <string>
#include <tuple>
#include <vector>

#include "cells/cells.h"
#include "cells/devices.h"
#include "cells/flipflop.h"

namespace jetsam::cells {

namespace {

using namespace flop;

inline constexpr Coord wp_nor = 840;
// equaliser, set by the agreement bench in study/equaliser
inline constexpr Coord wn_equaliser = 960;
// bleeders BT and BS from T and S to VSS, gate EQ: long and narrow, so that while EQ is high they
// hold the slave off its bistable state and a little below its trip point, where E conducts at
// 1.08 V and -40 C with slow devices (study/equaliser, section Cold corner)
inline constexpr Coord wn_bleeder = 150;
inline constexpr Coord l_bleeder = 2000;

// dummy clock pair, as small as the slave's devices (study/powerup)
inline constexpr Coord wn_dummy = 300;
inline constexpr Coord wp_dummy = 300;

// seven sites over the first drawing: the dummy clock pair, and the output drivers moved in
// beside the slave, in mirror image, so that the n1 runs stay off the pins
// eight more for the two bleeders
inline constexpr int pufdff_sites = 47;

inline constexpr Coord puf_pin_reach = 130;     // PUF_B pad, wide enough for the router's Via1
inline constexpr Coord eq_pad_reach = 220;      // E's gate pad, widened to Metal1's minimum area
// gate-column trim of G1d's column: how far above the lowest place its DCLKB fill starts, below
// its via (study/powerup); G1's is flop::clkb_column_trim
inline constexpr Coord dclkb_column_trim = 40;
// DCLKB's fill in G3's column, down from its NMOS pad; G4's CLKB fill reaches the NMOS row's bottom
inline constexpr Coord g3_dclkb_fill = 570;

}  // namespace

Drawn draw_pufdff_1(const tech::RuleTable& rules) {
    using namespace slice;
    Drawn drawn{geometry::Cell("jetsam_pufdff_1"), io::LefOptions{}};
    geometry::Cell& cell = drawn.cell;
    Drawer d(cell, rules);

    const Coord width = pufdff_sites * site_width;
    const Plan p = plan(d, "jetsam_pufdff_1");
    Flop f(d, p);
    auto track = [&](int k) { return p.track(k); };
    const Coord de = p.diffusion_end;
    const Coord step = p.step;
    const Coord gate_len = p.gate_len;
    const Coord cnt = p.cnt;
    const Coord half_m1 = p.half_m1;
    const Coord via_half = p.via_half;
    const Coord via_end = p.via_end;
    const Coord m2_half = p.m2_half;
    const Coord m2_pitch = p.m2_pitch;
    const Coord endcap = p.endcap;
    const Coord n_bottom = p.n_bottom;
    const Coord t1 = p.t1;
    const Coord t5 = p.t5;
    const Coord w_mid = p.w_mid;
    const Coord w_low = p.w_low;
    // E's gate pad sits at the centre of the Metal2 tracks, between the S and T crossovers, so
    // that EQ couples equally into both storage nodes
    const Coord e_pad = p.centre;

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

    // ---- second stage of Q, the NOR, the clock inverters, the master and the write gate, left
    // to right
    const Coord x_q = p.edge_margin;             // Q wall
    Coord x = x_q;
    const Coord x_q2 = x += p.wall_to_via;       // second stage of Q, gate n1T
    const Coord x_vss_a = x += p.contact_to_gate;
    const Coord x_nor_a = x += p.contact_to_gate;  // PUF_B
    const Coord x_eq_n = x += p.wall_to_pad;       // EQ, NMOS side
    const Coord x_nor_b = x += p.wall_to_pad;      // CLKI
    const Coord x_eq_p = x += p.wall_to_pad;       // EQ, PMOS side; VSS below
    draw_driver(f, x_q, x_q2, x_vss_a, x_vss_a + step, wn_latch, "N1T", "Q");
    const Clocks clocks = draw_clocks(f, x += p.island_break);
    const Coord x_clki = clocks.clki;
    const Master master = draw_master(f, clocks.clkb + p.island_break);
    const Coord x_mb = master.mb;
    const Writer writer = draw_writer(f, master);
    const Coord x_g1 = writer.g1;
    const Coord x_s = writer.s;
    const Coord x_g4 = writer.g4;
    const Coord x_i4 = writer.i4;
    const Coord x_vss_d = writer.vss;
    const Coord x_g4_clki = writer.g4_clki;
    x = x_vss_d;
    const Coord x_o1t = x += p.contact_to_gate;    // first stage on T
    const Coord x_n1t = x += p.contact_to_gate;    // n1T, at the end of the first stage's diffusion
    // a poly jumper J in the gap joins the first stage's NMOS and PMOS drains under the
    // crossovers, so that n1T leaves on one Metal2 run
    const Coord x_j = x += p.j_gap;
    const Coord x_n1t2 = x += p.j_gap;             // n1T again, the pull-down's drain
    const Coord x_pdt = x += p.contact_to_gate;    // holds n1T low while EQ is high
    const Coord x_vss_p = x += p.contact_to_gate;
    // BT between the pull-down's VSS column and E's T side; its gate keeps Gat.d from the wider
    // diffusion on both sides
    const Coord bleeder_side = p.diffusion_end + d.rule("Gat.d");
    const Coord x_bt = x += bleeder_side + l_bleeder / 2;   // BT's gate centre
    const Coord x_tp = x += l_bleeder / 2 + bleeder_side;   // E's T side
    const Coord axis = x += p.contact_to_gate;     // E
    auto mirror = [&](Coord left) { return 2 * axis - left; };
    const Coord x_sp = mirror(x_tp);
    const Coord x_n1s = mirror(x_n1t);
    const Coord x_js = mirror(x_j);
    const Coord x_n1s2 = mirror(x_n1t2);
    const Coord x_pds = mirror(x_pdt);
    const Coord x_vss_q = mirror(x_vss_p);
    const Coord x_bs = mirror(x_bt);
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
    const Coord x_dci = x += p.island_break;       // DCLKI wall
    const Coord x_dg2 = x += p.wall_to_pad;        // gate DCLKB
    const Coord x_dst = x += p.contact_to_gate;    // supply stubs
    const Coord x_dg1 = x += p.contact_to_gate;    // gate VSS
    const Coord x_dcb = x += p.wall_to_pad;        // DCLKB wall
    const Coord x_vss_f = x += p.island_break;
    const Coord x_qn2 = x += p.contact_to_gate;    // second stage of Q_N, gate n1S
    const Coord x_qn = x += p.wall_to_via;         // Q_N wall
    // The NWell band is notched over the bleeders, where the PMOS row is empty, so that both
    // crossovers run over the substrate along them. Over the NWell the T crossover took 0.18 fF
    // more from VDD than the S crossover there, a power-up lean of +9.4 mV at a 10 ns ramp.
    const Coord notch_top = nwell_top - d.rule("NW.a");
    slice_frame(d, width, {{x_bt - l_bleeder / 2, x_bs + l_bleeder / 2, notch_top}});
    if (x_qn + p.edge_margin > width)
        throw std::runtime_error("jetsam_pufdff_1 does not fit in " + std::to_string(pufdff_sites) +
                                 " sites");

    // diffusion beyond the shared parts
    f.n_piece(x_vss_a + step, x_eq_p + de, wn_latch);
    f.p_piece(x_vss_a + step, x_eq_p + de, wp_nor);
    f.n_piece(x_n1t2 - de, x_vss_p + de, wn_latch);
    f.n_piece(x_tp - de, x_sp + de, wn_equaliser);
    // the bleeders' strips, from the VSS columns' middle into E's diffusion
    f.n_piece(x_vss_p, x_tp, wn_bleeder);
    f.n_piece(x_sp, x_vss_q, wn_bleeder);
    f.n_piece(x_vss_q - de, x_n1s2 + de, wn_latch);
    f.n_piece(x_vss_e + step, x_gd + de, wn_slave);
    f.n_piece(x_dci - de, x_dcb + de, wn_dummy);
    f.p_piece(x_vss_e + step, x_gd + de, wp_slave);
    f.p_piece(x_dci - de, x_dcb + de, wp_dummy);

    // ---- NOR: EQ = NOR(CLKI, PUF_B); NMOS in parallel, PMOS in series
    f.full_gate(x_nor_a);
    f.pad(x_nor_a, w_mid, "PUF_B");
    d.m1(Rect::of(x_nor_a - puf_pin_reach, w_mid - pin_half_height, x_nor_a + half_m1, w_mid + pin_half_height),
         "PUF_B", true);
    Flop::Stripes eq = f.contacts(x_eq_n, wn_latch, wp_nor, "EQ", "");
    f.full_gate(x_nor_b);
    f.pad(x_nor_b, w_low, "CLKI");
    Flop::Stripes eq_p = f.contacts(x_eq_p, wn_latch, wp_nor, "", "EQ");
    f.vss_stub(x_eq_p, wn_latch);
    // EQ joins its NMOS and PMOS sides in the channel and leaves on its track above the CLK pin
    d.m1_v(x_eq_n, eq.n.y0, w_mid + half_m1, "EQ");
    d.m1_h(x_eq_n - half_m1, x_eq_p + half_m1, w_mid, "EQ");
    d.m1_v(x_eq_p, w_mid - half_m1, eq_p.p.y0 + cnt / 2, "EQ");
    f.via(x_eq_p, track(2), "EQ", false, true);
    // CLKI from its wall to the NOR
    d.m1_h(x_nor_b, x_clki, w_low, "CLKI");
    d.m1(Rect::of(x_clki - via_half, track(-2), x_clki, w_low + half_m1), "CLKI");  // no notch

    // ---- clock and EQ runs over the master to the slave. Over the D pin they keep the two tracks
    // below the middle free; beside the master's supply stubs CLKB, EQ and the upper CLKI run step
    // down one track each to their slave tracks.
    const ClockSteps steps = draw_clock_runs(f, clocks, master, writer);
    const Coord x_step_eq = steps.free;
    d.m2_h(x_eq_p - via_end, x_step_eq + m2_half, track(2), "EQ");
    d.m2_v(x_step_eq, track(1) - m2_half, track(2) + m2_half, "EQ");

    // ---- MB crosses the slave to G1d's far side: from the MB wall over G1's column on track -1,
    // then on track -2, below the S crossover, and back up to the far wall in mirror image
    const Coord x_mb_jog = x_g1 + via_end + d.rule("M2.b") + m2_half;
    f.via(x_mb, track(-1), "MB", false, true);
    f.via(x_gd, track(-1), "MB", false, true);
    d.m2_h(x_mb - via_end, x_mb_jog + m2_half, track(-1), "MB");
    d.m2_v(x_mb_jog, track(-2) - m2_half, track(-1) + m2_half, "MB");
    d.m2_h(x_mb_jog - m2_half, mirror(x_mb_jog) + m2_half, track(-2), "MB");
    d.m2_v(mirror(x_mb_jog), track(-2) - m2_half, track(-1) + m2_half, "MB");
    d.m2_h(mirror(x_mb_jog) - m2_half, x_gd + via_end, track(-1), "MB");

    // the T wall, the mirror image of the S wall, stays on Metal1
    f.m1_wall(x_t, wn_slave, wp_slave, "T");

    // ---- slave inverter I3 (gate S) under G3, the mirror image of I4 under G4
    f.full_gate(x_i3);
    f.vss_stub(x_vss_e, wn_slave);
    f.vdd_stub(x_vss_e, wp_slave);

    // ---- first output stages, on the slave's axis side, each with a pull-down's drain beyond J
    draw_first_stage(f, x_vss_d, x_o1t, x_n1t, x_j, x_n1t2, "N1T");
    draw_first_stage(f, x_vss_e, x_o1s, x_n1s, x_js, x_n1s2, "N1S");
    draw_n1_run(f, x_n1t, x_q2, "N1T");
    draw_n1_run(f, x_n1s, x_qn2, "N1S");

    // ---- equaliser on the axis
    // contacts only up to the latch height, which keeps the stripes clear of E's gate pad
    Rect e_t = d.diff_contacts(x_tp, n_bottom, p.n_top(wn_latch), "T");
    Rect e_s = d.diff_contacts(x_sp, n_bottom, p.n_top(wn_latch), "S");
    if (e_pad - cnt / 2 - d.rule("Cnt.e") < p.n_top(wn_equaliser))
        throw std::runtime_error("equaliser too wide for its gate pad");
    // E's gate runs on to the two pull-downs of the first output stages. The S crossover crosses
    // the three gates below E's pad; they reach on under the T crossover too, so that EQ couples
    // to S and T alike.
    const Coord eq_poly_top = p.t_track + half_m1 + endcap;
    d.gate(axis, n_bottom - endcap, eq_poly_top);
    f.pad(axis, e_pad, "EQ", true);
    d.poly_h(x_pdt - gate_len / 2, x_pds + gate_len / 2, e_pad);
    d.gate(x_pdt, n_bottom - endcap, eq_poly_top);
    d.gate(x_pds, n_bottom - endcap, eq_poly_top);
    f.vss_stub(x_vss_p, wn_latch);
    f.vss_stub(x_vss_q, wn_latch);
    // bleeders: a gate of l_bleeder over each strip, joined to EQ by a poly line on its centre
    // that reaches the EQ poly at E's pad and on under the T crossover, in mirror image
    for (const Coord xb : {x_bt, x_bs}) {
        d.poly(Rect::of(xb - l_bleeder / 2, n_bottom - endcap, xb + l_bleeder / 2,
                        p.n_top(wn_bleeder) + endcap));
        d.gate(xb, p.n_top(wn_bleeder), eq_poly_top);
    }
    f.via(axis, e_pad, "EQ", true, true);
    d.m1(Rect::of(axis - eq_pad_reach, e_pad - via_half, axis + eq_pad_reach, e_pad + via_half), "EQ");

    // E's sides meet the inverter gates on the low track, in mirror image
    f.pad(x_i4, t1, "T", true);
    d.m1_v(x_tp, e_t.y0, t1 + half_m1, "T");
    d.m1_h(x_i4, x_tp, t1, "T");
    f.pad(x_i3, t1, "S", true);
    d.m1_v(x_sp, e_s.y0, t1 + half_m1, "S");
    d.m1_h(x_sp, x_i3, t1, "S");

    // crossovers: S below E's pad to I3 and its first stage, T above it to I4 and its first stage
    f.pad(x_o1s, p.s_track, "S", true);
    f.pad(x_i3, p.s_track, "S", true);
    d.poly(Rect::of(x_i3 - p.poly_pad / 2, t1 - p.poly_pad / 2, x_i3 + p.poly_pad / 2, p.s_track + p.poly_pad / 2));
    d.m1_h(x_s, x_i3, p.s_track, "S");
    f.pad(x_o1t, p.t_track, "T", true);
    f.pad(x_i4, p.t_track, "T", true);
    d.m1_h(x_i4, x_t, p.t_track, "T");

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
    const Coord dclkb_column_bottom = p.column_clki_top + d.rule("M1.b") + dclkb_column_trim;
    if (dclkb_column_bottom > track(0) - via_end)
        throw std::runtime_error("jetsam_pufdff_1: the gate-column trim leaves DCLKB's via");
    f.n_gate(x_g3, wn_latch, p.bend_slave + gate_len / 2);
    f.p_gate(x_g3, wp_latch, t5 - p.poly_pad / 2);
    f.n_gate(x_g1d, wn_latch, t1 + p.poly_pad / 2);
    f.p_gate(x_g1d, wp_latch, p.bend_slave - gate_len / 2);
    d.poly_h(x_g3 - gate_len / 2, x_g1d + gate_len / 2, p.bend_slave);
    // G1d's far side: the MB wall's mirror image
    f.m1_wall(x_gd, wn_slave, wp_slave, "MB");
    f.pad(x_g1d, t1, "DCLKI");
    d.m1_v(x_g1d, n_bottom + row_overlap, p.column_clki_top, "DCLKI");
    f.via(x_g1d, track(-2), "DCLKI", false, true);
    f.pad(x_g1d, t5, "DCLKB");
    d.m1_v(x_g1d, dclkb_column_bottom, p.column_top, "DCLKB");
    f.via(x_g1d, track(0), "DCLKB", false, true);
    f.pad(x_g3, t1, "DCLKB");
    d.m1_v(x_g3, t1 + p.pad_half - g3_dclkb_fill, t1 + p.pad_half, "DCLKB");
    f.pad(x_g3, t5, "DCLKI");
    d.m1_v(x_g3, t5, p.column_top, "DCLKI");
    f.via(mirror(x_g4_clki), track(2), "DCLKI", true, true);
    d.m1(Rect::of(mirror(x_g4_clki) - via_end - g4_pad_reach, track(2) - via_half, mirror(x_g4_clki),
                  track(2) + via_half), "DCLKI");

    // ---- dummy clock pair: the first inverter's input on VSS gives DCLKB, the second DCLKI
    f.m1_wall(x_dci, wn_dummy, wp_dummy, "DCLKI");
    f.full_gate(x_dg2);
    f.pad(x_dg2, w_mid, "DCLKB");
    f.vss_stub(x_dst, wn_dummy);
    f.vdd_stub(x_dst, wp_dummy);
    d.m1_v(x_dst, 0, t1 + p.pad_half, "VSS");
    f.full_gate(x_dg1);
    f.pad(x_dg1, t1, "VSS");
    d.m1(Rect::of(x_dst - half_m1, t1 - p.pad_half, x_dg1, t1 + p.pad_half), "VSS");
    f.m1_wall(x_dcb, wn_dummy, wp_dummy, "DCLKB");
    d.m1_h(x_dg2, x_dcb, w_mid, "DCLKB");
    // their runs to G3 and G1d, the mirror images of CLKI's and CLKB's
    for (const int k : {-2, 2}) f.via(x_dci, track(k), "DCLKI", false, true);
    f.via(x_dcb, track(0), "DCLKB", false, true);
    d.m2_h(x_g1d - via_end, x_dci + via_end, track(-2), "DCLKI");
    d.m2_h(mirror(x_g4_clki) - via_end, x_dci + via_end, track(2), "DCLKI");
    d.m2_h(x_g1d - via_end, x_dcb + via_end, track(0), "DCLKB");

    // ---- second stage of Q_N
    draw_driver(f, x_qn, x_qn2, x_vss_f, x_vss_f - de, wn_drive, "N1S", "Q_N");
    (void)x_g4;

    // pins
    cell.add_pin({"D", "INPUT", "SIGNAL"});
    cell.add_pin({"CLK", "INPUT", "SIGNAL"});
    cell.add_pin({"PUF_B", "INPUT", "SIGNAL"});
    cell.add_pin({"Q", "OUTPUT", "SIGNAL"});
    cell.add_pin({"Q_N", "OUTPUT", "SIGNAL"});
    cell.add_pin({"VDD", "INOUT", "POWER"});
    cell.add_pin({"VSS", "INOUT", "GROUND"});
    return drawn;
}

}  // namespace jetsam::cells
