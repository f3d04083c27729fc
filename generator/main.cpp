#include <unistd.h>

#include <charconv>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/registry.h"
#include "geometry/geometry.h"
#include "io/gds_writer.h"
#include "io/lef_writer.h"
#include "tech/tech.h"

#ifndef JETSAM_DEFAULT_RULES
#error "JETSAM_DEFAULT_RULES must name the default rule table"
#endif

namespace {

using namespace jetsam;

constexpr int exit_failure = 1;
constexpr int exit_usage = 2;

const char* usage_text =
    "usage: jetsam-gen --gds DIR --lef DIR [--rules FILE] [CELL ...]\n"
    "       jetsam-gen --list\n"
    "       jetsam-gen --dump-rules [--rules FILE]\n"
    "       jetsam-gen --dump-shapes [--rules FILE] [CELL ...]\n";

// a failure whose message is already complete, and its exit code
struct Failure {
    std::string message;
    int code;
};

struct Options {
    std::string gds_folder;
    std::string lef_folder;
    std::string rules = JETSAM_DEFAULT_RULES;
    bool list = false;
    bool dump_rules = false;
    bool dump_shapes = false;
    std::vector<std::string> cells;
};

Options parse(int argc, char** argv) {
    Options options;
    std::vector<std::string> arguments(argv + 1, argv + argc);
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        std::string argument = arguments[i];
        std::string value;
        bool has_value = false;
        const auto equals = argument.find('=');
        if (argument.rfind("--", 0) == 0 && equals != std::string::npos) {
            value = argument.substr(equals + 1);
            argument.erase(equals);
            has_value = true;
        }
        auto take_value = [&]() {
            if (has_value) return value;
            if (i + 1 >= arguments.size()) {
                throw Failure{"option " + argument + " needs a value", exit_usage};
            }
            return arguments[++i];
        };

        if (argument == "--gds") {
            options.gds_folder = take_value();
        } else if (argument == "--lef") {
            options.lef_folder = take_value();
        } else if (argument == "--rules") {
            options.rules = take_value();
        } else if (argument == "--list") {
            options.list = true;
        } else if (argument == "--dump-rules") {
            options.dump_rules = true;
        } else if (argument == "--dump-shapes") {
            options.dump_shapes = true;
        } else if (argument == "--help" || argument == "-h") {
            std::cout << usage_text;
            std::exit(0);
        } else if (!argument.empty() && argument[0] == '-') {
            throw Failure{"unknown option '" + argument + "'", exit_usage};
        } else {
            options.cells.push_back(argument);
        }
    }
    return options;
}

void check_folder(const std::string& folder, const char* what) {
    if (folder.empty()) throw Failure{std::string("no ") + what + " output folder given", exit_usage};
    std::error_code error;
    if (!std::filesystem::is_directory(folder, error)) {
        throw Failure{std::string(what) + " output folder '" + folder +
                          "' does not exist or is not a folder",
                      exit_failure};
    }
    if (access(folder.c_str(), W_OK | X_OK) != 0) {
        throw Failure{std::string(what) + " output folder '" + folder + "' is not writable",
                      exit_failure};
    }
}

struct Drawing {
    std::map<std::string, cells::Drawn> drawn;

    const cells::Drawn& draw(const std::string& name, const tech::RuleTable& rules) {
        const auto found = drawn.find(name);
        if (found != drawn.end()) return found->second;

        const auto& registry = cells::registry();
        const auto entry = registry.find(name);
        if (entry == registry.end()) {
            throw Failure{"cell '" + name + "' is instantiated but not registered", exit_failure};
        }
        cells::Drawn result;
        try {
            result = entry->second(rules);
        } catch (const tech::MissingRule& error) {
            throw Failure{"cannot draw cell '" + name + "': " + error.what(), exit_failure};
        } catch (const std::exception& error) {
            throw Failure{"cannot draw cell '" + name + "': " + error.what(), exit_failure};
        }
        if (result.cell.name() != name) {
            throw Failure{"drawing routine of cell '" + name + "' returned a cell named '" +
                              result.cell.name() + "'",
                          exit_failure};
        }
        return drawn.emplace(name, std::move(result)).first->second;
    }

    // the cell and everything it instantiates, children ahead of their parents
    void gather(const std::string& name, const tech::RuleTable& rules, geometry::Library& library,
                std::vector<std::string>& open) {
        if (library.find(name) != nullptr) return;
        for (const std::string& ancestor : open) {
            if (ancestor == name) {
                throw Failure{"cell '" + name + "' instantiates itself", exit_failure};
            }
        }
        open.push_back(name);
        const geometry::Cell cell = draw(name, rules).cell;
        for (const geometry::Instance& instance : cell.instances()) {
            gather(instance.cell, rules, library, open);
        }
        open.pop_back();
        library.add(cell);
    }

    geometry::Library library_of(const std::string& name, const tech::RuleTable& rules) {
        geometry::Library library;
        std::vector<std::string> open;
        gather(name, rules, library, open);
        return library;
    }
};

std::string number(double value) {
    char text[64];
    const auto result = std::to_chars(text, text + sizeof text, value);
    return std::string(text, result.ptr);
}

