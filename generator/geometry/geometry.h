// geometry core: integer nanometre coordinates, shapes, transforms, cells, libraries
#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace jetsam::geometry {

using Coord = std::int64_t;  // nm; the GDS database unit is 1 nm, the user unit 1 um

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
    bool operator!=(const Point& other) const { return !(*this == other); }
};

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;  // always normalised: x0 <= x1, y0 <= y1

    static Rect of(Coord xa, Coord ya, Coord xb, Coord yb);  // any corner order
    static Rect centred(Point centre, Coord width, Coord height);
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Point centre() const { return {(x0 + x1) / 2, (y0 + y1) / 2}; }
    bool empty() const { return x0 >= x1 || y0 >= y1; }
    bool contains(Point p) const { return p.x >= x0 && p.x <= x1 && p.y >= y0 && p.y <= y1; }
    Rect grown(Coord dx, Coord dy) const { return of(x0 - dx, y0 - dy, x1 + dx, y1 + dy); }
    Rect grown(Coord d) const { return grown(d, d); }
    Rect united(const Rect& other) const;
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

struct Path {
    std::vector<Point> points;
    Coord width = 0;  // flush ends (GDS path type 0)
};

struct Polygon {
    std::vector<Point> points;  // closed implicitly, no repeated first point
};

struct Layer {
    int number = 0;
    int datatype = 0;
    bool operator<(const Layer& other) const {
        return number != other.number ? number < other.number : datatype < other.datatype;
    }
    bool operator==(const Layer& other) const {
        return number == other.number && datatype == other.datatype;
    }
};

// the eight orientations: rotations counter-clockwise; MX mirrors y (x axis), MY mirrors x (y axis);
// MXR90 is MX followed by R90, MYR90 is MY followed by R90 (LEF: N S W E FS FN FW FE)
enum class Orientation { R0, R90, R180, R270, MX, MY, MXR90, MYR90 };

const char* name_of(Orientation orientation);

struct Transform {
    Orientation orientation = Orientation::R0;
    Point offset;  // applied after the orientation

    Point apply(Point p) const;
    Rect apply(const Rect& r) const;
    // this transform applied first, then outer
    Transform then(const Transform& outer) const;
    bool operator==(const Transform& other) const {
        return orientation == other.orientation && offset == other.offset;
    }
};

struct Shape {
    Rect rect;
    std::string net;   // empty for no net; used by the LEF writer
    bool pin = false;  // drawn on the layer's pin purpose too and written as a LEF PIN port
};

struct Label {
    Layer layer;
    std::string text;
    Point at;
};

struct Instance {
    std::string cell;
    Transform transform;
};

struct PinInfo {
    std::string name;
    std::string direction;  // INPUT OUTPUT INOUT
    std::string use;        // SIGNAL POWER GROUND
};

class Cell {
public:
    explicit Cell(std::string name = "") : name_(std::move(name)) {}

    const std::string& name() const { return name_; }

    void add_rect(Layer layer, const Rect& rect, const std::string& net = "", bool pin = false);
    void add_path(Layer layer, const Path& path);
    void add_polygon(Layer layer, const Polygon& polygon);
    void add_label(Layer layer, const std::string& text, Point at);
    void add_instance(const std::string& cell, const Transform& transform);
    void add_pin(const PinInfo& pin) { pins_.push_back(pin); }

    // outline of the cell (prBoundary); set by the drawing routine
    void set_boundary(const Rect& rect) { boundary_ = rect; }
    const std::optional<Rect>& boundary() const { return boundary_; }

    const std::map<Layer, std::vector<Shape>>& rects() const { return rects_; }
    const std::map<Layer, std::vector<Path>>& paths() const { return paths_; }
    const std::map<Layer, std::vector<Polygon>>& polygons() const { return polygons_; }
    const std::vector<Label>& labels() const { return labels_; }
    const std::vector<Instance>& instances() const { return instances_; }
    const std::vector<PinInfo>& pins() const { return pins_; }

    // every rectangle on a layer, including those of instances (needs the library)
    std::vector<Rect> rects_on(Layer layer) const;

private:
    std::string name_;
    std::map<Layer, std::vector<Shape>> rects_;
    std::map<Layer, std::vector<Path>> paths_;
    std::map<Layer, std::vector<Polygon>> polygons_;
    std::vector<Label> labels_;
    std::vector<Instance> instances_;
    std::vector<PinInfo> pins_;
    std::optional<Rect> boundary_;
};

class Library {
public:
    explicit Library(std::string name = "jetsam") : name_(std::move(name)) {}
    const std::string& name() const { return name_; }
    Cell& add(Cell cell);                         // throws on a duplicate name
    const Cell* find(const std::string& name) const;
    const std::vector<Cell>& cells() const { return cells_; }
    double user_unit_um() const { return 1.0; }     // GDS user unit
    double database_unit_m() const { return 1e-9; } // GDS database unit

private:
    std::string name_;
    std::vector<Cell> cells_;
};

}  // namespace jetsam::geometry
