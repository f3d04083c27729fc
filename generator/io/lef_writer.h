// LEF 5.7 abstract of a cell, from the same shapes as its GDS
#pragma once

#include <string>

#include "geometry/geometry.h"

namespace jetsam::io {

struct LefOptions {
    std::string cell_class = "CORE";   // CORE or BLOCK
    std::string site = "CoreSite";     // empty for a block
    std::string symmetry = "X Y";
};

// pins: every shape with pin = true on a routing layer, grouped by net, in the order of
// Cell::pins(); obstructions: every other routing-layer shape. Written via a temporary file.
std::string lef_text(const geometry::Library& library, const geometry::Cell& cell,
                     const LefOptions& options);
void write_lef(const geometry::Library& library, const geometry::Cell& cell,
               const LefOptions& options, const std::string& path);

}  // namespace jetsam::io
