#include <stdexcept>
#include <string>

#include "cells/cells.h"
#include "cells/devices.h"
#include "cells/flipflop.h"
#include "cells/logic.h"

namespace jetsam::cells {

namespace {

// 7.66 um of drawing rounded up to the site
inline constexpr int prbsfb_sites = 16;

}  // namespace

// PRBS feedback of bit 0: X = A ^ B as an AOI21 of A, B and N1 = NOR(A, B), then the load mux's
// stage with Y = PRBS ? X : SIN. The AOI21 sits at the left edge and the NOR between it and the
// mux, so that A, B and N1 leave the NOR leftwards on three levels of the channel. X crosses the
// NOR and the mux's LOADB wall on Metal2 to the mux's PD pad.
Drawn draw_prbsfb_1(const tech::RuleTable& rules) {
    using namespace slice;
    Drawn drawn{geometry::Cell("jetsam_prbsfb_1"), io::LefOptions{}};
    geometry::Cell& cell = drawn.cell;
    Drawer d(cell, rules);

    const Coord width = prbsfb_sites * site_width;
    slice_frame(d, width);
    const flop::Plan p = flop::plan(d, "jetsam_prbsfb_1");
    flop::Flop f(d, p);
    const logic::Levels l = logic::levels(p, d);
    const Coord wn = logic::wn_stack;
    const Coord wp = logic::wp_stack;
    const Coord de = p.diffusion_end;
    const Coord half_m1 = p.half_m1;
    const Coord m1_space = d.rule("M1.b");

    // channel levels of the XOR: N1 low, A above a via pad on the low level, B above A's pads,
    // and the AOI's q link above B's pads
    const Coord y_n1 = l.low;
    const Coord y_a = l.output;
    const Coord y_b = y_a + p.pad_half + m1_space + half_m1;
    const Coord y_q = y_b + p.pad_half + m1_space + half_m1;

    // ---- columns, left to right
    //   AOI21   VSS|q  B  n|VDD  A  X|q  N1  VSS|X
    //   NOR     VSS|VDD  A  N1|p1  B  VSS|N1
    Coord x = p.edge_margin;
    const Coord x_aoi_left = x;                  // VSS, q
    const Coord x_aoi_b = x += p.contact_to_gate;
    const Coord x_aoi_vdd = x += p.contact_to_gate;
    const Coord x_aoi_a = x += p.contact_to_gate;
    const Coord x_aoi_x = x += p.wall_to_via;    // X below, with its via; q above
    const Coord x_aoi_n1 = x += p.wall_to_via;
    const Coord x_aoi_right = x += p.contact_to_gate;  // VSS, X with its via on the high level
    const Coord x_nor_left = x += p.island_break;      // VSS, VDD
    const Coord x_nor_a = x += p.contact_to_gate;
    const Coord x_nor_n1 = x += p.contact_to_gate;     // N1 below, the PMOS stack's middle above
    const Coord x_nor_b = x += p.contact_to_gate;
    const Coord x_nor_right = x += p.wall_to_pad;      // VSS, N1
    const Coord x_mux = x += p.island_break;
    if (x_mux + logic::mux_span(p) > width)
        throw std::runtime_error("jetsam_prbsfb_1 does not fit in " + std::to_string(prbsfb_sites) +
                                 " sites");

    // ---- AOI21: X = !(A B + N1); NMOS A and B in series beside N1, PMOS A and B in parallel
    // in series with N1
    f.n_piece(x_aoi_left - de, x_aoi_right + de, wn);
    f.p_piece(x_aoi_left - de, x_aoi_right + de, wp);
    f.vss_stub(x_aoi_left, wn);
    const flop::Flop::Stripes q_left = f.contacts(x_aoi_left, wn, wp, "", "Q");
    f.full_gate(x_aoi_b);
    f.pad(x_aoi_b, y_b, "B");
    const flop::Flop::Stripes vdd = f.contacts(x_aoi_vdd, wn, wp, "", "VDD");
    d.m1(Rect::of(vdd.p.x0, vdd.p.y0, vdd.p.x1, height), "VDD");
    if (y_q + half_m1 + m1_space > vdd.p.y0)
        throw std::runtime_error("jetsam_prbsfb_1: the q link meets the AOI's VDD contacts");
    f.full_gate(x_aoi_a);
    f.pad(x_aoi_a, y_a, "A");
    const flop::Flop::Stripes middle = f.contacts(x_aoi_x, wn, wp, "X", "Q");
    f.via(x_aoi_x, l.low, "X");
    d.m1_v(x_aoi_x, middle.n.y0, l.low, "X");
    f.full_gate(x_aoi_n1);
    f.pad(x_aoi_n1, y_n1, "N1");
    f.vss_stub(x_aoi_right, wn);
    const flop::Flop::Stripes x_stripe = f.contacts(x_aoi_right, wn, wp, "", "X");
    f.via(x_aoi_right, l.high, "X");
    d.m1_v(x_aoi_right, l.high, x_stripe.p.y1, "X");
    // q joins the PMOS pair's far sides under the VDD contacts
    d.m1_h(x_aoi_left, x_aoi_x, y_q, "Q");
    d.m1_v(x_aoi_left, y_q - half_m1, q_left.p.y1, "Q");
    d.m1_v(x_aoi_x, y_q - half_m1, middle.p.y1, "Q");

    // ---- NOR: N1 = !(A + B)
    f.n_piece(x_nor_left - de, x_nor_right + de, wn);
    f.p_piece(x_nor_left - de, x_nor_right + de, wp);
    f.vss_stub(x_nor_left, wn);
    f.vdd_stub(x_nor_left, wp);
    f.full_gate(x_nor_a);
    f.pad(x_nor_a, y_a, "A");
    const flop::Flop::Stripes n1_low = f.contacts(x_nor_n1, wn, wp, "N1", "");
    d.m1_v(x_nor_n1, n1_low.n.y0, y_n1 + half_m1, "N1");
    f.full_gate(x_nor_b);
    f.pad(x_nor_b, y_b, "B");
    f.vss_stub(x_nor_right, wn);
    const flop::Flop::Stripes n1_high = f.contacts(x_nor_right, wn, wp, "", "N1");
    d.m1_v(x_nor_right, y_n1 - half_m1, n1_high.p.y1, "N1");

    // ---- the three runs from the NOR to the AOI, and the pins of A and B where they run
    // side by side clear of other pads
    d.m1_h(x_aoi_n1, x_nor_right, y_n1, "N1");
    d.m1_h(x_aoi_a, x_nor_a, y_a, "A");
    d.m1_h(x_aoi_b, x_nor_b, y_b, "B");
    d.m1(Rect::of(x_aoi_right - half_m1, y_a - p.via_half, x_nor_a + half_m1, y_a + p.via_half), "A", true);
    d.m1(Rect::of(x_aoi_x - half_m1, y_b - p.via_half, x_nor_left, y_b + p.via_half), "B", true);

    // ---- mux stage: Y = PRBS ? X : SIN, with X on Metal2 from the AOI to the PD pad
    const logic::Mux mux =
        logic::draw_mux(f, rules, x_mux, width, {"SIN", "X", "PRBS", "Y", "PRBSB", "M", false});
    f.via(mux.pd, mux.pd_y, "X");
    d.m2_v(x_aoi_x, l.low, l.high + p.m2_half, "X");
    d.m2_h(x_aoi_x - p.m2_half, mux.pd + p.m2_half, l.high, "X");

    cell.add_pin({"A", "INPUT", "SIGNAL"});
    cell.add_pin({"B", "INPUT", "SIGNAL"});
    cell.add_pin({"SIN", "INPUT", "SIGNAL"});
    cell.add_pin({"PRBS", "INPUT", "SIGNAL"});
    cell.add_pin({"Y", "OUTPUT", "SIGNAL"});
    cell.add_pin({"VDD", "INOUT", "POWER"});
    cell.add_pin({"VSS", "INOUT", "GROUND"});
    return drawn;
}

}  // namespace jetsam::cells
