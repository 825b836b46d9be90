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
              const std::string& layer_map)
{
    namespace fs = std::filesystem;
    if (root.empty()) fail("PDK_ROOT is not set; the kit " + name + " cannot be found");
    fs::path kit_dir = fs::path(root) / name;
    if (!fs::is_directory(kit_dir)) fail("kit '" + name + "' not found: no folder " + kit_dir.string());
    std::vector<std::string> paths;
    for (const auto& table : rule_tables) paths.push_back((kit_dir / table).string());
    return load_files(name, paths, (kit_dir / layer_map).string());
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
