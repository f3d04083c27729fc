#include "geometry/geometry.h"

#include <algorithm>
#include <array>
#include <stdexcept>

namespace jetsam::geometry {

namespace {

// orientation as the matrix [a b; c d] acting on the column (x, y)
struct Matrix {
    int a, b, c, d;
    bool operator==(const Matrix& other) const {
        return a == other.a && b == other.b && c == other.c && d == other.d;
    }
};

constexpr std::array<Orientation, 8> all_orientations = {
    Orientation::R0, Orientation::R90, Orientation::R180, Orientation::R270,
    Orientation::MX, Orientation::MY, Orientation::MXR90, Orientation::MYR90};

Matrix matrix_of(Orientation orientation) {
    switch (orientation) {
    case Orientation::R0: return {1, 0, 0, 1};
    case Orientation::R90: return {0, -1, 1, 0};
    case Orientation::R180: return {-1, 0, 0, -1};
    case Orientation::R270: return {0, 1, -1, 0};
    case Orientation::MX: return {1, 0, 0, -1};
    case Orientation::MY: return {-1, 0, 0, 1};
    case Orientation::MXR90: return {0, 1, 1, 0};
    case Orientation::MYR90: return {0, -1, -1, 0};
    }
    throw std::invalid_argument("unknown orientation");
}

Orientation orientation_of(const Matrix& matrix) {
    for (Orientation orientation : all_orientations) {
        if (matrix_of(orientation) == matrix) return orientation;
    }
    throw std::logic_error("matrix is not one of the eight orientations");
}

// outer * inner: inner acts first
Matrix product(const Matrix& outer, const Matrix& inner) {
    return {outer.a * inner.a + outer.b * inner.c, outer.a * inner.b + outer.b * inner.d,
            outer.c * inner.a + outer.d * inner.c, outer.c * inner.b + outer.d * inner.d};
}

}  // namespace

Rect Rect::of(Coord xa, Coord ya, Coord xb, Coord yb) {
    return {std::min(xa, xb), std::min(ya, yb), std::max(xa, xb), std::max(ya, yb)};
}

Rect Rect::centred(Point centre, Coord width, Coord height) {
    const Coord x0 = centre.x - width / 2;
    const Coord y0 = centre.y - height / 2;
    return of(x0, y0, x0 + width, y0 + height);
}

Rect Rect::united(const Rect& other) const {
    return {std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1),
            std::max(y1, other.y1)};
}

const char* name_of(Orientation orientation) {
    switch (orientation) {
    case Orientation::R0: return "R0";
    case Orientation::R90: return "R90";
    case Orientation::R180: return "R180";
    case Orientation::R270: return "R270";
    case Orientation::MX: return "MX";
    case Orientation::MY: return "MY";
    case Orientation::MXR90: return "MXR90";
    case Orientation::MYR90: return "MYR90";
    }
    return "?";
}

Point Transform::apply(Point p) const {
    const Matrix m = matrix_of(orientation);
    return {m.a * p.x + m.b * p.y + offset.x, m.c * p.x + m.d * p.y + offset.y};
}

Rect Transform::apply(const Rect& r) const {
    const Point a = apply(Point{r.x0, r.y0});
    const Point b = apply(Point{r.x1, r.y1});
    return Rect::of(a.x, a.y, b.x, b.y);
}

Transform Transform::then(const Transform& outer) const {
    Transform composed;
    composed.orientation =
        orientation_of(product(matrix_of(outer.orientation), matrix_of(orientation)));
    composed.offset = outer.apply(offset);
    return composed;
}

void Cell::add_rect(Layer layer, const Rect& rect, const std::string& net, bool pin) {
    rects_[layer].push_back(Shape{rect, net, pin});
}

void Cell::add_path(Layer layer, const Path& path) { paths_[layer].push_back(path); }

void Cell::add_polygon(Layer layer, const Polygon& polygon) {
    polygons_[layer].push_back(polygon);
}

void Cell::add_label(Layer layer, const std::string& text, Point at) {
    labels_.push_back(Label{layer, text, at});
}

void Cell::add_instance(const std::string& cell, const Transform& transform) {
    instances_.push_back(Instance{cell, transform});
}

// The declaration takes no library, so instances cannot be resolved here: only the cell's
// own rectangles are returned.
std::vector<Rect> Cell::rects_on(Layer layer) const {
    std::vector<Rect> found;
    const auto it = rects_.find(layer);
    if (it == rects_.end()) return found;
    for (const Shape& shape : it->second) found.push_back(shape.rect);
    return found;
}

Cell& Library::add(Cell cell) {
    if (find(cell.name()) != nullptr) {
        throw std::invalid_argument("library '" + name_ + "' already has a cell named '" +
                                    cell.name() + "'");
    }
    cells_.push_back(std::move(cell));
    return cells_.back();
}

const Cell* Library::find(const std::string& name) const {
    for (const Cell& cell : cells_) {
        if (cell.name() == name) return &cell;
    }
    return nullptr;
}

}  // namespace jetsam::geometry
