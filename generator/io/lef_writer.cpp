#include "io/lef_writer.h"

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "tech/tech.h"

namespace jetsam::io {

using geometry::Cell;
using geometry::Coord;
using geometry::Layer;
using geometry::Library;
using geometry::Point;
using geometry::Rect;
using geometry::Transform;

namespace {

struct Outline {
    std::vector<Point> points;  // four corners for a rectangle, more for a polygon
    bool polygon = false;
};

using Shapes = std::map<Layer, std::vector<Outline>>;

bool is_routing(Layer layer) {
    return layer == tech::layers::Metal1 || layer == tech::layers::Metal2;
}

std::string um(Coord nm) {
    const Coord magnitude = nm < 0 ? -nm : nm;
    char text[48];
    std::snprintf(text, sizeof text, "%s%lld.%03lld", nm < 0 ? "-" : "",
                  static_cast<long long>(magnitude / 1000), static_cast<long long>(magnitude % 1000));
    return text;
}

Outline rect_outline(const Rect& rect) {
    return {{{rect.x0, rect.y0}, {rect.x1, rect.y1}}, false};
}

// Manhattan path segments become their own rectangles; a slanted segment is covered by its
// bounding box widened by the path width, which only over-states the obstruction.
std::vector<Rect> path_rects(const geometry::Path& path) {
    std::vector<Rect> rects;
    const Coord half = path.width / 2;
    for (std::size_t i = 1; i < path.points.size(); ++i) {
        const Point a = path.points[i - 1];
        const Point b = path.points[i];
        if (a.y == b.y) {
            rects.push_back(Rect::of(a.x, a.y - half, b.x, a.y + path.width - half));
        } else if (a.x == b.x) {
            rects.push_back(Rect::of(a.x - half, a.y, a.x + path.width - half, b.y));
        } else {
            rects.push_back(Rect::of(a.x, a.y, b.x, b.y).grown(half));
        }
    }
    return rects;
}

struct Abstract {
    std::map<std::string, Shapes> pins;
    Shapes obstructions;
    // other shapes of pin nets: dropped where a pin shape of their net covers them
    std::vector<std::pair<std::string, std::pair<geometry::Layer, Rect>>> pin_net_shapes;
};

// Shapes of instantiated cells join the parent's pin of the same net name where the parent has
// one, and are obstructions otherwise.
void collect(const Library& library, const Cell& cell, const Transform& transform, bool top,
             const std::set<std::string>& pin_names, Abstract& abstract, int depth) {
    if (depth > 64) {
        throw std::runtime_error("cell '" + cell.name() + "' is nested more than 64 levels deep");
    }

    for (const auto& [layer, shapes] : cell.rects()) {
        if (tech::lef_name_of(layer).empty()) continue;
        for (const geometry::Shape& shape : shapes) {
            const Outline outline = rect_outline(transform.apply(shape.rect));
            const bool joins_pin = shape.pin && pin_names.count(shape.net) != 0;
            if (shape.pin && top && !joins_pin) {
                throw std::runtime_error("cell '" + cell.name() + "' has a pin shape of net '" +
                                         shape.net + "', which is not among its pins");
            }
            if (joins_pin) {
                abstract.pins[shape.net][layer].push_back(outline);
            } else if (is_routing(layer) && pin_names.count(shape.net) != 0) {
                abstract.pin_net_shapes.push_back(
                    {shape.net, {layer, transform.apply(shape.rect)}});
            } else if (is_routing(layer)) {
                abstract.obstructions[layer].push_back(outline);
            }
        }
    }

    for (const auto& [layer, paths] : cell.paths()) {
        if (!is_routing(layer)) continue;
        for (const geometry::Path& path : paths) {
            for (const Rect& rect : path_rects(path)) {
                abstract.obstructions[layer].push_back(rect_outline(transform.apply(rect)));
            }
        }
    }

    for (const auto& [layer, polygons] : cell.polygons()) {
        if (!is_routing(layer)) continue;
        for (const geometry::Polygon& polygon : polygons) {
            Outline outline{{}, true};
            for (const Point& p : polygon.points) outline.points.push_back(transform.apply(p));
            abstract.obstructions[layer].push_back(outline);
        }
    }

    for (const geometry::Instance& instance : cell.instances()) {
        const Cell* child = library.find(instance.cell);
        if (child == nullptr) {
            throw std::runtime_error("cell '" + cell.name() + "' instantiates '" + instance.cell +
                                     "', which is not in library '" + library.name() + "'");
        }
        collect(library, *child, instance.transform.then(transform), false, pin_names, abstract,
                depth + 1);
    }
}

void write_shapes(std::ostringstream& out, const Shapes& shapes, const std::string& indent) {
    for (const auto& [layer, outlines] : shapes) {
        out << indent << "LAYER " << tech::lef_name_of(layer) << " ;\n";
        for (const Outline& outline : outlines) {
            if (outline.polygon) {
                out << indent << "  POLYGON";
                for (const Point& p : outline.points) out << ' ' << um(p.x) << ' ' << um(p.y);
                out << " ;\n";
            } else {
                const Rect rect = Rect::of(outline.points[0].x, outline.points[0].y,
                                           outline.points[1].x, outline.points[1].y);
                out << indent << "  RECT " << um(rect.x0) << ' ' << um(rect.y0) << ' '
                    << um(rect.x1) << ' ' << um(rect.y1) << " ;\n";
            }
        }
    }
}

}  // namespace

std::string lef_text(const Library& library, const Cell& cell, const LefOptions& options) {
    if (!cell.boundary()) {
        throw std::runtime_error("cell '" + cell.name() + "' has no boundary, so it has no LEF size");
    }
    const Rect outline = *cell.boundary();
    if (outline.x0 != 0 || outline.y0 != 0) {
        throw std::runtime_error("cell '" + cell.name() +
                                 "' has a boundary whose lower left corner is not at the origin");
    }

    std::set<std::string> pin_names;
    for (const geometry::PinInfo& pin : cell.pins()) {
        if (!pin_names.insert(pin.name).second) {
            throw std::runtime_error("cell '" + cell.name() + "' lists pin '" + pin.name + "' twice");
        }
    }
    Abstract abstract;
    collect(library, cell, Transform{}, true, pin_names, abstract, 0);
    for (const auto& [net, placed] : abstract.pin_net_shapes) {
        const auto& [layer, rect] = placed;
        bool covered = false;
        const auto pin = abstract.pins.find(net);
        if (pin != abstract.pins.end() && pin->second.count(layer) != 0) {
            for (const Outline& outline : pin->second.at(layer)) {
                if (outline.polygon || outline.points.size() != 2) continue;
                const Rect port = Rect::of(outline.points[0].x, outline.points[0].y,
                                           outline.points[1].x, outline.points[1].y);
                if (rect.x0 >= port.x0 && rect.y0 >= port.y0 && rect.x1 <= port.x1 &&
                    rect.y1 <= port.y1) {
                    covered = true;
                    break;
                }
            }
        }
        if (!covered) abstract.obstructions[layer].push_back(rect_outline(rect));
    }

    std::ostringstream out;
    out << "# written by jetsam-gen\n"
        << "VERSION 5.7 ;\n"
        << "BUSBITCHARS \"[]\" ;\n"
        << "DIVIDERCHAR \"/\" ;\n\n";

    out << "MACRO " << cell.name() << "\n"
        << "  CLASS " << options.cell_class << " ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << cell.name() << " 0 0 ;\n"
        << "  SIZE " << um(outline.width()) << " BY " << um(outline.height()) << " ;\n";
    if (!options.symmetry.empty()) out << "  SYMMETRY " << options.symmetry << " ;\n";
    if (!options.site.empty()) out << "  SITE " << options.site << " ;\n";

    // pins
    for (const geometry::PinInfo& pin : cell.pins()) {
        const auto found = abstract.pins.find(pin.name);
        if (found == abstract.pins.end()) {
            throw std::runtime_error("pin '" + pin.name + "' of cell '" + cell.name() +
                                     "' has no pin shape");
        }
        out << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << pin.direction << " ;\n"
            << "    USE " << pin.use << " ;\n"
            << "    PORT\n";
        write_shapes(out, found->second, "      ");
        out << "    END\n"
            << "  END " << pin.name << "\n";
    }

    // obstructions
    if (!abstract.obstructions.empty()) {
        out << "  OBS\n";
        write_shapes(out, abstract.obstructions, "    ");
        out << "  END\n";
    }

    out << "END " << cell.name() << "\n\n"
        << "END LIBRARY\n";
    return out.str();
}

void write_lef(const Library& library, const Cell& cell, const LefOptions& options,
               const std::string& path) {
    const std::string text = lef_text(library, cell, options);

    const std::string temporary = path + ".tmp";
    std::FILE* file = std::fopen(temporary.c_str(), "wb");
    if (file == nullptr) {
        throw std::runtime_error("cannot write LEF file '" + path + "': " + std::strerror(errno));
    }
    const bool written = std::fwrite(text.data(), 1, text.size(), file) == text.size();
    const int write_errno = errno;
    const bool closed = std::fclose(file) == 0;
    if (!written || !closed) {
        const int error = !written ? write_errno : errno;
        std::remove(temporary.c_str());
        throw std::runtime_error("cannot write LEF file '" + path + "': " + std::strerror(error));
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        const int error = errno;
        std::remove(temporary.c_str());
        throw std::runtime_error("cannot move LEF file into place at '" + path +
                                 "': " + std::strerror(error));
    }
}

}  // namespace jetsam::io
