#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <unistd.h>

#include "check.h"
#include "io/gds_writer.h"
#include "tech/tech.h"

using namespace jetsam;
using Bytes = std::vector<std::uint8_t>;

namespace {

Bytes concat(std::initializer_list<Bytes> parts) {
    Bytes out;
    for (const Bytes& part : parts) out.insert(out.end(), part.begin(), part.end());
    return out;
}

const Bytes endel = {0x00, 0x04, 0x11, 0x00};

void reals() {
    CHECK_EQUAL(io::gds_real8(1e-3), (Bytes{0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0}));
    CHECK_EQUAL(io::gds_real8(1e-9), (Bytes{0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54}));
    CHECK_EQUAL(io::gds_real8(1.0), (Bytes{0x41, 0x10, 0, 0, 0, 0, 0, 0}));
    CHECK_EQUAL(io::gds_real8(0.5), (Bytes{0x40, 0x80, 0, 0, 0, 0, 0, 0}));
    CHECK_EQUAL(io::gds_real8(-1.0), (Bytes{0xC1, 0x10, 0, 0, 0, 0, 0, 0}));
    CHECK_EQUAL(io::gds_real8(0.0), (Bytes{0, 0, 0, 0, 0, 0, 0, 0}));
    CHECK_EQUAL(io::gds_real8(90.0), (Bytes{0x42, 0x5A, 0, 0, 0, 0, 0, 0}));
}

void record() {
    CHECK_EQUAL(io::gds_record(0x0D, 0x02, {0x00, 0x08}), (Bytes{0x00, 0x06, 0x0D, 0x02, 0x00, 0x08}));
    CHECK_EQUAL(io::gds_record(0x11, 0x00, {}), endel);
    CHECK_THROWS(std::runtime_error, io::gds_record(0x19, 0x06, {0x41}));
}

void boundary() {
    const Bytes expected = concat({
        {0x00, 0x04, 0x08, 0x00},                    // BOUNDARY
        {0x00, 0x06, 0x0D, 0x02, 0x00, 0x08},        // LAYER 8
        {0x00, 0x06, 0x0E, 0x02, 0x00, 0x00},        // DATATYPE 0
        {0x00, 0x2C, 0x10, 0x03,                     // XY, five points
         0x00, 0x00, 0x00, 0x00, 0xFF, 0xFF, 0xFF, 0x24,
         0x00, 0x00, 0x03, 0xC0, 0xFF, 0xFF, 0xFF, 0x24,
         0x00, 0x00, 0x03, 0xC0, 0x00, 0x00, 0x00, 0xDC,
         0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0xDC,
         0x00, 0x00, 0x00, 0x00, 0xFF, 0xFF, 0xFF, 0x24},
        endel,
    });
    CHECK_EQUAL(io::encode_boundary(tech::layers::Metal1, geometry::Rect::of(0, -220, 960, 220)),
                expected);
}

void path() {
    geometry::Path path;
    path.width = 200;
    path.points = {{0, 100}, {500, 100}, {500, -300}};
    const Bytes expected = concat({
        {0x00, 0x04, 0x09, 0x00},                    // PATH
        {0x00, 0x06, 0x0D, 0x02, 0x00, 0x0A},        // LAYER 10
        {0x00, 0x06, 0x0E, 0x02, 0x00, 0x00},        // DATATYPE 0
        {0x00, 0x06, 0x21, 0x02, 0x00, 0x00},        // PATHTYPE 0
        {0x00, 0x08, 0x0F, 0x03, 0x00, 0x00, 0x00, 0xC8},  // WIDTH 200
        {0x00, 0x1C, 0x10, 0x03,                     // XY, three points
         0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x64,
         0x00, 0x00, 0x01, 0xF4, 0x00, 0x00, 0x00, 0x64,
         0x00, 0x00, 0x01, 0xF4, 0xFF, 0xFF, 0xFE, 0xD4},
        endel,
    });
    CHECK_EQUAL(io::encode_path(tech::layers::Metal2, path), expected);
}

void reference() {
    const geometry::Instance mirrored{"jetsam_tapcap",
                                      {geometry::Orientation::MXR90, {1000, -2000}}};
    const Bytes sname = {0x00, 0x12, 0x12, 0x06, 'j', 'e', 't', 's', 'a', 'm', '_',
                         't', 'a', 'p', 'c', 'a', 'p', 0x00};
    const Bytes expected = concat({
        {0x00, 0x04, 0x0A, 0x00},                    // SREF
        sname,
        {0x00, 0x06, 0x1A, 0x01, 0x80, 0x00},        // STRANS, reflected
        {0x00, 0x0C, 0x1C, 0x05, 0x42, 0x5A, 0, 0, 0, 0, 0, 0},  // ANGLE 90
        {0x00, 0x0C, 0x10, 0x03, 0x00, 0x00, 0x03, 0xE8, 0xFF, 0xFF, 0xF8, 0x30},
        endel,
    });
    CHECK_EQUAL(io::encode_reference(mirrored), expected);

    // R0 carries no STRANS, MX no ANGLE, R270 an unreflected STRANS
    const Bytes origin = {0x00, 0x0C, 0x10, 0x03, 0, 0, 0, 0, 0, 0, 0, 0};
    CHECK_EQUAL(io::encode_reference({"jetsam_tapcap", {geometry::Orientation::R0, {0, 0}}}),
                concat({{0x00, 0x04, 0x0A, 0x00}, sname, origin, endel}));
    CHECK_EQUAL(io::encode_reference({"jetsam_tapcap", {geometry::Orientation::MX, {0, 0}}}),
                concat({{0x00, 0x04, 0x0A, 0x00}, sname, {0x00, 0x06, 0x1A, 0x01, 0x80, 0x00},
                        origin, endel}));
    CHECK_EQUAL(io::encode_reference({"jetsam_tapcap", {geometry::Orientation::R270, {0, 0}}}),
                concat({{0x00, 0x04, 0x0A, 0x00}, sname, {0x00, 0x06, 0x1A, 0x01, 0x00, 0x00},
                        {0x00, 0x0C, 0x1C, 0x05, 0x43, 0x10, 0xE0, 0, 0, 0, 0, 0}, origin,
                        endel}));
}

void label() {
    const Bytes expected = concat({
        {0x00, 0x04, 0x0C, 0x00},                    // TEXT
        {0x00, 0x06, 0x0D, 0x02, 0x00, 0x08},        // LAYER 8
        {0x00, 0x06, 0x16, 0x02, 0x00, 0x19},        // TEXTTYPE 25
        {0x00, 0x0C, 0x10, 0x03, 0x00, 0x00, 0x01, 0xE0, 0x00, 0x00, 0x0E, 0xC4},
        {0x00, 0x08, 0x19, 0x06, 'V', 'D', 'D', 0x00},  // STRING, padded
        endel,
    });
    CHECK_EQUAL(io::encode_label({tech::layers::Metal1Text, "VDD", {480, 3780}}), expected);
}

Bytes read_file(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    return Bytes(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

void library_file() {
    const auto folder = std::filesystem::temp_directory_path() /
                        ("jetsam_gds_test_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);

    geometry::Library library;
    geometry::Cell cell("unit");
    cell.set_boundary(geometry::Rect::of(0, 0, 960, 3780));
    cell.add_rect(tech::layers::Metal1, geometry::Rect::of(0, -220, 960, 220), "VSS", true);
    library.add(cell);

    const auto first = folder / "first.gds";
    const auto second = folder / "second.gds";
    io::write_gds(library, first.string());
    io::write_gds(library, second.string());
    const Bytes data = read_file(first);
    CHECK(data == read_file(second));
    CHECK(!std::filesystem::exists(folder / "first.gds.tmp"));

    // HEADER 600, BGNLIB with zero dates, LIBNAME "jetsam", UNITS
    const Bytes start = concat({
        {0x00, 0x06, 0x00, 0x02, 0x02, 0x58},
        {0x00, 0x1C, 0x01, 0x02}, Bytes(24, 0),
        {0x00, 0x0A, 0x02, 0x06, 'j', 'e', 't', 's', 'a', 'm'},
        {0x00, 0x14, 0x03, 0x05, 0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,
         0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54},
    });
    CHECK(data.size() > start.size());
    CHECK_EQUAL(Bytes(data.begin(), data.begin() + static_cast<long>(start.size())), start);
    CHECK_EQUAL(Bytes(data.end() - 8, data.end()), (Bytes{0x00, 0x04, 0x07, 0x00, 0x00, 0x04, 0x04, 0x00}));

    // a missing folder throws and leaves nothing behind
    const auto missing = folder / "missing" / "x.gds";
    CHECK_THROWS(std::runtime_error, io::write_gds(library, missing.string()));
    CHECK(!std::filesystem::exists(folder / "missing"));

    // a reference to a cell outside the library is refused before any file is made
    geometry::Library dangling;
    geometry::Cell top("top");
    top.add_instance("absent", {});
    dangling.add(top);
    const auto refused = folder / "dangling.gds";
    CHECK_THROWS(std::runtime_error, io::write_gds(dangling, refused.string()));
    CHECK(!std::filesystem::exists(refused));
    CHECK(!std::filesystem::exists(folder / "dangling.gds.tmp"));

    std::filesystem::remove_all(folder);
}

}  // namespace

int main() {
    return check::run("test_gds_records", [] {
        reals();
        record();
        boundary();
        path();
        reference();
        label();
        library_file();
    });
}
