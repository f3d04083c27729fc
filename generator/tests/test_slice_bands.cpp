#include <string>
#include <vector>

#include "cells/devices.h"
#include "cells/registry.h"
#include "cells/slice_bands.h"
#include "check.h"
#include "tech/tech.h"

using namespace jetsam;
using cells::slice::height;
using cells::slice::m2_edge_clearance;
using geometry::Coord;
using geometry::Rect;

namespace {

std::string listing(const std::vector<geometry::Shape>& shapes) {
    std::string text;
    for (const geometry::Shape& shape : shapes) {
        text += "\n  Metal2 " + check::text(shape.rect) + (shape.net.empty() ? "" : " " + shape.net);
    }
    return text;
}

void drawn_slices(const tech::RuleTable& rules) {
    CHECK_EQUAL(m2_edge_clearance, cells::slice::rail_width / 2 + rules.nm("M2.e"));
    CHECK(cells::registry().count("jetsam_tapcap") == 1);

    for (const auto& [name, draw] : cells::registry()) {
        try {
            const auto found = cells::metal2_in_bands(draw(rules).cell);
            check::record(found.empty(),
                          name + ": " + std::to_string(found.size()) + " Metal2 shapes within " +
                              std::to_string(m2_edge_clearance) +
                              " nm of the top or bottom edge" + listing(found),
                          __FILE__, __LINE__);
        } catch (const std::exception& error) {
            check::record(false, name + ": " + error.what(), __FILE__, __LINE__);
        }
    }
}

geometry::Cell frame(const char* name) {
    geometry::Cell cell(name);
    cell.set_boundary(Rect::of(0, 0, 960, height));
    cell.add_rect(tech::layers::Metal1, Rect::of(0, -220, 960, 220), "VSS", true);
    cell.add_rect(tech::layers::Metal1, Rect::of(0, height - 220, 960, height + 220), "VDD", true);
    return cell;
}

void band_edges() {
    const Coord low = m2_edge_clearance;
    const Coord high = height - m2_edge_clearance;

    // 1 nm into either band is found, exactly at the clearance is not
    geometry::Cell inside = frame("inside");
    inside.add_rect(tech::layers::Metal2, Rect::of(100, low - 1, 300, 2000), "A");
    inside.add_rect(tech::layers::Metal2, Rect::of(400, 1000, 600, high + 1), "B");
    inside.add_rect(tech::layers::Metal2, Rect::of(700, low, 900, high), "C");
    const auto found = cells::metal2_in_bands(inside);
    CHECK_EQUAL(found.size(), 2ul);
    if (found.size() == 2) {
        CHECK_EQUAL(found[0].rect, Rect::of(100, low - 1, 300, 2000));
        CHECK_EQUAL(found[0].net, std::string("A"));
        CHECK_EQUAL(found[1].rect, Rect::of(400, 1000, 600, high + 1));
        CHECK_EQUAL(found[1].net, std::string("B"));
    }

    geometry::Cell outside = frame("outside");
    outside.add_rect(tech::layers::Metal2, Rect::of(100, low, 300, 2000), "A");
    outside.add_rect(tech::layers::Metal2, Rect::of(400, 1000, 600, high), "B");
    CHECK(cells::metal2_in_bands(outside).empty());

    // Metal1 on the rails only
    CHECK(cells::metal2_in_bands(frame("bare")).empty());

    // the band is measured from the boundary, wherever it sits
    geometry::Cell raised("raised");
    raised.set_boundary(Rect::of(0, 1000, 960, 1000 + height));
    raised.add_rect(tech::layers::Metal2, Rect::of(100, 1000 + low, 300, 1000 + high));
    CHECK(cells::metal2_in_bands(raised).empty());
    raised.add_rect(tech::layers::Metal2, Rect::of(400, 1000 + low - 1, 600, 2000));
    CHECK_EQUAL(cells::metal2_in_bands(raised).size(), 1ul);

    // a polygon reaching into the top band counts by its extent
    geometry::Cell bent = frame("bent");
    bent.add_polygon(tech::layers::Metal2,
                     {{{100, 1000}, {300, 1000}, {300, high + 1}, {200, high + 1}, {200, 1200},
                       {100, 1200}}});
    const auto bent_found = cells::metal2_in_bands(bent);
    CHECK_EQUAL(bent_found.size(), 1ul);
    if (bent_found.size() == 1) CHECK_EQUAL(bent_found[0].rect, Rect::of(100, 1000, 300, high + 1));
}

void refusals() {
    geometry::Cell unbounded("unbounded");
    unbounded.add_rect(tech::layers::Metal2, Rect::of(100, 1000, 300, 2000));
    CHECK_THROWS(std::invalid_argument, cells::metal2_in_bands(unbounded));

    geometry::Cell routed = frame("routed");
    routed.add_path(tech::layers::Metal2, {{{100, 1000}, {100, 2000}}, 200});
    CHECK_THROWS(std::invalid_argument, cells::metal2_in_bands(routed));

    geometry::Cell placed = frame("placed");
    placed.add_instance("unit", {});
    CHECK_THROWS(std::invalid_argument, cells::metal2_in_bands(placed));

    geometry::Cell hollow = frame("hollow");
    hollow.add_polygon(tech::layers::Metal2, {});
    CHECK_THROWS(std::invalid_argument, cells::metal2_in_bands(hollow));
}

}  // namespace

int main() {
    return check::run("test_slice_bands", [] {
        drawn_slices(tech::RuleTable::load(JETSAM_RULES_FILE));
        band_edges();
        refusals();
    });
}
