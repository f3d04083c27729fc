// Metal2 in the bands along a slice's top and bottom edges
#pragma once

#include <vector>

#include "geometry/geometry.h"

namespace jetsam::cells {

// Metal2 shapes of the cell that come within slice::m2_edge_clearance of its boundary's top or
// bottom edge, in drawing order; a polygon is given as its bounding box. Throws
// std::invalid_argument for a cell without a boundary, or with Metal2 paths or instances,
// because their extent is not resolved here.
std::vector<geometry::Shape> metal2_in_bands(const geometry::Cell& cell);

}  // namespace jetsam::cells
