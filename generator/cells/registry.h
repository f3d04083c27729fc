// the cells that jetsam-gen can draw
#pragma once

#include <functional>
#include <map>
#include <string>

#include "geometry/geometry.h"
#include "io/lef_writer.h"
#include "tech/tech.h"

namespace jetsam::cells {

struct Drawn {
    geometry::Cell cell;
    io::LefOptions lef;
};

using DrawFunction = std::function<Drawn(const tech::RuleTable&)>;

// name -> drawing routine, in library order
const std::map<std::string, DrawFunction>& registry();

}  // namespace jetsam::cells
