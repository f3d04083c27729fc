// GDSII stream writer
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "geometry/geometry.h"

namespace jetsam::io {

// one record, for the unit tests: 2-byte length, record type, data type, payload
std::vector<std::uint8_t> gds_record(std::uint8_t type, std::uint8_t datatype,
                                     const std::vector<std::uint8_t>& payload);
// GDSII 8-byte excess-64 real
std::vector<std::uint8_t> gds_real8(double value);

// element encoders, each returning the complete record sequence of one element
std::vector<std::uint8_t> encode_boundary(geometry::Layer layer, const geometry::Rect& rect);
std::vector<std::uint8_t> encode_polygon(geometry::Layer layer, const geometry::Polygon& polygon);
std::vector<std::uint8_t> encode_path(geometry::Layer layer, const geometry::Path& path);
std::vector<std::uint8_t> encode_reference(const geometry::Instance& instance);
std::vector<std::uint8_t> encode_label(const geometry::Label& label);

// the whole library; a cell's pin shapes also go to the pin purpose layer. Written to a
// temporary file beside path and renamed, so a failure leaves no partial file.
void write_gds(const geometry::Library& library, const std::string& path);

}  // namespace jetsam::io
