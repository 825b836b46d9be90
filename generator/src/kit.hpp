#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace slice {

// Capacitance of one metal layer in the kit's Magic extraction rules
struct MetalCapacitance {
    double area = 0;       // aF/um2 to the substrate
    double perimeter = 0;  // aF/um of edge to the substrate
    double sidewall = 0;   // aF, divided by the gap plus the offset in um, per um of facing edge
    double offset = 0;     // um
    bool found_area = false, found_perimeter = false, found_sidewall = false;
};

// Metal1 and Metal2 values of the extraction style that Magic takes when none is named
struct WiringCapacitance {
    std::string path;
    MetalCapacitance metal1, metal2;
};

// Reads defaultareacap, defaultperimeter and defaultsidewall of allm1 and allm2 from the first
// extraction style, in the lines that apply to its default variant
WiringCapacitance read_wiring_capacitance(const std::string& path);

// Rule values and layer numbers of the process kit, read from its own files
class Kit {
public:
    // root: PDK_ROOT; name: kit folder; rule_table, layer_map: paths inside the kit
    static Kit load(const std::string& root, const std::string& name, const std::vector<std::string>& rule_tables,
                    const std::string& layer_map, const std::string& extraction = "");
    static Kit load_files(const std::string& name, const std::vector<std::string>& rule_table_paths,
                          const std::string& layer_map_path);

    // Rule by its manual name (Cnt.f), in nanometres; a missing rule stops the build
    Coord rule(const std::string& name) const;
    double rule_value(const std::string& name) const;
    // Layer by its map name (Metal1.drawing)
    const Layer& layer(const std::string& name) const;
    Coord grid() const { return grid_; }
    // Metal capacitance from the kit's extraction rules; stops the build where none were read
    const WiringCapacitance& wiring() const;
    const std::string& name() const { return name_; }
    const std::string& rule_table_path() const { return rule_table_path_; }

private:
    std::string name_;
    std::string rule_table_path_, layer_map_path_;
    std::map<std::string, double> rules_;
    std::map<std::string, Layer> layers_;
    Coord grid_ = 0;
    WiringCapacitance wiring_;
};

// Round um to integer nm; values off the nm grid stop the build
Coord to_nm(double um, const std::string& what);

}  // namespace slice
