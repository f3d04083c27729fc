// tiny checking macros shared by the unit tests
#pragma once

#include <cstdint>
#include <exception>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "geometry/geometry.h"

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void record(bool ok, const std::string& what, const char* file, int line) {
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cerr << file << ":" << line << ": check failed: " << what << "\n";
}

inline std::string text(const std::string& value) { return "\"" + value + "\""; }
inline std::string text(const char* value) { return text(std::string(value)); }
inline std::string text(long long value) { return std::to_string(value); }
inline std::string text(long value) { return std::to_string(value); }
inline std::string text(int value) { return std::to_string(value); }
inline std::string text(unsigned long value) { return std::to_string(value); }
inline std::string text(double value) {
    std::ostringstream out;
    out << std::setprecision(17) << value;
    return out.str();
}
inline std::string text(const jetsam::geometry::Point& p) {
    return "(" + std::to_string(p.x) + ", " + std::to_string(p.y) + ")";
}
inline std::string text(const jetsam::geometry::Rect& r) {
    return "(" + std::to_string(r.x0) + ", " + std::to_string(r.y0) + ")-(" + std::to_string(r.x1) +
           ", " + std::to_string(r.y1) + ")";
}
inline std::string text(const jetsam::geometry::Transform& t) {
    return std::string(jetsam::geometry::name_of(t.orientation)) + " " + text(t.offset);
}
inline std::string text(const std::vector<std::uint8_t>& bytes) {
    std::ostringstream out;
    out << std::hex << std::setfill('0');
    for (std::size_t i = 0; i < bytes.size(); ++i) {
        out << (i == 0 ? "" : " ") << std::setw(2) << static_cast<int>(bytes[i]);
    }
    return out.str();
}

template <typename A, typename B>
void equal(const A& actual, const B& expected, const char* expression, const char* file, int line) {
    const bool ok = actual == expected;
    record(ok, ok ? "" : std::string(expression) + "\n  actual:   " + text(actual) +
                             "\n  expected: " + text(expected),
           file, line);
}

template <typename Body>
int run(const char* name, Body body) {
    try {
        body();
    } catch (const std::exception& error) {
        ++failed;
        std::cerr << name << ": unexpected exception: " << error.what() << "\n";
    }
    std::cout << name << ": " << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}

}  // namespace check

#define CHECK(condition) check::record(static_cast<bool>(condition), #condition, __FILE__, __LINE__)
#define CHECK_EQUAL(actual, expected) \
    check::equal((actual), (expected), #actual " == " #expected, __FILE__, __LINE__)
#define CHECK_THROWS(type, statement)                                                   \
    do {                                                                                \
        bool thrown = false;                                                            \
        try {                                                                           \
            statement;                                                                  \
        } catch (const type&) {                                                         \
            thrown = true;                                                              \
        }                                                                               \
        check::record(thrown, #statement " throws " #type, __FILE__, __LINE__);         \
    } while (false)
