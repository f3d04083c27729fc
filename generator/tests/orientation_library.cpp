#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

#include "io/gds_writer.h"

using namespace jetsam::geometry;

namespace {

const Layer metal{8, 0};
const Layer via{19, 0};

const Orientation all[] = {Orientation::R0,  Orientation::R90, Orientation::R180,
                           Orientation::R270, Orientation::MX,  Orientation::MY,
                           Orientation::MXR90, Orientation::MYR90};

// an L shape and an off-centre square, so that every orientation looks different
Cell child() {
    Cell cell("child");
    cell.add_rect(metal, Rect::of(0, 0, 300, 100));
    cell.add_rect(metal, Rect::of(0, 100, 100, 500));
    cell.add_rect(via, Rect::of(200, 300, 260, 420));
    return cell;
}

void print_rects(const Cell& cell, const Transform& transform) {
    for (const auto& [layer, shapes] : cell.rects()) {
        for (const Shape& shape : shapes) {
            const Rect r = transform.apply(shape.rect);
            std::cout << "rect " << layer.number << ' ' << layer.datatype << ' ' << r.x0 << ' '
                      << r.y0 << ' ' << r.x1 << ' ' << r.y1 << "\n";
        }
    }
}

}  // namespace

// Writes a library whose top cell holds the child in all eight orientations, plus the child
// nested in a mirrored cell that is itself rotated, and prints where every child shape must land.
int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: jetsam-orientation-library OUT.gds\n";
        return 2;
    }

    Library library("orientations");
    const Cell leaf = child();
    library.add(leaf);

    Cell pair("pair");
    const Transform inner{Orientation::MX, {50, 70}};
    pair.add_instance("child", inner);
    library.add(pair);

    Cell top("top");
    std::vector<Transform> placed;
    Coord x = 0;
    for (Orientation orientation : all) {
        const Transform transform{orientation, {x, 1000}};
        top.add_instance("child", transform);
        placed.push_back(transform);
        x += 2000;
    }
    const Transform outer{Orientation::R90, {20000, 3000}};
    top.add_instance("pair", outer);
    library.add(top);

    try {
        jetsam::io::write_gds(library, argv[1]);
    } catch (const std::exception& error) {
        std::cerr << "jetsam-orientation-library: " << error.what() << "\n";
        return 1;
    }

    for (const Transform& transform : placed) {
        std::cout << "instance child " << name_of(transform.orientation) << ' '
                  << transform.offset.x << ' ' << transform.offset.y << "\n";
        print_rects(leaf, transform);
    }
    std::cout << "nested pair " << name_of(outer.orientation) << ' ' << outer.offset.x << ' '
              << outer.offset.y << "\n";
    print_rects(leaf, inner.then(outer));
    return 0;
}
