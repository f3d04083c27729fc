#include "cells/devices.h"

#include <algorithm>
#include <stdexcept>

namespace jetsam::cells {

namespace layers = tech::layers;

void Drawer::activ(const Rect& r) { cell_.add_rect(layers::Activ, r); }
void Drawer::poly(const Rect& r) { cell_.add_rect(layers::GatPoly, r); }
void Drawer::nwell(const Rect& r) { cell_.add_rect(layers::NWell, r); }
void Drawer::psd(const Rect& r) { cell_.add_rect(layers::pSD, r); }

void Drawer::m1(const Rect& r, const std::string& net, bool pin) {
    cell_.add_rect(layers::Metal1, r, net, pin);
}

void Drawer::m2(const Rect& r, const std::string& net) { cell_.add_rect(layers::Metal2, r, net); }

void Drawer::gate(Coord x, Coord y0, Coord y1) {
    const Coord half = rule("Gat.a") / 2;
    poly(Rect::of(x - half, y0, x + half, y1));
}

void Drawer::poly_h(Coord x0, Coord x1, Coord y) {
    const Coord half = rule("Gat.a") / 2;
    poly(Rect::of(x0, y - half, x1, y + half));
}

void Drawer::poly_v(Coord x, Coord y0, Coord y1) { gate(x, y0, y1); }

Rect Drawer::diff_contacts(Coord x, Coord y0, Coord y1, const std::string& net) {
    const Coord size = rule("Cnt.a");
    const Coord space = rule("Cnt.b");
    const Coord enclosure = rule("Cnt.c");
    const Coord endcap = rule("M1.c1");

    const Coord room = (y1 - y0) - 2 * enclosure;
    const int count = std::max<int>(1, static_cast<int>((room - size) / (size + space)) + 1);
    const Coord span = count * size + (count - 1) * space;
    const Coord first = (y0 + y1 - span) / 2;
    for (int i = 0; i < count; ++i) {
        const Coord bottom = first + i * (size + space);
        cell_.add_rect(layers::Cont, Rect::of(x - size / 2, bottom, x + size / 2, bottom + size));
    }
    const Rect stripe = Rect::of(x - size / 2, first - endcap, x + size / 2, first + span + endcap);
    m1(stripe, net);
    return stripe;
}

Rect Drawer::poly_contact(Coord x, Coord y, const std::string& net, bool m1_horizontal) {
    const Coord size = rule("Cnt.a");
    const Coord poly_enclosure = rule("Cnt.d");
    const Coord endcap = rule("M1.c1");

    const Rect cut = Rect::centred({x, y}, size, size);
    cell_.add_rect(layers::Cont, cut);
    poly(cut.grown(poly_enclosure));
    const Rect pad = m1_horizontal ? cut.grown(endcap, 0) : cut.grown(0, endcap);
    m1(pad, net);
    return pad;
}

Rect Drawer::via1(Coord x, Coord y, const std::string& net, bool m1_horizontal, bool m2_horizontal) {
    const Coord size = rule("V1.a");
    const Coord m1_side = rule("V1.c");
    const Coord m1_end = rule("V1.c1");
    const Coord m2_side = rule("M2.c");
    const Coord m2_end = rule("M2.c1");

    const Rect cut = Rect::centred({x, y}, size, size);
    cell_.add_rect(layers::Via1, cut);
    m1(m1_horizontal ? cut.grown(m1_end, m1_side) : cut.grown(m1_side, m1_end), net);
    // Metal2 pads keep the minimum Metal2 width
    const Coord m2_half = std::max(size / 2 + m2_side, rule("M2.a") / 2);
    const Rect pad = m2_horizontal ? Rect::centred({x, y}, size + 2 * m2_end, 2 * m2_half)
                                   : Rect::centred({x, y}, 2 * m2_half, size + 2 * m2_end);
    m2(pad, net);
    return pad;
}

void Drawer::m1_h(Coord x0, Coord x1, Coord y, const std::string& net, Coord width) {
    const Coord w = width > 0 ? width : rule("M1.a");
    m1(Rect::of(x0, y - w / 2, x1, y + w / 2), net);
}

void Drawer::m1_v(Coord x, Coord y0, Coord y1, const std::string& net, Coord width) {
    const Coord w = width > 0 ? width : rule("M1.a");
    m1(Rect::of(x - w / 2, y0, x + w / 2, y1), net);
}

void Drawer::m2_h(Coord x0, Coord x1, Coord y, const std::string& net, Coord width) {
    const Coord w = width > 0 ? width : rule("M2.a");
    m2(Rect::of(x0, y - w / 2, x1, y + w / 2), net);
}

void Drawer::m2_v(Coord x, Coord y0, Coord y1, const std::string& net, Coord width) {
    const Coord w = width > 0 ? width : rule("M2.a");
    m2(Rect::of(x - w / 2, y0, x + w / 2, y1), net);
}

void slice_frame(Drawer& drawer, Coord width) { slice_frame(drawer, width, {}); }

void slice_frame(Drawer& drawer, Coord width, const std::vector<WellNotch>& nwell_notches) {
    using namespace slice;
    geometry::Cell& cell = drawer.cell();
    cell.set_boundary(Rect::of(0, 0, width, height));

    // rails
    drawer.m1(Rect::of(0, -rail_width / 2, width, rail_width / 2), "VSS", true);
    drawer.m1(Rect::of(0, height - rail_width / 2, width, height + rail_width / 2), "VDD", true);

    // wells and implants
    // the band in pieces between the notches, and above each notch
    std::vector<WellNotch> notches = nwell_notches;
    std::sort(notches.begin(), notches.end(), [](const WellNotch& a, const WellNotch& b) { return a.x0 < b.x0; });
    Coord x = -nwell_overhang;
    for (const WellNotch& notch : notches) {
        if (notch.x0 <= x || notch.x1 >= width || notch.top <= nwell_bottom ||
            nwell_top - notch.top < drawer.rule("NW.a"))
            throw std::runtime_error("NWell notch outside the band or too tall");
        drawer.nwell(Rect::of(x, nwell_bottom, notch.x0, nwell_top));
        drawer.nwell(Rect::of(notch.x0, notch.top, notch.x1, nwell_top));
        x = notch.x1;
    }
    drawer.nwell(Rect::of(x, nwell_bottom, width + nwell_overhang, nwell_top));
    drawer.psd(Rect::of(-psd_overhang, psd_bottom, width + psd_overhang, psd_top));
    drawer.psd(Rect::of(-psd_overhang, -psd_rail_half, width + psd_overhang, psd_rail_half));
}

}  // namespace jetsam::cells
