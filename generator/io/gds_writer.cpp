#include "io/gds_writer.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <limits>
#include <set>
#include <stdexcept>

#include "tech/tech.h"

namespace jetsam::io {

using geometry::Cell;
using geometry::Coord;
using geometry::Instance;
using geometry::Label;
using geometry::Layer;
using geometry::Library;
using geometry::Orientation;
using geometry::Point;
using geometry::Rect;
using Bytes = std::vector<std::uint8_t>;

namespace {

// record types
constexpr std::uint8_t HEADER = 0x00;
constexpr std::uint8_t BGNLIB = 0x01;
constexpr std::uint8_t LIBNAME = 0x02;
constexpr std::uint8_t UNITS = 0x03;
constexpr std::uint8_t ENDLIB = 0x04;
constexpr std::uint8_t BGNSTR = 0x05;
constexpr std::uint8_t STRNAME = 0x06;
constexpr std::uint8_t ENDSTR = 0x07;
constexpr std::uint8_t BOUNDARY = 0x08;
constexpr std::uint8_t PATH = 0x09;
constexpr std::uint8_t SREF = 0x0A;
constexpr std::uint8_t TEXT = 0x0C;
constexpr std::uint8_t LAYER = 0x0D;
constexpr std::uint8_t DATATYPE = 0x0E;
constexpr std::uint8_t WIDTH = 0x0F;
constexpr std::uint8_t XY = 0x10;
constexpr std::uint8_t ENDEL = 0x11;
constexpr std::uint8_t SNAME = 0x12;
constexpr std::uint8_t TEXTTYPE = 0x16;
constexpr std::uint8_t STRING = 0x19;
constexpr std::uint8_t STRANS = 0x1A;
constexpr std::uint8_t ANGLE = 0x1C;
constexpr std::uint8_t PATHTYPE = 0x21;

// data types
constexpr std::uint8_t NO_DATA = 0x00;
constexpr std::uint8_t BIT_ARRAY = 0x01;
constexpr std::uint8_t INT2 = 0x02;
constexpr std::uint8_t INT4 = 0x03;
constexpr std::uint8_t REAL8 = 0x05;
constexpr std::uint8_t ASCII = 0x06;

constexpr std::size_t max_payload = 65535 - 4;

void append(Bytes& out, const Bytes& more) { out.insert(out.end(), more.begin(), more.end()); }

void put_int2(Bytes& out, int value) {
    const auto bits = static_cast<std::uint16_t>(static_cast<std::int16_t>(value));
    out.push_back(static_cast<std::uint8_t>(bits >> 8));
    out.push_back(static_cast<std::uint8_t>(bits & 0xFF));
}

void put_int4(Bytes& out, Coord value) {
    if (value < std::numeric_limits<std::int32_t>::min() ||
        value > std::numeric_limits<std::int32_t>::max()) {
        throw std::runtime_error("coordinate " + std::to_string(value) +
                                 " nm does not fit a GDS 4-byte integer");
    }
    const auto bits = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
    for (int shift = 24; shift >= 0; shift -= 8) {
        out.push_back(static_cast<std::uint8_t>((bits >> shift) & 0xFF));
    }
}

Bytes int2_record(std::uint8_t type, int value) {
    if (value < 0 || value > 32767) {
        throw std::runtime_error("value " + std::to_string(value) + " out of range for a GDS " +
                                 "layer, datatype or type field");
    }
    Bytes payload;
    put_int2(payload, value);
    return gds_record(type, INT2, payload);
}

Bytes string_record(std::uint8_t type, const std::string& text) {
    Bytes payload(text.begin(), text.end());
    if (payload.size() % 2 != 0) payload.push_back(0);
    return gds_record(type, ASCII, payload);
}

Bytes xy_record(const std::vector<Point>& points) {
    Bytes payload;
    for (const Point& p : points) {
        put_int4(payload, p.x);
        put_int4(payload, p.y);
    }
    return gds_record(XY, INT4, payload);
}

Bytes layer_records(Layer layer, std::uint8_t purpose_type) {
    Bytes out = int2_record(LAYER, layer.number);
    append(out, int2_record(purpose_type, layer.datatype));
    return out;
}

Bytes empty_record(std::uint8_t type) { return gds_record(type, NO_DATA, {}); }

// modification and access time, fixed so the output is reproducible
Bytes zero_dates() { return Bytes(24, 0); }

Bytes encode_rect_on(Layer layer, const Rect& rect) { return encode_boundary(layer, rect); }

void check_name(const std::string& name, const char* what) {
    if (name.empty()) throw std::runtime_error(std::string("empty ") + what + " name");
    for (char c : name) {
        if (c < 0x21 || c > 0x7E) {
            throw std::runtime_error(std::string(what) + " name '" + name +
                                     "' holds a character that GDS cannot carry");
        }
    }
}

Bytes encode_cell(const Cell& cell) {
    Bytes out = gds_record(BGNSTR, INT2, zero_dates());
    append(out, string_record(STRNAME, cell.name()));

    // outline
    if (cell.boundary()) append(out, encode_rect_on(tech::layers::prBoundary, *cell.boundary()));

    // rectangles, pins doubled on their pin purpose
    std::set<std::string> labelled_nets;
    Bytes pin_labels;
    for (const auto& [layer, shapes] : cell.rects()) {
        for (const geometry::Shape& shape : shapes) {
            append(out, encode_rect_on(layer, shape.rect));
            if (!shape.pin) continue;

            const auto pin_layer = tech::pin_layer_of(layer);
            const auto text_layer = tech::text_layer_of(layer);
            if (!pin_layer || !text_layer) {
                throw std::runtime_error("cell '" + cell.name() + "' has a pin shape on layer " +
                                         std::to_string(layer.number) + "/" +
                                         std::to_string(layer.datatype) +
                                         ", which has no pin purpose");
            }
            if (shape.net.empty()) {
                throw std::runtime_error("cell '" + cell.name() + "' has a pin shape with no net");
            }
            append(out, encode_rect_on(*pin_layer, shape.rect));
            if (labelled_nets.insert(shape.net).second) {
                append(pin_labels, encode_label(Label{*text_layer, shape.net, shape.rect.centre()}));
            }
        }
    }

    for (const auto& [layer, paths] : cell.paths()) {
        for (const geometry::Path& path : paths) append(out, encode_path(layer, path));
    }
    for (const auto& [layer, polygons] : cell.polygons()) {
        for (const geometry::Polygon& polygon : polygons) append(out, encode_polygon(layer, polygon));
    }

    // labels
    for (const Label& label : cell.labels()) append(out, encode_label(label));
    append(out, pin_labels);

    for (const Instance& instance : cell.instances()) append(out, encode_reference(instance));

    append(out, empty_record(ENDSTR));
    return out;
}

Bytes encode_library(const Library& library) {
    check_name(library.name(), "library");
    std::set<std::string> names;
    for (const Cell& cell : library.cells()) {
        check_name(cell.name(), "cell");
        names.insert(cell.name());
    }
    for (const Cell& cell : library.cells()) {
        for (const Instance& instance : cell.instances()) {
            if (names.count(instance.cell) == 0) {
                throw std::runtime_error("cell '" + cell.name() + "' instantiates '" +
                                         instance.cell + "', which is not in library '" +
                                         library.name() + "'");
            }
        }
    }

    Bytes out;
    Bytes version;
    put_int2(version, 600);
    append(out, gds_record(HEADER, INT2, version));
    append(out, gds_record(BGNLIB, INT2, zero_dates()));
    append(out, string_record(LIBNAME, library.name()));

    // database unit in user units, then in metres
    Bytes units = gds_real8(library.database_unit_m() / (library.user_unit_um() * 1e-6));
    append(units, gds_real8(library.database_unit_m()));
    append(out, gds_record(UNITS, REAL8, units));

    for (const Cell& cell : library.cells()) append(out, encode_cell(cell));
    append(out, empty_record(ENDLIB));
    return out;
}

}  // namespace

Bytes gds_record(std::uint8_t type, std::uint8_t datatype, const Bytes& payload) {
    if (payload.size() > max_payload || payload.size() % 2 != 0) {
        throw std::runtime_error("GDS record of type " + std::to_string(type) + " has a payload of " +
                                 std::to_string(payload.size()) + " bytes");
    }
    Bytes out;
    out.reserve(payload.size() + 4);
    put_int2(out, static_cast<int>(payload.size() + 4));
    out.push_back(type);
    out.push_back(datatype);
    append(out, payload);
    return out;
}

// Scaling by 16 is exact in binary floating point and a double's 53 bits fit the 56-bit
// mantissa, so the encoding of any normal double is exact.
Bytes gds_real8(double value) {
    Bytes out(8, 0);
    if (value == 0.0) return out;
    if (!std::isfinite(value)) throw std::runtime_error("cannot encode a non-finite GDS real");

    const bool negative = value < 0;
    double magnitude = std::fabs(value);
    int exponent = 64;
    while (magnitude >= 1.0) {
        magnitude /= 16.0;
        ++exponent;
    }
    while (magnitude < 1.0 / 16.0) {
        magnitude *= 16.0;
        --exponent;
    }
    if (exponent < 0 || exponent > 127) {
        throw std::runtime_error("value out of range for a GDS real");
    }
    auto mantissa = static_cast<std::uint64_t>(std::ldexp(magnitude, 56));
    const std::uint64_t bits = (negative ? 0x8000000000000000ULL : 0) |
                               (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    for (int i = 0; i < 8; ++i) out[i] = static_cast<std::uint8_t>(bits >> (56 - 8 * i));
    return out;
}

Bytes encode_boundary(Layer layer, const Rect& rect) {
    Bytes out = empty_record(BOUNDARY);
    append(out, layer_records(layer, DATATYPE));
    append(out, xy_record({{rect.x0, rect.y0},
                           {rect.x1, rect.y0},
                           {rect.x1, rect.y1},
                           {rect.x0, rect.y1},
                           {rect.x0, rect.y0}}));
    append(out, empty_record(ENDEL));
    return out;
}

Bytes encode_polygon(Layer layer, const geometry::Polygon& polygon) {
    if (polygon.points.size() < 3) throw std::runtime_error("polygon with fewer than three points");
    if (polygon.points.size() > 8190) throw std::runtime_error("polygon with more than 8190 points");
    std::vector<Point> closed = polygon.points;
    closed.push_back(polygon.points.front());
    Bytes out = empty_record(BOUNDARY);
    append(out, layer_records(layer, DATATYPE));
    append(out, xy_record(closed));
    append(out, empty_record(ENDEL));
    return out;
}

Bytes encode_path(Layer layer, const geometry::Path& path) {
    if (path.points.size() < 2) throw std::runtime_error("path with fewer than two points");
    if (path.points.size() > 8191) throw std::runtime_error("path with more than 8191 points");
    Bytes out = empty_record(PATH);
    append(out, layer_records(layer, DATATYPE));
    append(out, int2_record(PATHTYPE, 0));
    Bytes width;
    put_int4(width, path.width);
    append(out, gds_record(WIDTH, INT4, width));
    append(out, xy_record(path.points));
    append(out, empty_record(ENDEL));
    return out;
}

// GDS mirrors about the x axis before rotating, which matches MX, MY (= MX R180),
// MXR90 (= MX R90) and MYR90 (= MX R270)
Bytes encode_reference(const Instance& instance) {
    check_name(instance.cell, "cell");
    bool reflected = false;
    double angle = 0;
    switch (instance.transform.orientation) {
    case Orientation::R0: break;
    case Orientation::R90: angle = 90; break;
    case Orientation::R180: angle = 180; break;
    case Orientation::R270: angle = 270; break;
    case Orientation::MX: reflected = true; break;
    case Orientation::MY: reflected = true; angle = 180; break;
    case Orientation::MXR90: reflected = true; angle = 90; break;
    case Orientation::MYR90: reflected = true; angle = 270; break;
    }

    Bytes out = empty_record(SREF);
    append(out, string_record(SNAME, instance.cell));
    if (reflected || angle != 0) {
        append(out, gds_record(STRANS, BIT_ARRAY, {static_cast<std::uint8_t>(reflected ? 0x80 : 0), 0}));
        if (angle != 0) append(out, gds_record(ANGLE, REAL8, gds_real8(angle)));
    }
    append(out, xy_record({instance.transform.offset}));
    append(out, empty_record(ENDEL));
    return out;
}

Bytes encode_label(const Label& label) {
    if (label.text.empty()) throw std::runtime_error("label with no text");
    if (label.text.size() > 512) throw std::runtime_error("label text longer than 512 characters");
    Bytes out = empty_record(TEXT);
    append(out, layer_records(label.layer, TEXTTYPE));
    append(out, xy_record({label.at}));
    append(out, string_record(STRING, label.text));
    append(out, empty_record(ENDEL));
    return out;
}

void write_gds(const Library& library, const std::string& path) {
    // encoding errors surface before any file is opened
    const Bytes data = encode_library(library);

    const std::string temporary = path + ".tmp";
    std::FILE* file = std::fopen(temporary.c_str(), "wb");
    if (file == nullptr) {
        throw std::runtime_error("cannot write GDS file '" + path + "': " + std::strerror(errno));
    }
    const bool written = std::fwrite(data.data(), 1, data.size(), file) == data.size();
    const int write_errno = errno;
    const bool closed = std::fclose(file) == 0;
    if (!written || !closed) {
        const int error = !written ? write_errno : errno;
        std::remove(temporary.c_str());
        throw std::runtime_error("cannot write GDS file '" + path + "': " + std::strerror(error));
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        const int error = errno;
        std::remove(temporary.c_str());
        throw std::runtime_error("cannot move GDS file into place at '" + path +
                                 "': " + std::strerror(error));
    }
}

}  // namespace jetsam::io
