// SG13G2 layer numbers (read off the kit's sg13g2.map) and the rule table
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>

#include "geometry/geometry.h"

namespace jetsam::tech {

using geometry::Coord;
using geometry::Layer;

namespace layers {
inline constexpr Layer Activ{1, 0};
inline constexpr Layer GatPoly{5, 0};
inline constexpr Layer Cont{6, 0};
inline constexpr Layer nSD{7, 0};
inline constexpr Layer Metal1{8, 0};
inline constexpr Layer Metal1Pin{8, 2};
inline constexpr Layer Metal1Text{8, 25};
inline constexpr Layer Metal2{10, 0};
inline constexpr Layer Metal2Pin{10, 2};
inline constexpr Layer Metal2Text{10, 25};
inline constexpr Layer pSD{14, 0};
inline constexpr Layer Via1{19, 0};
inline constexpr Layer NWell{31, 0};
inline constexpr Layer prBoundary{189, 4};
}  // namespace layers

// pin purpose and text purpose of a drawing layer (Metal1 -> 8/2 and 8/25), or nullopt
std::optional<Layer> pin_layer_of(Layer drawing);
std::optional<Layer> text_layer_of(Layer drawing);
// LEF layer name of a routing or cut layer ("Metal1", "Via1"), or "" for others
std::string lef_name_of(Layer drawing);

class MissingRule : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// rule table: name (kit spelling, "Cnt.a") -> value in um, loaded from a text file of
// lines "NAME VALUE SECTION..." ('#' starts a comment)
class RuleTable {
public:
    static RuleTable load(const std::string& path);  // throws std::runtime_error
    double um(const std::string& name) const;         // throws MissingRule
    Coord nm(const std::string& name) const;          // value in nm, rounded
    const std::map<std::string, double>& all() const { return values_; }
    const std::string& section(const std::string& name) const;

private:
    std::map<std::string, double> values_;
    std::map<std::string, std::string> sections_;
};

// the kit's manufacturing grid, 5 nm
inline constexpr Coord grid_nm = 5;
Coord snap_up(Coord value);    // next multiple of the grid at or above
Coord snap_down(Coord value);

}  // namespace jetsam::tech
