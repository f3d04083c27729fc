#include <algorithm>
#include <stdexcept>
#include <string>

#include "cells/cells.h"
#include "cells/devices.h"

namespace jetsam::cells {

namespace {

using namespace slice;

// widths of the kit's sg13g2_buf_4: the first stage in two fingers, the output in four
inline constexpr Coord wn_first = 370;
inline constexpr Coord wp_first = 840;
inline constexpr Coord wn_out = 740;
inline constexpr Coord wp_out = 1120;

// 11.45 um of drawing rounded up to the site, as three of the kit's sg13g2_buf_4
inline constexpr int spinedrv_sites = 24;

// the macro's four Metal3 spines, one a site over a window of four sites, left to right
enum Spine { load_a, clk_spine, puf_b_spine, load_b, spine_count };

struct Plan {
    Coord cnt, gate_len, half_m1, m1_space;
    Coord pitch;        // contact column to gate
    Coord wall_to_pad;  // a wall beside a gate with a contacted pad
    Coord diffusion_end, island_break, edge_margin;
    Coord step;          // from the narrow first stage to the wide output stage, in their shared column
    Coord n_bottom, p_top;
    Coord landing_half;  // Via1's Metal1 pad with its ends either way, so a square
    Coord via_half;      // Via1's Metal1 pad across its sides
    Coord m2_pad_half;   // Via1's Metal2 pad across its sides
    Coord input_pad_height;

    Coord n_top(Coord w) const { return n_bottom + w; }
    Coord p_bottom(Coord w) const { return p_top - w; }
    // contact columns along a buffer from the input's supply column c0, in gate pitches, with a
    // pad's room before the first output wall c3
    Coord column(int k) const {
        static const int pitches[] = {0, 2, 4, 5, 7, 9, 11};
        return pitches[k] * pitch + (k >= 3 ? wall_to_pad : 0);
    }
};

Plan plan(const Drawer& d) {
    Plan p{};
    p.cnt = d.rule("Cnt.a");
    p.gate_len = d.rule("Gat.a");
    p.half_m1 = d.rule("M1.a") / 2;
    p.m1_space = d.rule("M1.b");
    p.pitch = p.cnt / 2 + d.rule("Cnt.f") + p.gate_len / 2;
    p.wall_to_pad = p.cnt / 2 + p.m1_space + p.cnt / 2;
    p.diffusion_end = p.cnt / 2 + d.rule("Cnt.c");
    p.island_break = 2 * p.diffusion_end + d.rule("Act.b");
    p.edge_margin = kit_activ_margin + p.diffusion_end;
    p.step = (d.rule("Act.c") - d.rule("Gat.d")) / 2;
    p.n_bottom = kit_tie_reach + d.rule("pSD.c1") + d.rule("pSD.j");
    p.p_top = psd_top - d.rule("pSD.i");
    p.landing_half = d.rule("V1.a") / 2 + d.rule("V1.c1");
    p.via_half = d.rule("V1.a") / 2 + d.rule("V1.c");
    p.m2_pad_half = std::max(d.rule("V1.a") / 2 + d.rule("M2.c"), d.rule("M2.a") / 2);
    // an input pad as wide as a Via1 landing and tall enough for Metal1's minimum area
    // (rule() scales by 1000, so an area comes in nm um)
    const Coord area_nm2 = d.rule("M1.d") * 1000;
    const Coord pad_width = 2 * p.landing_half;
    p.input_pad_height = 2 * tech::snap_up((area_nm2 + 2 * pad_width - 1) / (2 * pad_width));
    return p;
}

// One buffer, first stage and output stage in one diffusion, drawn along dir from the input's
// supply column c0:
//   c0 S | A | c1 N1 | A | c2 S | N1 (pad) | c3 OUT | N1 | c4 S | N1 | c5 OUT | N1 | c6 S
// The first stage is narrower, so the diffusion steps at c2, whose contacts span the first
// stage only. N1's pad sits on the first output gate, one pad's room from the c3 wall.
struct Buffer {
    Coord c[7];
    Coord g[6];
    Coord gap_low, gap_high;  // Metal1 between the output stage's stripes, M1.b clear
};

class Drawing {
public:
    Drawing(Drawer& d, const Plan& p) : d(d), p(p) {}

