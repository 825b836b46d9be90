#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace slice {

// Rule values and layer numbers of the process kit, read from its own files
class Kit {
public:
    // root: PDK_ROOT; name: kit folder; rule_table, layer_map: paths inside the kit
    static Kit load(const std::string& root, const std::string& name, const std::vector<std::string>& rule_tables,
                    const std::string& layer_map);
    static Kit load_files(const std::string& name, const std::vector<std::string>& rule_table_paths,
                          const std::string& layer_map_path);

    // Rule by its manual name (Cnt.f), in nanometres; a missing rule stops the build
    Coord rule(const std::string& name) const;
    double rule_value(const std::string& name) const;
    // Layer by its map name (Metal1.drawing)
    const Layer& layer(const std::string& name) const;
    Coord grid() const { return grid_; }
    const std::string& name() const { return name_; }
    const std::string& rule_table_path() const { return rule_table_path_; }

private:
    std::string name_;
    std::string rule_table_path_, layer_map_path_;
    std::map<std::string, double> rules_;
    std::map<std::string, Layer> layers_;
    Coord grid_ = 0;
};

// Round um to integer nm; values off the nm grid stop the build
Coord to_nm(double um, const std::string& what);

}  // namespace slice