void dump_shapes(const geometry::Library& library, const std::string& top) {
    std::cout << "library " << top << "\n";
    for (const geometry::Cell& cell : library.cells()) {
        std::cout << "cell " << cell.name() << "\n";
        if (const auto& outline = cell.boundary()) {
            std::cout << "boundary " << outline->x0 << ' ' << outline->y0 << ' ' << outline->x1
                      << ' ' << outline->y1 << "\n";
        }
        for (const auto& [layer, shapes] : cell.rects()) {
            for (const geometry::Shape& shape : shapes) {
                std::cout << "rect " << layer.number << ' ' << layer.datatype << ' '
                          << shape.rect.x0 << ' ' << shape.rect.y0 << ' ' << shape.rect.x1 << ' '
                          << shape.rect.y1 << ' ' << (shape.net.empty() ? "-" : shape.net) << ' '
                          << (shape.pin ? 1 : 0) << "\n";
            }
        }
        for (const auto& [layer, paths] : cell.paths()) {
            for (const geometry::Path& path : paths) {
                std::cout << "path " << layer.number << ' ' << layer.datatype << ' ' << path.width;
                for (const geometry::Point& p : path.points) std::cout << ' ' << p.x << ' ' << p.y;
                std::cout << "\n";
            }
        }
        for (const auto& [layer, polygons] : cell.polygons()) {
            for (const geometry::Polygon& polygon : polygons) {
                std::cout << "polygon " << layer.number << ' ' << layer.datatype;
                for (const geometry::Point& p : polygon.points) std::cout << ' ' << p.x << ' ' << p.y;
                std::cout << "\n";
            }
        }
        for (const geometry::Label& label : cell.labels()) {
            std::cout << "label " << label.layer.number << ' ' << label.layer.datatype << ' '
                      << label.at.x << ' ' << label.at.y << ' ' << label.text << "\n";
        }
        for (const geometry::Instance& instance : cell.instances()) {
            std::cout << "ref " << instance.cell << ' '
                      << geometry::name_of(instance.transform.orientation) << ' '
                      << instance.transform.offset.x << ' ' << instance.transform.offset.y << "\n";
        }
        for (const geometry::PinInfo& pin : cell.pins()) {
            std::cout << "pin " << pin.name << ' ' << pin.direction << ' ' << pin.use << "\n";
        }
    }
}

int run(int argc, char** argv) {
    const Options options = parse(argc, argv);
    const auto& registry = cells::registry();

    if (options.list) {
        for (const auto& entry : registry) std::cout << entry.first << "\n";
        return 0;
    }

    // names first, so a typo draws nothing
    std::vector<std::string> names = options.cells;
    if (names.empty()) {
        for (const auto& entry : registry) names.push_back(entry.first);
    }
    for (const std::string& name : names) {
        if (registry.count(name) == 0) {
            std::string known;
            for (const auto& entry : registry) known += (known.empty() ? "" : ", ") + entry.first;
            throw Failure{"unknown cell '" + name + "' (known cells: " + known + ")", exit_usage};
        }
    }

    const bool writing = !options.dump_rules && !options.dump_shapes;
    if (writing) {
        check_folder(options.gds_folder, "GDS");
        check_folder(options.lef_folder, "LEF");
    }

    tech::RuleTable rules;
    try {
        rules = tech::RuleTable::load(options.rules);
    } catch (const std::exception& error) {
        throw Failure{error.what(), exit_failure};
    }

    if (options.dump_rules) {
        for (const auto& [name, value] : rules.all()) std::cout << name << ' ' << number(value) << "\n";
        return 0;
    }

    // draw every cell before writing any file
    Drawing drawing;
    std::vector<geometry::Library> libraries;
    for (const std::string& name : names) libraries.push_back(drawing.library_of(name, rules));

    if (options.dump_shapes) {
        for (std::size_t i = 0; i < names.size(); ++i) dump_shapes(libraries[i], names[i]);
        return 0;
    }

    std::vector<std::string> lef_texts;
    for (std::size_t i = 0; i < names.size(); ++i) {
        const geometry::Library& library = libraries[i];
        try {
            lef_texts.push_back(io::lef_text(library, *library.find(names[i]),
                                             drawing.drawn.at(names[i]).lef));
        } catch (const std::exception& error) {
            throw Failure{"cannot write the LEF of cell '" + names[i] + "': " + error.what(),
                          exit_failure};
        }
    }

    for (std::size_t i = 0; i < names.size(); ++i) {
        const std::filesystem::path gds = std::filesystem::path(options.gds_folder) / (names[i] + ".gds");
        const std::filesystem::path lef = std::filesystem::path(options.lef_folder) / (names[i] + ".lef");
        const geometry::Library& library = libraries[i];
        try {
            io::write_gds(library, gds.string());
        } catch (const std::exception& error) {
            throw Failure{error.what(), exit_failure};
        }
        try {
            io::write_lef(library, *library.find(names[i]), drawing.drawn.at(names[i]).lef,
                          lef.string());
        } catch (const std::exception& error) {
            // a GDS without its LEF would look complete to make
            std::remove(gds.string().c_str());
            throw Failure{error.what(), exit_failure};
        }
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const Failure& failure) {
        std::cerr << "jetsam-gen: " << failure.message << "\n";
        return failure.code;
    } catch (const std::exception& error) {
        std::cerr << "jetsam-gen: " << error.what() << "\n";
        return exit_failure;
    }
}
