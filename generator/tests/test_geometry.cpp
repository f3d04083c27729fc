#include "check.h"
#include "geometry/geometry.h"

using namespace jetsam::geometry;

namespace {

const Orientation all[] = {Orientation::R0,  Orientation::R90, Orientation::R180,
                           Orientation::R270, Orientation::MX,  Orientation::MY,
                           Orientation::MXR90, Orientation::MYR90};

void points() {
    const Point p{3, 5};
    const Point offset{100, 200};
    CHECK_EQUAL((Transform{Orientation::R0, offset}.apply(p)), (Point{103, 205}));
    CHECK_EQUAL((Transform{Orientation::R90, offset}.apply(p)), (Point{95, 203}));
    CHECK_EQUAL((Transform{Orientation::R180, offset}.apply(p)), (Point{97, 195}));
    CHECK_EQUAL((Transform{Orientation::R270, offset}.apply(p)), (Point{105, 197}));
    CHECK_EQUAL((Transform{Orientation::MX, offset}.apply(p)), (Point{103, 195}));
    CHECK_EQUAL((Transform{Orientation::MY, offset}.apply(p)), (Point{97, 205}));
    CHECK_EQUAL((Transform{Orientation::MXR90, offset}.apply(p)), (Point{105, 203}));
    CHECK_EQUAL((Transform{Orientation::MYR90, offset}.apply(p)), (Point{95, 197}));
}

void rectangles() {
    const Rect r = Rect::of(10, 20, 40, 60);
    const Point offset{1000, 2000};
    CHECK_EQUAL((Transform{Orientation::R0, offset}.apply(r)), (Rect{1010, 2020, 1040, 2060}));
    CHECK_EQUAL((Transform{Orientation::R90, offset}.apply(r)), (Rect{940, 2010, 980, 2040}));
    CHECK_EQUAL((Transform{Orientation::R180, offset}.apply(r)), (Rect{960, 1940, 990, 1980}));
    CHECK_EQUAL((Transform{Orientation::R270, offset}.apply(r)), (Rect{1020, 1960, 1060, 1990}));
    CHECK_EQUAL((Transform{Orientation::MX, offset}.apply(r)), (Rect{1010, 1940, 1040, 1980}));
    CHECK_EQUAL((Transform{Orientation::MY, offset}.apply(r)), (Rect{960, 2020, 990, 2060}));
    CHECK_EQUAL((Transform{Orientation::MXR90, offset}.apply(r)), (Rect{1020, 2010, 1060, 2040}));
    CHECK_EQUAL((Transform{Orientation::MYR90, offset}.apply(r)), (Rect{940, 1960, 980, 1990}));
}

void composition() {
    // MX with offset (10, 20), then R90 with offset (100, 0)
    const Transform inner{Orientation::MX, {10, 20}};
    const Transform outer{Orientation::R90, {100, 0}};
    const Transform composed = inner.then(outer);
    CHECK_EQUAL(composed, (Transform{Orientation::MXR90, {80, 10}}));
    CHECK_EQUAL(composed.apply(Point{3, 5}), (Point{85, 13}));
    CHECK_EQUAL(outer.apply(inner.apply(Point{3, 5})), (Point{85, 13}));
    CHECK_EQUAL(composed.apply(Rect::of(0, 0, 30, 10)), (Rect{80, 10, 90, 40}));

    // R90, then MX
    CHECK_EQUAL((Transform{Orientation::R90, {}}.then(Transform{Orientation::MX, {}})),
                (Transform{Orientation::MYR90, {}}));
    // MY followed by R90 is MYR90, as the header defines it
    CHECK_EQUAL((Transform{Orientation::MY, {}}.then(Transform{Orientation::R90, {}})),
                (Transform{Orientation::MYR90, {}}));
    CHECK_EQUAL((Transform{Orientation::MX, {}}.then(Transform{Orientation::R180, {}})),
                (Transform{Orientation::MY, {}}));

    // every pair agrees with applying one after the other
    const Point probes[] = {{0, 0}, {7, -3}, {-11, 13}};
    for (Orientation first : all) {
        for (Orientation second : all) {
            const Transform a{first, {5, -9}};
            const Transform b{second, {-40, 70}};
            for (const Point& p : probes) CHECK_EQUAL(a.then(b).apply(p), b.apply(a.apply(p)));
        }
    }
}

void double_mirror() {
    const Rect r = Rect::of(10, 20, 40, 60);
    const Transform mx{Orientation::MX, {}};
    const Transform my{Orientation::MY, {}};
    CHECK_EQUAL(mx.apply(mx.apply(r)), r);
    CHECK_EQUAL(my.apply(my.apply(r)), r);
    CHECK_EQUAL(mx.then(mx).apply(r), r);
    CHECK_EQUAL(my.then(my).apply(r), r);
    CHECK_EQUAL(mx.then(mx), (Transform{Orientation::R0, {}}));
    CHECK_EQUAL(my.then(my), (Transform{Orientation::R0, {}}));
}

void rects_and_cells() {
    CHECK_EQUAL(Rect::of(40, 60, 10, 20), (Rect{10, 20, 40, 60}));
    CHECK_EQUAL(Rect::centred({100, 50}, 40, 20), (Rect{80, 40, 120, 60}));
    CHECK_EQUAL(Rect::of(0, 0, 10, 10).united(Rect::of(20, -5, 30, 5)), (Rect{0, -5, 30, 10}));
    CHECK_EQUAL(Rect::of(0, 0, 10, 10).grown(5), (Rect{-5, -5, 15, 15}));
    CHECK(Rect::of(0, 0, 0, 10).empty());
    CHECK(Rect::of(0, 0, 10, 10).contains({10, 0}));

    Cell cell("a");
    cell.add_rect({8, 0}, Rect::of(0, 0, 10, 10), "VDD", true);
    cell.add_rect({8, 0}, Rect::of(20, 0, 30, 10));
    cell.add_rect({1, 0}, Rect::of(0, 0, 5, 5));
    CHECK_EQUAL(cell.rects_on({8, 0}).size(), 2ul);
    CHECK_EQUAL(cell.rects_on({10, 0}).size(), 0ul);

    Library library;
    library.add(Cell("a"));
    CHECK_THROWS(std::invalid_argument, library.add(Cell("a")));
    CHECK(library.find("a") != nullptr);
    CHECK(library.find("b") == nullptr);

    CHECK_EQUAL(std::string(name_of(Orientation::MXR90)), std::string("MXR90"));
}

}  // namespace

int main() {
    return check::run("test_geometry", [] {
        points();
        rectangles();
        composition();
        double_mirror();
        rects_and_cells();
    });
}
