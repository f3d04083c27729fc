#include "tech/tech.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

namespace jetsam::tech {

std::optional<Layer> pin_layer_of(Layer drawing) {
    if (drawing == layers::Metal1) return layers::Metal1Pin;
    if (drawing == layers::Metal2) return layers::Metal2Pin;
    return std::nullopt;
}

std::optional<Layer> text_layer_of(Layer drawing) {
    if (drawing == layers::Metal1) return layers::Metal1Text;
    if (drawing == layers::Metal2) return layers::Metal2Text;
    return std::nullopt;
}

std::string lef_name_of(Layer drawing) {
    if (drawing == layers::Metal1) return "Metal1";
    if (drawing == layers::Via1) return "Via1";
    if (drawing == layers::Metal2) return "Metal2";
    return "";
}

namespace {

std::string trimmed(const std::string& text) {
    const char* blank = " \t\r\n";
    const auto first = text.find_first_not_of(blank);
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(blank);
    return text.substr(first, last - first + 1);
}

}  // namespace

RuleTable RuleTable::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) {
        throw std::runtime_error("cannot read rule table '" + path + "': " + std::strerror(errno));
    }

    RuleTable table;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trimmed(line);
        if (line.empty()) continue;

        std::istringstream fields(line);
        std::string name, value_text;
        fields >> name >> value_text;
        std::string section;
        std::getline(fields, section);
        section = trimmed(section);
        if (value_text.empty()) {
            throw std::runtime_error(where + "rule '" + name + "' has no value");
        }

        // strtod alone would accept "0.16um" or "inf"
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(value_text.c_str(), &end);
        if (end == value_text.c_str() || *end != '\0' || errno == ERANGE ||
            !std::isfinite(value) || value < 0) {
            throw std::runtime_error(where + "rule '" + name + "' has a value that is not a " +
                                     "non-negative number: '" + value_text + "'");
        }
        if (section.empty()) {
            throw std::runtime_error(where + "rule '" + name + "' names no section");
        }
        if (table.values_.count(name) != 0) {
            throw std::runtime_error(where + "rule '" + name + "' is given twice");
        }
        table.values_[name] = value;
        table.sections_[name] = section;
    }
    if (in.bad()) {
        throw std::runtime_error("error while reading rule table '" + path + "'");
    }
    if (table.values_.empty()) {
        throw std::runtime_error("rule table '" + path + "' holds no rules");
    }
    return table;
}

double RuleTable::um(const std::string& name) const {
    const auto it = values_.find(name);
    if (it == values_.end()) throw MissingRule("rule table has no rule '" + name + "'");
    return it->second;
}

Coord RuleTable::nm(const std::string& name) const {
    return static_cast<Coord>(std::llround(um(name) * 1000.0));
}

const std::string& RuleTable::section(const std::string& name) const {
    const auto it = sections_.find(name);
    if (it == sections_.end()) throw MissingRule("rule table has no rule '" + name + "'");
    return it->second;
}

Coord snap_up(Coord value) {
    const Coord remainder = ((value % grid_nm) + grid_nm) % grid_nm;
    return remainder == 0 ? value : value + (grid_nm - remainder);
}

Coord snap_down(Coord value) {
    const Coord remainder = ((value % grid_nm) + grid_nm) % grid_nm;
    return value - remainder;
}

}  // namespace jetsam::tech
