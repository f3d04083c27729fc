#include "cells/slice_bands.h"

#include <algorithm>
#include <iterator>
#include <stdexcept>

#include "cells/devices.h"
#include "tech/tech.h"

namespace jetsam::cells {

namespace {

Rect bounding_box(const geometry::Polygon& polygon) {
    const geometry::Point first = polygon.points.front();
    Rect box{first.x, first.y, first.x, first.y};
    for (const geometry::Point& p : polygon.points) {
        box = box.united(Rect{p.x, p.y, p.x, p.y});
    }
    return box;
}

}  // namespace

std::vector<geometry::Shape> metal2_in_bands(const geometry::Cell& cell) {
    const auto metal2 = tech::layers::Metal2;
    if (!cell.boundary()) {
        throw std::invalid_argument("cell '" + cell.name() + "' has no boundary");
    }
    if (cell.paths().count(metal2) != 0) {
        throw std::invalid_argument("cell '" + cell.name() + "' has Metal2 paths");
    }
    if (!cell.instances().empty()) {
        throw std::invalid_argument("cell '" + cell.name() + "' has instances");
    }

    const Coord bottom = cell.boundary()->y0 + slice::m2_edge_clearance;
    const Coord top = cell.boundary()->y1 - slice::m2_edge_clearance;
    const auto in_band = [&](const Rect& r) { return r.y0 < bottom || r.y1 > top; };

    std::vector<geometry::Shape> found;
    if (const auto rects = cell.rects().find(metal2); rects != cell.rects().end()) {
        std::copy_if(rects->second.begin(), rects->second.end(), std::back_inserter(found),
                     [&](const geometry::Shape& shape) { return in_band(shape.rect); });
    }
    if (const auto polygons = cell.polygons().find(metal2); polygons != cell.polygons().end()) {
        for (const geometry::Polygon& polygon : polygons->second) {
            if (polygon.points.empty()) {
                throw std::invalid_argument("cell '" + cell.name() + "' has an empty Metal2 polygon");
            }
            const Rect box = bounding_box(polygon);
            if (in_band(box)) found.push_back({box, "", false});
        }
    }
    return found;
}

}  // namespace jetsam::cells