    Buffer devices(Coord x_c0, int dir) {
        Buffer b{};
        for (int k = 0; k < 7; ++k) b.c[k] = x_c0 + dir * p.column(k);
        for (int k = 0; k < 6; ++k) b.g[k] = b.c[k] + dir * p.pitch;

        const Coord first_end = b.c[0] - dir * p.diffusion_end;
        const Coord step_at = b.c[2] - dir * p.step;
        const Coord out_end = b.c[6] + dir * p.diffusion_end;
        d.activ(Rect::of(first_end, p.n_bottom, step_at, p.n_top(wn_first)));
        d.activ(Rect::of(first_end, p.p_bottom(wp_first), step_at, p.p_top));
        d.activ(Rect::of(step_at, p.n_bottom, out_end, p.n_top(wn_out)));
        d.activ(Rect::of(step_at, p.p_bottom(wp_out), out_end, p.p_top));

        const Coord endcap = d.rule("Gat.c");
        for (const Coord x : b.g) d.gate(x, p.n_bottom - endcap, p.p_top + endcap);

        // supplies
        for (const int k : {0, 2}) supply(b.c[k], wn_first, wp_first);
        for (const int k : {4, 6}) {
            const Stripes s = supply(b.c[k], wn_out, wp_out);
            b.gap_low = s.n.y1 + p.m1_space;
            b.gap_high = s.p.y0 - p.m1_space;
        }
        return b;
    }

    void wiring(const Buffer& b, Coord y, const std::string& in, const std::string& n1,
                const std::string& out) {
        wall(b.c[1], wn_first, wp_first, n1);
        for (const int k : {3, 5}) wall(b.c[k], wn_out, wp_out, out);

        // A: both first-stage gates, with the pad over c0, filled to the first gate so that no
        // notch is left beside it
        const Coord poly_pad = p.cnt + 2 * d.rule("Cnt.d");
        d.poly_h(std::min(b.c[0], b.g[1]), std::max(b.c[0], b.g[1]), y);
        d.poly(Rect::of(b.c[0], y - poly_pad / 2, b.g[0], y + poly_pad / 2));
        d.poly_contact(b.c[0], y, in);
        d.m1(Rect::centred({b.c[0], y}, 2 * p.landing_half, p.input_pad_height), in, true);

        // N1: the output gates, with the pad on the first
        d.poly_h(std::min(b.g[2], b.g[5]), std::max(b.g[2], b.g[5]), y);
        d.poly_contact(b.g[2], y, n1);
        d.m1_h(std::min(b.c[1], b.g[2]), std::max(b.c[1], b.g[2]), y, n1);

        // output walls joined
        d.m1_h(std::min(b.c[3], b.c[5]), std::max(b.c[3], b.c[5]), y, out);
    }

private:
    struct Stripes { Rect n, p; };

    Stripes supply(Coord x, Coord wn, Coord wp) {
        Stripes s{d.diff_contacts(x, p.n_bottom, p.n_top(wn), "VSS"),
                  d.diff_contacts(x, p.p_bottom(wp), p.p_top, "VDD")};
        d.m1(Rect::of(s.n.x0, 0, s.n.x1, s.n.y1), "VSS");
        d.m1(Rect::of(s.p.x0, s.p.y0, s.p.x1, height), "VDD");
        return s;
    }

    void wall(Coord x, Coord wn, Coord wp, const std::string& net) {
        d.diff_contacts(x, p.n_bottom, p.n_top(wn), net);
        d.diff_contacts(x, p.p_bottom(wp), p.p_top, net);
        d.m1_v(x, p.n_bottom, p.p_top, net);
    }

