#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "kit.hpp"
#include "slice_template.hpp"

namespace slice {

// Committed cell widths in sites, by cell name
std::map<std::string, int> read_widths(const std::string& path);

// The comment line written directly above each cell's width, by cell name
std::map<std::string, std::string> read_width_notes(const std::string& path);

// Least sites that a row of these devices can take: each band needs one diffusion strip for
// every two odd-degree nets of its diffusion graph, and every break between strips costs Act.b
int least_sites(const Subckt& circuit, const SliceTemplate& slice, const Kit& kit);

// One line of the widths file, with the note written above it
struct WidthRecord {
    std::string cell;
    int sites = 0;
    std::string note;
};

// Writes the widths file whole, through a partial file that is renamed at the end
void write_widths(const std::string& path, const std::vector<WidthRecord>& records);

}  // namespace slice
