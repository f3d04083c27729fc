#include <stdexcept>
#include <string>

#include "cells/cells.h"
#include "cells/devices.h"
#include "cells/flipflop.h"

namespace jetsam::cells {

namespace {

using namespace flop;

// 11.53 um of drawing rounded up to the site
inline constexpr int dff_sites = 25;

}  // namespace

// The conventional baseline of jetsam_pufdff_1, drawn from the same routines: the output drivers
// at the edges, the clock inverters, the master latch, the write gate G1 and the clocked feedback
// G4 with I4, then the first output stages on either side of the axis and I3 driving T directly.
// No NOR, equaliser, G3, G1d or dummy clocks.
Drawn draw_dff_1(const tech::RuleTable& rules) {
    using namespace slice;
    Drawn drawn{geometry::Cell("jetsam_dff_1"), io::LefOptions{}};
    geometry::Cell& cell = drawn.cell;
    Drawer d(cell, rules);

    const Coord width = dff_sites * site_width;
    slice_frame(d, width);
    const Plan p = plan(d, "jetsam_dff_1");
    Flop f(d, p);
    const Coord de = p.diffusion_end;

    // Metal2 tracks, centred between the S and T crossovers as in jetsam_pufdff_1
    //   track   over the master        over the slave
    //   +3      CLKI                   -
    //   +2      -                      CLKI to G4's PMOS gate
    //   +1      CLKB                   -
    //    0      -                      CLKB to G1's PMOS gate
    //   -1      free over the D pin    -
    //   -2      CLKI                   CLKI to G1's NMOS gate
    //   -3      n1T                    n1T, n1S

    // ---- left to right: second stage of Q, clock inverters, master, write gate and feedback
    const Coord x_q = p.edge_margin;
    Coord x = x_q;
    const Coord x_q2 = x += p.wall_to_via;       // second stage of Q, gate n1T
    const Coord x_vss_a = x += p.contact_to_gate;
    draw_driver(f, x_q, x_q2, x_vss_a, x_vss_a + de, wn_drive, "N1T", "Q");
    const Clocks clocks = draw_clocks(f, x_vss_a + p.island_break);
    const Master master = draw_master(f, clocks.clkb + p.island_break);
    const Writer writer = draw_writer(f, master);
    draw_clock_runs(f, clocks, master, writer);

    // ---- first stages either side of the axis; their jumpers J sit side by side on it
    x = writer.vss;
    const Coord x_o1t = x += p.contact_to_gate;  // first stage on T
    const Coord x_n1t = x += p.contact_to_gate;
    const Coord x_j = x += p.j_gap;
    const Coord axis = x_j + p.pads_side_by_side / 2;
    auto mirror = [&](Coord left) { return 2 * axis - left; };
    const Coord x_n1s = mirror(x_n1t);
    const Coord x_o1s = mirror(x_o1t);            // first stage on S
    const Coord x_js = mirror(x_j);
    const Coord x_vss_e = mirror(writer.vss);
    const Coord x_i3 = mirror(writer.i4);         // I3, gate S
    const Coord x_t = x_i3 + p.wall_to_pad;       // T wall, I3's drain
    const Coord x_vss_f = x_t + p.island_break;
    const Coord x_qn2 = x_vss_f + p.contact_to_gate;  // second stage of Q_N, gate n1S
    const Coord x_qn = x_qn2 + p.wall_to_via;     // Q_N wall
    if (x_qn + p.edge_margin > width)
        throw std::runtime_error("jetsam_dff_1 does not fit in " + std::to_string(dff_sites) + " sites");

    draw_first_stage(f, writer.vss, x_o1t, x_n1t, x_j, 0, "N1T");
    draw_first_stage(f, x_vss_e, x_o1s, x_n1s, x_js, 0, "N1S");
    draw_n1_run(f, x_n1t, x_q2, "N1T");
    draw_n1_run(f, x_n1s, x_qn2, "N1S");

    // ---- I3 and the T wall
    f.n_piece(x_vss_e + p.step, x_t + de, wn_slave);
    f.p_piece(x_vss_e + p.step, x_t + de, wp_slave);
    f.vss_stub(x_vss_e, wn_slave);
    f.vdd_stub(x_vss_e, wp_slave);
    f.full_gate(x_i3);
    f.m1_wall(x_t, wn_slave, wp_slave, "T");

    // ---- crossovers: S below the centre to its first stage and I3, T above it to its first
    // stage and I4. I3's pad stands upright, clear of the T wall beside it.
    f.pad(x_o1s, p.s_track, "S", true);
    f.pad(x_i3, p.s_track, "S");
    d.m1_h(writer.s, x_i3, p.s_track, "S");
    f.pad(x_o1t, p.t_track, "T", true);
    f.pad(writer.i4, p.t_track, "T", true);
    d.m1_h(writer.i4, x_t, p.t_track, "T");

    // ---- second stage of Q_N
    draw_driver(f, x_qn, x_qn2, x_vss_f, x_vss_f - de, wn_drive, "N1S", "Q_N");

    cell.add_pin({"D", "INPUT", "SIGNAL"});
    cell.add_pin({"CLK", "INPUT", "SIGNAL"});
    cell.add_pin({"Q", "OUTPUT", "SIGNAL"});
    cell.add_pin({"Q_N", "OUTPUT", "SIGNAL"});
    cell.add_pin({"VDD", "INOUT", "POWER"});
    cell.add_pin({"VSS", "INOUT", "GROUND"});
    return drawn;
}

}  // namespace jetsam::cells
