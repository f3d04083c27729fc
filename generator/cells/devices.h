// device helpers: diffusion, gates, contacts, vias, wires and the slice frame
#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.h"
#include "tech/tech.h"

namespace jetsam::cells {

using geometry::Coord;
using geometry::Rect;

// sizes shared by every slice, in nm
namespace slice {
inline constexpr Coord site_width = 480;
inline constexpr Coord height = 3780;
inline constexpr Coord rail_width = 440;
// no cell Metal2 this close to the top or bottom edge (half a rail plus M2.e)
inline constexpr Coord m2_edge_clearance = 460;
// well and implant bands at the cell edges, read off the kit's sg13g2_stdcell GDS
inline constexpr Coord nwell_bottom = 1750;
inline constexpr Coord nwell_top = 4170;
inline constexpr Coord nwell_overhang = 240;
inline constexpr Coord psd_bottom = 1760;
inline constexpr Coord psd_top = 3600;
inline constexpr Coord psd_overhang = 70;
// the kit's cells also carry pSD along the VSS rail; a one-site kit cell between two slices
// without it keeps a piece under pSD.k, the minimum pSD area
inline constexpr Coord psd_rail_half = 180;
// tie strips of the kit's cells run under the rails up to this distance from the edge, and
// their other Activ keeps this far off the cell's sides
inline constexpr Coord kit_tie_reach = 150;
inline constexpr Coord kit_activ_margin = 110;
}  // namespace slice

class Drawer {
public:
    Drawer(geometry::Cell& cell, const tech::RuleTable& rules) : cell_(cell), rules_(rules) {}

    Coord rule(const char* name) const { return rules_.nm(name); }
    geometry::Cell& cell() { return cell_; }

    void activ(const Rect& r);
    void poly(const Rect& r);
    void nwell(const Rect& r);
    void psd(const Rect& r);
    void m1(const Rect& r, const std::string& net, bool pin = false);
    void m2(const Rect& r, const std::string& net);

    // gate of length Gat.a centred on x, from y0 to y1
    void gate(Coord x, Coord y0, Coord y1);
    // poly wires of width Gat.a
    void poly_h(Coord x0, Coord x1, Coord y);
    void poly_v(Coord x, Coord y0, Coord y1);

    // a column of contacts on diffusion spanning y0..y1 (the diffusion's extent), with the
    // Metal1 stripe over them; returns the stripe
    Rect diff_contacts(Coord x, Coord y0, Coord y1, const std::string& net);
    // contact on poly at (x, y) with its poly and Metal1 pads; returns the Metal1 pad
    Rect poly_contact(Coord x, Coord y, const std::string& net, bool m1_horizontal = false);
    // Via1 at (x, y) with its pads; returns the Metal2 pad
    Rect via1(Coord x, Coord y, const std::string& net, bool m1_horizontal = false,
              bool m2_horizontal = false);

    // wires of minimum width unless given; ends flush at the coordinates given
    void m1_h(Coord x0, Coord x1, Coord y, const std::string& net, Coord width = 0);
    void m1_v(Coord x, Coord y0, Coord y1, const std::string& net, Coord width = 0);
    void m2_h(Coord x0, Coord x1, Coord y, const std::string& net, Coord width = 0);
    void m2_v(Coord x, Coord y0, Coord y1, const std::string& net, Coord width = 0);

private:
    geometry::Cell& cell_;
    const tech::RuleTable& rules_;
};

// boundary, Metal1 rails with their pins, and the NWell and pSD bands of a row cell
void slice_frame(Drawer& drawer, Coord width);
// the same, with notches cut into the NWell band from its bottom edge, each given by its x range
// and its top; notches stay inside the cell, so abutment sees the plain band
struct WellNotch {
    Coord x0, x1, top;
};
void slice_frame(Drawer& drawer, Coord width, const std::vector<WellNotch>& nwell_notches);

}  // namespace jetsam::cells
