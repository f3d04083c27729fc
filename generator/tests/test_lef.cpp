#include "check.h"
#include "io/lef_writer.h"
#include "tech/tech.h"

using namespace jetsam;
using geometry::Rect;

namespace {

geometry::Cell rails_cell() {
    geometry::Cell cell("unit");
    cell.set_boundary(Rect::of(0, 0, 960, 3780));
    cell.add_rect(tech::layers::Metal1, Rect::of(0, 3560, 960, 4000), "VDD", true);
    cell.add_rect(tech::layers::Metal1, Rect::of(0, -220, 960, 220), "VSS", true);
    cell.add_rect(tech::layers::Metal2, Rect::of(100, 1000, 300, 1500), "A", true);
    cell.add_rect(tech::layers::Metal1, Rect::of(100, 1000, 300, 1200), "A");
    cell.add_rect(tech::layers::Metal2, Rect::of(500, 1000, 700, 2000));
    cell.add_rect(tech::layers::Activ, Rect::of(0, 0, 500, 500));
    cell.add_rect(tech::layers::Via1, Rect::of(105, 1005, 295, 1195));
    cell.add_pin({"A", "INPUT", "SIGNAL"});
    cell.add_pin({"VDD", "INOUT", "POWER"});
    cell.add_pin({"VSS", "INOUT", "GROUND"});
    return cell;
}

void text() {
    geometry::Library library;
    const geometry::Cell& cell = library.add(rails_cell());
    const std::string expected =
        "# written by jetsam-gen\n"
        "VERSION 5.7 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n"
        "\n"
        "MACRO unit\n"
        "  CLASS CORE ;\n"
        "  ORIGIN 0 0 ;\n"
        "  FOREIGN unit 0 0 ;\n"
        "  SIZE 0.960 BY 3.780 ;\n"
        "  SYMMETRY X Y ;\n"
        "  SITE CoreSite ;\n"
        "  PIN A\n"
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal2 ;\n"
        "        RECT 0.100 1.000 0.300 1.500 ;\n"
        "    END\n"
        "  END A\n"
        "  PIN VDD\n"
        "    DIRECTION INOUT ;\n"
        "    USE POWER ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.000 3.560 0.960 4.000 ;\n"
        "    END\n"
        "  END VDD\n"
        "  PIN VSS\n"
        "    DIRECTION INOUT ;\n"
        "    USE GROUND ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.000 -0.220 0.960 0.220 ;\n"
        "    END\n"
        "  END VSS\n"
        "  OBS\n"
        "    LAYER Metal1 ;\n"
        "      RECT 0.100 1.000 0.300 1.200 ;\n"
        "    LAYER Metal2 ;\n"
        "      RECT 0.500 1.000 0.700 2.000 ;\n"
        "  END\n"
        "END unit\n"
        "\n"
        "END LIBRARY\n";
    CHECK_EQUAL(io::lef_text(library, cell, io::LefOptions{}), expected);

    io::LefOptions block{"BLOCK", "", "X Y"};
    const std::string block_text = io::lef_text(library, cell, block);
    CHECK(block_text.find("  CLASS BLOCK ;\n") != std::string::npos);
    CHECK(block_text.find("SITE") == std::string::npos);
}

void instances() {
    // the child's VDD rail joins the parent's VDD pin; its other metal is an obstruction
    geometry::Library library;
    geometry::Cell child("child");
    child.set_boundary(Rect::of(0, 0, 480, 3780));
    child.add_rect(tech::layers::Metal1, Rect::of(0, 3560, 480, 4000), "VDD", true);
    child.add_rect(tech::layers::Metal1, Rect::of(100, 100, 200, 300), "X", true);
    library.add(child);

    geometry::Cell parent("parent");
    parent.set_boundary(Rect::of(0, 0, 960, 3780));
    parent.add_rect(tech::layers::Metal1, Rect::of(0, 3560, 480, 4000), "VDD", true);
    parent.add_instance("child", {geometry::Orientation::MY, {960, 0}});
    parent.add_pin({"VDD", "INOUT", "POWER"});
    const geometry::Cell& top = library.add(parent);

    const std::string text = io::lef_text(library, top, io::LefOptions{});
    CHECK(text.find("      LAYER Metal1 ;\n"
                    "        RECT 0.000 3.560 0.480 4.000 ;\n"
                    "        RECT 0.480 3.560 0.960 4.000 ;\n") != std::string::npos);
    CHECK(text.find("  OBS\n"
                    "    LAYER Metal1 ;\n"
                    "      RECT 0.760 0.100 0.860 0.300 ;\n"
                    "  END\n") != std::string::npos);
}

void refusals() {
    geometry::Library library;
    geometry::Cell unbounded("unbounded");
    library.add(unbounded);
    CHECK_THROWS(std::runtime_error, io::lef_text(library, *library.find("unbounded"), {}));

    geometry::Cell shapeless("shapeless");
    shapeless.set_boundary(Rect::of(0, 0, 960, 3780));
    shapeless.add_pin({"A", "INPUT", "SIGNAL"});
    library.add(shapeless);
    CHECK_THROWS(std::runtime_error, io::lef_text(library, *library.find("shapeless"), {}));

    geometry::Cell unlisted("unlisted");
    unlisted.set_boundary(Rect::of(0, 0, 960, 3780));
    unlisted.add_rect(tech::layers::Metal1, Rect::of(0, 0, 100, 100), "B", true);
    library.add(unlisted);
    CHECK_THROWS(std::runtime_error, io::lef_text(library, *library.find("unlisted"), {}));

    geometry::Cell shifted("shifted");
    shifted.set_boundary(Rect::of(-480, 0, 480, 3780));
    library.add(shifted);
    CHECK_THROWS(std::runtime_error, io::lef_text(library, *library.find("shifted"), {}));

    CHECK_THROWS(std::runtime_error,
                 io::write_lef(library, rails_cell(), {}, "/nonexistent-folder/unit.lef"));
}

// a shape of a pin's net inside one of that pin's rectangles is covered by the pin; one that
// reaches past it, or lies on another layer, is an obstruction
void covered_shapes() {
    geometry::Library library;
    geometry::Cell cell("covered");
    cell.set_boundary(Rect::of(0, 0, 960, 3780));
    cell.add_rect(tech::layers::Metal1, Rect::of(100, 500, 260, 3000), "A", true);
    cell.add_rect(tech::layers::Metal1, Rect::of(100, 600, 260, 900), "A");
    cell.add_rect(tech::layers::Metal1, Rect::of(100, 2900, 260, 3100), "A");
    cell.add_rect(tech::layers::Metal2, Rect::of(100, 600, 300, 900), "A");
    cell.add_pin({"A", "INPUT", "SIGNAL"});
    const std::string text = io::lef_text(library, library.add(cell), {});
    CHECK(text.find("RECT 0.100 0.600 0.260 0.900") == std::string::npos);
    CHECK(text.find("  OBS\n"
                    "    LAYER Metal1 ;\n"
                    "      RECT 0.100 2.900 0.260 3.100 ;\n"
                    "    LAYER Metal2 ;\n"
                    "      RECT 0.100 0.600 0.300 0.900 ;\n"
                    "  END\n") != std::string::npos);
}

}  // namespace

int main() {
    return check::run("test_lef", [] {
        text();
        instances();
        refusals();
        covered_shapes();
    });
}
