#include "kit.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

#include "error.hpp"

namespace slice {

Coord to_nm(double um, const std::string& what)
{
    double nm = um * 1000.0;
    double rounded = std::round(nm);
    if (std::fabs(nm - rounded) > 1e-6) fail(what + ": " + std::to_string(um) + " um is not a whole nanometre");
    return static_cast<Coord>(rounded);
}

Kit Kit::load(const std::string& root, const std::string& name, const std::vector<std::string>& rule_tables,
              const std::string& layer_map, const std::string& extraction)
{
    namespace fs = std::filesystem;
    if (root.empty()) fail("PDK_ROOT is not set; the kit " + name + " cannot be found");
    fs::path kit_dir = fs::path(root) / name;
    if (!fs::is_directory(kit_dir)) fail("kit '" + name + "' not found: no folder " + kit_dir.string());
    std::vector<std::string> paths;
    for (const auto& table : rule_tables) paths.push_back((kit_dir / table).string());
    Kit kit = load_files(name, paths, (kit_dir / layer_map).string());
    if (!extraction.empty()) kit.wiring_ = read_wiring_capacitance((kit_dir / extraction).string());
    return kit;
}

const WiringCapacitance& Kit::wiring() const
{
    if (wiring_.path.empty()) fail("kit " + name_ + ": no extraction rules were read, so wiring capacitance is unknown");
    return wiring_;
}

// EXTRACTION RULES
// Magic applies a line to the variants named by the last "variants" line above it; the default
// variant is "()", and "*" names every variant
WiringCapacitance read_wiring_capacitance(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail(path + ": cannot read the kit's extraction rules");
    WiringCapacitance wiring;
    wiring.path = path;
    std::string line;
    int line_number = 0, styles = 0;
    bool in_extract = false, applies = true;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string keyword;
        if (!(words >> keyword) || keyword[0] == '#') continue;
        if (keyword == "extract" && !in_extract && styles == 0) {
            in_extract = true;
            continue;
        }
        if (!in_extract) continue;
        if (keyword == "end") break;
        if (keyword == "style") {
            if (++styles > 1) break;  // the first style is Magic's default
            applies = true;
            continue;
        }
        if (keyword == "variants") {
            std::string rest;
            std::getline(words, rest);
            applies = rest.find('*') != std::string::npos || rest.find("()") != std::string::npos;
            continue;
        }
        if (!applies || (keyword != "defaultareacap" && keyword != "defaultperimeter" && keyword != "defaultsidewall")) continue;
        std::string types, plane;
        words >> types >> plane;
        MetalCapacitance* metal = types == "allm1" && plane == "metal1" ? &wiring.metal1
                                  : types == "allm2" && plane == "metal2" ? &wiring.metal2
                                                                          : nullptr;
        if (!metal) continue;
        double value = 0, offset = 0;
        if (!(words >> value) || value <= 0) fail_at(path, line_number, keyword + " of " + types + " has no positive value");
        bool* found = keyword == "defaultareacap" ? &metal->found_area : keyword == "defaultperimeter" ? &metal->found_perimeter : &metal->found_sidewall;
        if (*found) fail_at(path, line_number, keyword + " of " + types + " is given twice for the default variant");
        *found = true;
        if (keyword == "defaultareacap") metal->area = value;
        if (keyword == "defaultperimeter") metal->perimeter = value;
        if (keyword == "defaultsidewall") {
            if (!(words >> offset)) fail_at(path, line_number, "defaultsidewall of " + types + " has no offset");
            metal->sidewall = value;
            metal->offset = offset;
        }
    }
    for (auto [metal, name] : {std::make_pair(&wiring.metal1, "allm1"), std::make_pair(&wiring.metal2, "allm2")})
        if (!metal->found_area || !metal->found_perimeter || !metal->found_sidewall)
            fail(path + ": the default extraction style lacks defaultareacap, defaultperimeter or defaultsidewall of " + std::string(name));
    return wiring;
}

Kit Kit::load_files(const std::string& name, const std::vector<std::string>& rule_table_paths,
                    const std::string& layer_map_path)
{
    Kit kit;
    kit.name_ = name;
    kit.layer_map_path_ = layer_map_path;
    if (rule_table_paths.empty()) fail("kit " + name + ": no rule table given");

    // RULE TABLES
    for (const std::string& rule_table_path : rule_table_paths) {
        if (!kit.rule_table_path_.empty()) kit.rule_table_path_ += ", ";
        kit.rule_table_path_ += rule_table_path;
        std::ifstream rules_in(rule_table_path);
        if (!rules_in) fail(rule_table_path + ": cannot read the kit's rule table");
        nlohmann::json table;
        try {
            table = nlohmann::json::parse(rules_in);
        } catch (const nlohmann::json::parse_error& error) {
            fail(rule_table_path + ": not a rule table (" + error.what() + ")");
        }
        // the DRC deck's table keeps rules under drc_rules, the PCell table under techParams
        const char* section = table.contains("drc_rules") ? "drc_rules" : "techParams";
        if (!table.contains(section) || !table[section].is_object())
            fail(rule_table_path + ": no drc_rules or techParams object");
        for (const auto& [key, value] : table[section].items())
            if (value.is_number()) kit.rules_.emplace(key, value.get<double>());
    }
    kit.grid_ = to_nm(kit.rule_value("grid"), kit.rule_table_path_ + ": grid");

    // LAYER MAP
    std::ifstream map_in(layer_map_path);
    if (!map_in) fail(layer_map_path + ": cannot read the kit's layer map");
    std::string line, current;
    int line_number = 0, entries = 0;
    std::regex name_re(R"(<name>\s*([^<]+?)\s*</name>)"), source_re(R"(<source>\s*(\d+)/(\d+)\s*</source>)");
    while (std::getline(map_in, line)) {
        ++line_number;
        std::smatch match;
        if (std::regex_search(line, match, name_re)) {
            current = match[1];
        } else if (std::regex_search(line, match, source_re)) {
            if (current.empty()) fail_at(layer_map_path, line_number, "layer source without a name");
            kit.layers_.emplace(current, Layer{std::stoi(match[1]), std::stoi(match[2]), current});
            current.clear();
            ++entries;
        }
    }
    if (entries == 0) fail(layer_map_path + ": no layers found in the kit's layer map");
    return kit;
}

double Kit::rule_value(const std::string& name) const
{
    std::string key = name;
    for (char& c : key)
        if (c == '.') c = '_';
    // Metal2 to Metal5 share the kit's Mn rules
    if (key.size() > 3 && key[0] == 'M' && key[1] >= '2' && key[1] <= '5' && key[2] == '_' && !rules_.count(key))
        key = "Mn" + key.substr(2);
    auto found = rules_.find(key);
    if (found == rules_.end())
        fail(rule_table_path_ + ": rule " + name + " (" + key + ") is not in the kit's rule table");
    return found->second;
}

Coord Kit::rule(const std::string& name) const
{
    return to_nm(rule_value(name), rule_table_path_ + ": " + name);
}

const Layer& Kit::layer(const std::string& name) const
{
    auto found = layers_.find(name);
    if (found == layers_.end()) fail(layer_map_path_ + ": layer " + name + " is not in the kit's layer map");
    return found->second;
}

}  // namespace slice
