#include <stdexcept>
#include <string>

#include "cells/cells.h"
#include "cells/devices.h"
#include "cells/flipflop.h"
#include "cells/logic.h"

namespace jetsam::cells {

namespace {

// 3.77 um of drawing rounded up to the site
inline constexpr int scanmux_sites = 8;

}  // namespace

// Load mux in front of each flip-flop: Y = LOAD ? PD : SI. PD's pad lies near the left edge, for
// a via stack from the macro's outer edge, LOAD on the low level left of the output wall, SI and
// Y against the right edge, next to the flip-flop's Q and D.
Drawn draw_scanmux_1(const tech::RuleTable& rules) {
    using namespace slice;
    Drawn drawn{geometry::Cell("jetsam_scanmux_1"), io::LefOptions{}};
    geometry::Cell& cell = drawn.cell;
    Drawer d(cell, rules);

    const Coord width = scanmux_sites * site_width;
    slice_frame(d, width);
    const flop::Plan p = flop::plan(d, "jetsam_scanmux_1");
    flop::Flop f(d, p);
    if (p.edge_margin + logic::mux_span(p) > width)
        throw std::runtime_error("jetsam_scanmux_1 does not fit in " + std::to_string(scanmux_sites) +
                                 " sites");

    logic::draw_mux(f, rules, p.edge_margin, width, {"SI", "PD", "LOAD", "Y", "LOADB", "M", true});

    cell.add_pin({"SI", "INPUT", "SIGNAL"});
    cell.add_pin({"PD", "INPUT", "SIGNAL"});
    cell.add_pin({"LOAD", "INPUT", "SIGNAL"});
    cell.add_pin({"Y", "OUTPUT", "SIGNAL"});
    cell.add_pin({"VDD", "INOUT", "POWER"});
    cell.add_pin({"VSS", "INOUT", "GROUND"});
    return drawn;
}

}  // namespace jetsam::cells
