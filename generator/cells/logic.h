// the static mux stage of jetsam_scanmux_1 and jetsam_prbsfb_1, on the flip-flops' rows
#pragma once

#include <string>

#include "cells/devices.h"
#include "cells/flipflop.h"

namespace jetsam::cells::logic {

// device widths; the output inverter drives a flip-flop's D (6.4 fF) and a few um of wire
inline constexpr Coord wn_select = 300;   // select inverter
inline constexpr Coord wp_select = 420;
inline constexpr Coord wn_stack = 420;    // clocked inverters, and the gates of the XOR
inline constexpr Coord wp_stack = 640;
inline constexpr Coord wn_output = 640;
inline constexpr Coord wp_output = 840;

// channel levels (Metal1 and pad centres) between the stack rows
struct Levels {
    Coord low;     // lowest gate pads, with or without a Via1
    Coord bend;    // poly bend that carries the select under the output wall
    Coord middle;  // gate pads just above the bend
    Coord high;    // highest gate pads
    Coord output;  // the clocked inverters' output run, clear of a Via1 pad on the low level
};
Levels levels(const flop::Plan& p, const Drawer& d);

// side of a square Metal1 pad at Metal1's minimum area
Coord min_area_side(const tech::RuleTable& rules);

struct MuxNets {
    std::string si, pd, load, y;  // pins, PD only when pd_pin is set
    std::string load_b, node;     // inner nets: the inverted select, the clocked inverters' output
    bool pd_pin = true;
};

// x of the columns, and where a Via1 may land on the PD pad
struct Mux {
    Coord load_b, select, supply_left, pd, gate_b, node, gate_c, si, supply_right, output, y;
    Coord pd_y;
};

// Y = LOAD ? PD : SI: the select inverter with its LOADB wall at x_left, the clocked inverter of
// PD (on while LOAD is high) and that of SI (on while LOAD is low) sharing the output wall, and
// the output inverter with its Y wall one edge margin from x_right. Only LOADB's hop over the
// output wall is on Metal2.
Mux draw_mux(flop::Flop& f, const tech::RuleTable& rules, Coord x_left, Coord x_right,
             const MuxNets& nets);

// least width from the LOADB wall to the cell's right edge
Coord mux_span(const flop::Plan& p);

}  // namespace jetsam::cells::logic