    Drawer& d;
    const Plan& p;
};

}  // namespace

// Three buffers, CLK -> CLK_SPINE, PUF_B -> PUF_B_SPINE and LOAD -> LOAD_SPINE, under the
// macro's spine channel. The window of four sites under the channel holds the outputs' Via1
// landings at the spines' x: CLK_SPINE on CLK's last output wall, PUF_B_SPINE on a tab from the
// PUF_B buffer to its right, and LOAD_SPINE (under LOAD_B) on a tab above it, which LOAD's
// buffer at the right end reaches on Metal2 over the PUF_B buffer. No Metal2 comes near a
// landing's column.
Drawn draw_spinedrv_4(const tech::RuleTable& rules) {
    Drawn drawn{geometry::Cell("jetsam_spinedrv_4"), io::LefOptions{}};
    geometry::Cell& cell = drawn.cell;
    Drawer d(cell, rules);
    const Plan p = plan(d);

    const Coord width = spinedrv_sites * site_width;
    slice_frame(d, width);

    // the spines sit at the sites' centres, so their pitch must hold Metal3's width and space
    // (the Mn rules, listed under Metal2)
    if (d.rule("M2.a") + d.rule("M2.b") > site_width)
        throw std::runtime_error("jetsam_spinedrv_4: the spines do not fit one a site");

    // window: as far left as CLK's buffer, ending on the CLK spine, allows
    const Coord c5_offset = p.column(5);
    const Coord lowest_clk = p.edge_margin + c5_offset - site_width / 2 - clk_spine * site_width;
    const Coord window = (lowest_clk + site_width - 1) / site_width * site_width;
    Coord spine[spine_count];
    for (int k = 0; k < spine_count; ++k) spine[k] = window + k * site_width + site_width / 2;

    // LOAD's Via1 beside its landing, its Metal2 pad M2.b from a landing's Metal2 pad either way
    const Coord x_load_via = spine[load_b] + p.landing_half + d.rule("M2.b") + p.m2_pad_half;

    Drawing draw(d, p);
    const Buffer clk = draw.devices(spine[clk_spine] - c5_offset, 1);
    const Coord puf_c5 = x_load_via + p.via_half + p.m1_space + p.half_m1;
    const Buffer puf = draw.devices(puf_c5 + c5_offset, -1);
    const Buffer load = draw.devices(puf.c[0] + p.island_break + p.column(6), -1);

    if (puf.c[6] - clk.c[6] < p.island_break)
        throw std::runtime_error("jetsam_spinedrv_4: the CLK and PUF_B buffers' diffusions are too close");
    if (load.c[0] + p.edge_margin > width)
        throw std::runtime_error("jetsam_spinedrv_4 does not fit in " + std::to_string(spinedrv_sites) +
                                 " sites");
    if (spine[puf_b_spine] - p.landing_half - p.m1_space < clk.c[5] + p.half_m1)
        throw std::runtime_error("jetsam_spinedrv_4: PUF_B_SPINE's landing is too close to CLK_SPINE's wall");

    // tracks in the gap between the output stripes: the buffers' own wiring in the middle, the
    // PUF_B tab at the bottom and the LOAD_SPINE landing at the top
    const Coord gap_low = std::max({clk.gap_low, puf.gap_low, load.gap_low});
    const Coord gap_high = std::min({clk.gap_high, puf.gap_high, load.gap_high});
    const Coord y_mid = tech::snap_down((gap_low + gap_high) / 2);
    const Coord y_puf = gap_low + p.landing_half;
    const Coord y_load = gap_high - p.landing_half;
    const Coord contact_clear = p.cnt / 2 + d.rule("Cnt.e");
    if (y_mid - contact_clear < p.n_top(wn_out) || y_mid + contact_clear > p.p_bottom(wp_out))
        throw std::runtime_error("jetsam_spinedrv_4: the gate pads do not fit between the rows");
    if (y_load - p.landing_half - p.m1_space < y_puf + p.half_m1)
        throw std::runtime_error("jetsam_spinedrv_4: the PUF_B tab and the LOAD_SPINE landing do not fit in the gap");

    draw.wiring(clk, y_mid, "CLK", "N1CLK", "CLK_SPINE");
    draw.wiring(puf, y_mid, "PUF_B", "N1PUF_B", "PUF_B_SPINE");
    draw.wiring(load, y_mid, "LOAD", "N1LOAD", "LOAD_SPINE");

    // landings
    const Coord landing = 2 * p.landing_half;
    d.m1(Rect::centred({spine[clk_spine], y_mid}, landing, landing), "CLK_SPINE", true);
    d.m1(Rect::centred({spine[puf_b_spine], y_puf}, landing, landing), "PUF_B_SPINE", true);
    d.m1_h(spine[puf_b_spine], puf.c[5], y_puf, "PUF_B_SPINE");
    d.m1(Rect::centred({spine[load_b], y_load}, landing, landing), "LOAD_SPINE", true);
    d.m1_h(spine[load_b], x_load_via, y_load, "LOAD_SPINE");

    // LOAD over the PUF_B buffer on Metal2, across the PMOS row's middle, clear of the gap
    // where the input pads take their Via1
    const Coord y_cross = p.p_bottom(wp_out / 2);
    d.via1(x_load_via, y_load, "LOAD_SPINE");
    d.m2_v(x_load_via, y_load, y_cross + p.m2_pad_half, "LOAD_SPINE");
    d.m2_h(x_load_via - p.m2_pad_half, load.c[5], y_cross, "LOAD_SPINE");
    d.via1(load.c[5], y_cross, "LOAD_SPINE", false, true);

    cell.add_pin({"CLK", "INPUT", "SIGNAL"});
    cell.add_pin({"PUF_B", "INPUT", "SIGNAL"});
    cell.add_pin({"LOAD", "INPUT", "SIGNAL"});
    cell.add_pin({"CLK_SPINE", "OUTPUT", "SIGNAL"});
    cell.add_pin({"PUF_B_SPINE", "OUTPUT", "SIGNAL"});
    cell.add_pin({"LOAD_SPINE", "OUTPUT", "SIGNAL"});
    cell.add_pin({"VDD", "INOUT", "POWER"});
    cell.add_pin({"VSS", "INOUT", "GROUND"});
    return drawn;
}

}  // namespace jetsam::cells
