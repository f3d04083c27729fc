// parts shared by the flip-flop slices: device sizes, the row and track plan, and the drawing
// routines of the clock inverters, the master latch, the write gate with the clocked feedback,
// and the output stages
#pragma once

#include <string>

#include "cells/devices.h"

namespace jetsam::cells::flop {

// device widths; the slave latch is kept weak so that E, with the bleeders of jetsam_pufdff_1,
// can pull S and T together within a 2 ns PUF_B pulse at 1.08 V (study/equaliser)
inline constexpr Coord wn_latch = 420;
inline constexpr Coord wp_latch = 420;
inline constexpr Coord wn_slave = 300;
inline constexpr Coord wp_slave = 300;
inline constexpr Coord wn_drive = 640;
inline constexpr Coord wp_drive = 840;

// routing sizes
inline constexpr Coord m1_pitch = 400;          // channel tracks over the latch devices
inline constexpr Coord drive_pad_margin = 40;   // pads over the drive devices, off their contacts
inline constexpr Coord pin_half_height = 250;   // pin pads in the channel
inline constexpr Coord clk_pin_half_height = 150;
inline constexpr Coord clk_pin_reach = 280;     // CLK pad, widened to Metal1's minimum area
inline constexpr Coord d_pin_tab = 200;         // D pin's tab left of its wall
inline constexpr Coord d_pin_tab_drop = 80;     // the tab's top, below CLKB's via beside it
inline constexpr Coord pad_reach = 200;         // gate pads with a via, widened to Metal1's minimum area
inline constexpr Coord pad_half_height = 160;
inline constexpr Coord row_overlap = 220;       // via pads reaching into a row over a gate
inline constexpr Coord bend_drop = 40;          // slave clock bend, below track 3
// gate-column trim: how far above the lowest place the CLKB fill of G1's column starts, below
// its via (study/powerup)
inline constexpr Coord clkb_column_trim = 0;
// CLKI's fill in G4's column above its PMOS pad
inline constexpr Coord g4_clki_fill = 170;
inline constexpr Coord g4_pad_reach = 80;       // CLKI's via pad beside G4's PMOS pad, for Metal1's minimum area

// rule-derived pitches, rows and tracks of a flip-flop slice
struct Plan {
    Coord cnt, gate_len, poly_pad, endcap, margin;
    Coord contact_to_gate;    // contact column to a gate
    Coord wall_to_pad;        // a gate with a contacted pad beside a Metal1 wall
    Coord wall_to_via;        // a gate with a Via1 pad beside a Metal1 wall
    Coord gate_to_pad;        // two gates, one with a pad, no contact between
    Coord pads_side_by_side;  // two gates with pads side by side
    Coord diffusion_end, island_break, edge_margin;
    Coord j_gap;              // a contact column to a poly contact in the diffusion gap beside it
    Coord via_half, via_end, m2_half, m2_pitch, half_m1, pad_half;
    Coord step;               // a step between a drive and a latch device, in their shared contact
    Coord n_bottom, p_top;    // NFETs sit on n_bottom, PFETs hang from p_top
    // channel tracks (Metal1 centres)
    Coord t1, t2, t3, t5, s_track, centre, t_track, w_low, w_high, w_mid;
    Coord bend_master, bend_slave, column_clki_top, column_top;

    Coord n_top(Coord w) const { return n_bottom + w; }
    Coord p_bottom(Coord w) const { return p_top - w; }
    // Metal2 tracks: seven at the Metal2 pitch, centred between the S and T crossovers
    Coord track(int k) const { return centre + k * m2_pitch; }
};

// the plan, or an error naming the cell when its Metal2 tracks leave the rail bands
Plan plan(const Drawer& d, const std::string& cell);

// device-level drawing on the plan
class Flop {
public:
    Flop(Drawer& d, const Plan& p) : d(d), p(p) {}
    Drawer& d;
    const Plan& p;

    void n_piece(Coord xa, Coord xb, Coord w);
    void p_piece(Coord xa, Coord xb, Coord w);
    struct Stripes { Rect n, p; };
    // contacts of one column on both rows; an empty net leaves that row out
    Stripes contacts(Coord xc, Coord wn, Coord wp, const std::string& n_net, const std::string& p_net);
    // supply stubs: stripe joined to its rail
    void vss_stub(Coord xc, Coord wn);
    void vdd_stub(Coord xc, Coord wp);
    // full-height wall on Metal1 between the two stripes
    void m1_wall(Coord xc, Coord wn, Coord wp, const std::string& net);
    // gates: NMOS part from below the row to y_top, PMOS part from y_bottom to above the row
    void n_gate(Coord xc, Coord wn, Coord y_top);
    void p_gate(Coord xc, Coord wp, Coord y_bottom);
    void full_gate(Coord xc);
    Rect pad(Coord xc, Coord yc, const std::string& net, bool horizontal = false);
    // Via1 with pads; vertical Metal1 endcaps unless told
    Rect via(Coord xc, Coord yc, const std::string& net, bool m1_h = false, bool m2_h = false);
};

// clock inverters CLKB = !CLK and CLKI = !CLKB, from the CLKI wall rightwards; CLKI leaves on
// tracks -2 and +3 from its wall, CLKB on track +1 from a via beside the CLK pad
struct Clocks { Coord clki, ci2, vss, ci1, clkb, clkb_via; };
Clocks draw_clocks(Flop& f, Coord x_clki);

// master latch, transparent while CLK is low, from the D wall to the MB wall; the diffusion
// stops half a step right of the MB wall, where the slave's starts
struct Master { Coord d, tgin, ma, mfc, mfm, vss, mi, mb; };
Master draw_master(Flop& f, Coord x_d);

// the write gate G1 from MB to S, the S wall, the clocked feedback G4 and I4's gate, and the
// supply stubs right of I4; the NMOS and PMOS diffusion from the MB wall to those stubs
struct Writer { Coord g1, s, g4, i4, vss, g4_clki; };
Writer draw_writer(Flop& f, const Master& m);

// CLKI and CLKB on Metal2 from the clock inverters over the master to G1 and G4: CLKI on track
// -2 to G1 and from track +3 down to track +2 to G4, CLKB from track +1 down to track 0 to G1.
// The steps sit beside the master's supply stubs, one pitch apart, with one pitch left free
// between CLKB's and CLKI's.
struct ClockSteps { Coord clkb, free, clki; };
ClockSteps draw_clock_runs(Flop& f, const Clocks& c, const Master& m, const Writer& w);

// first output stage: gate on a storage node, output n1 at the end of its diffusion, the NMOS
// and PMOS drains joined by the poly jumper J in the gap beyond, under the crossovers; n1 leaves
// on track -3. x_extra names a second NMOS drain column of n1 beyond J (0 for none). The
// diffusion runs from half a step past the supply column x_vss.
void draw_first_stage(Flop& f, Coord x_vss, Coord x_gate, Coord x_n1, Coord x_j, Coord x_extra,
                      const std::string& n1);

// output driver: wall, gate with its pad and via on the channel, Metal2 down to track -3, supply
// stubs and the pin; mirrored when the gate lies left of the wall. Its diffusion runs from the
// wall to x_end; vss_width is the width of the NMOS source column, where a narrower device
// beyond may share it.
void draw_driver(Flop& f, Coord x_wall, Coord x_gate, Coord x_vss, Coord x_end, Coord vss_width,
                 const std::string& n1, const std::string& out);

// n1's run on track -3 from the first stage's via to the driver's gate
void draw_n1_run(Flop& f, Coord x_n1, Coord x_driver_gate, const std::string& n1);

}  // namespace jetsam::cells::flop
