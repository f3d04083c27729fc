#include <unistd.h>

#include <filesystem>
#include <fstream>

#include "check.h"
#include "tech/tech.h"

using namespace jetsam;

namespace {

std::filesystem::path scratch() {
    static const auto folder = std::filesystem::temp_directory_path() /
                               ("jetsam_tech_test_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    return folder;
}

std::string table_file(const std::string& name, const std::string& text) {
    const auto path = scratch() / name;
    std::ofstream(path) << text;
    return path.string();
}

void real_table() {
    const auto rules = tech::RuleTable::load(JETSAM_RULES_FILE);
    CHECK_EQUAL(rules.um("Cnt.a"), 0.16);
    CHECK_EQUAL(rules.nm("Cnt.a"), 160l);
    CHECK_EQUAL(rules.nm("M2.a"), 200l);
    CHECK_EQUAL(rules.nm("V1.c"), 10l);
    CHECK_EQUAL(rules.section("Cnt.a"), std::string("SG13G2 Layout Rules, 5.14 Cont"));
    CHECK_EQUAL(rules.section("M2.c1"), std::string("SG13G2 Layout Rules, 5.17 Metal2"));

    // names the drawing routines rely on
    for (const char* name : {"Act.a", "Act.b", "Act.d", "Gat.a", "Gat.b", "Gat.c", "Gat.d",
                             "Gat.e", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
                             "Cnt.g1", "Cnt.g2", "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e",
                             "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d", "M2.e", "V1.a", "V1.b",
                             "V1.c", "V1.c1", "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
                             "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.e",
                             "pSD.f", "pSD.g"}) {
        CHECK(rules.all().count(name) == 1);
    }

    bool missing_thrown = false;
    try {
        rules.um("Cnt.zz");
    } catch (const tech::MissingRule& error) {
        missing_thrown = true;
        CHECK_EQUAL(std::string(error.what()), std::string("rule table has no rule 'Cnt.zz'"));
    }
    CHECK(missing_thrown);
    CHECK_THROWS(tech::MissingRule, rules.nm("Cnt.zz"));
}

void bad_tables() {
    const auto good = tech::RuleTable::load(
        table_file("good.txt", "# comment\n\nCnt.a 0.16 SG13G2 Layout Rules, 5.14 Cont # note\n"));
    CHECK_EQUAL(good.all().size(), 1ul);
    CHECK_EQUAL(good.section("Cnt.a"), std::string("SG13G2 Layout Rules, 5.14 Cont"));

    CHECK_THROWS(std::runtime_error, tech::RuleTable::load((scratch() / "absent.txt").string()));
    CHECK_THROWS(std::runtime_error,
                 tech::RuleTable::load(table_file("word.txt", "Cnt.a wide SG13G2 Layout Rules\n")));
    CHECK_THROWS(std::runtime_error,
                 tech::RuleTable::load(table_file("suffix.txt", "Cnt.a 0.16um SG13G2 Layout Rules\n")));
    CHECK_THROWS(std::runtime_error,
                 tech::RuleTable::load(table_file("infinite.txt", "Cnt.a inf SG13G2 Layout Rules\n")));
    CHECK_THROWS(std::runtime_error,
                 tech::RuleTable::load(table_file("negative.txt", "Cnt.a -0.16 SG13G2 Layout Rules\n")));
    CHECK_THROWS(std::runtime_error, tech::RuleTable::load(table_file("bare.txt", "Cnt.a\n")));
    CHECK_THROWS(std::runtime_error,
                 tech::RuleTable::load(table_file("nosection.txt", "Cnt.a 0.16\n")));
    CHECK_THROWS(std::runtime_error,
                 tech::RuleTable::load(table_file("twice.txt", "Cnt.a 0.16 S\nCnt.a 0.17 S\n")));
    CHECK_THROWS(std::runtime_error, tech::RuleTable::load(table_file("empty.txt", "# none\n")));
    CHECK_THROWS(std::runtime_error, tech::RuleTable::load(scratch().string()));
}

void layers_and_grid() {
    CHECK(tech::pin_layer_of(tech::layers::Metal1) == tech::layers::Metal1Pin);
    CHECK(tech::pin_layer_of(tech::layers::Metal2) == tech::layers::Metal2Pin);
    CHECK(tech::text_layer_of(tech::layers::Metal1) == tech::layers::Metal1Text);
    CHECK(tech::text_layer_of(tech::layers::Metal2) == tech::layers::Metal2Text);
    CHECK(!tech::pin_layer_of(tech::layers::Activ));
    CHECK(!tech::text_layer_of(tech::layers::Via1));
    CHECK_EQUAL(tech::lef_name_of(tech::layers::Metal1), std::string("Metal1"));
    CHECK_EQUAL(tech::lef_name_of(tech::layers::Metal2), std::string("Metal2"));
    CHECK_EQUAL(tech::lef_name_of(tech::layers::Via1), std::string("Via1"));
    CHECK_EQUAL(tech::lef_name_of(tech::layers::Cont), std::string(""));

    CHECK_EQUAL(tech::snap_up(0), 0l);
    CHECK_EQUAL(tech::snap_up(161), 165l);
    CHECK_EQUAL(tech::snap_up(165), 165l);
    CHECK_EQUAL(tech::snap_up(-161), -160l);
    CHECK_EQUAL(tech::snap_down(164), 160l);
    CHECK_EQUAL(tech::snap_down(-161), -165l);
    CHECK_EQUAL(tech::snap_down(-160), -160l);
}

}  // namespace

int main() {
    const int result = check::run("test_tech", [] {
        real_table();
        bad_tables();
        layers_and_grid();
    });
    std::filesystem::remove_all(scratch());
    return result;
}
