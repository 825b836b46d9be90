#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "kit.hpp"
#include "slice_template.hpp"

namespace slice {

// A cell's width in sites, and the width that its devices are packed into before the spare is spread
struct CellWidth {
    int sites = 0;
    int placement = 0;
};

// Committed cell widths, by cell name; a plain number gives a placement width equal to the cell's
std::map<std::string, CellWidth> read_widths(const std::string& path);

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
    int placement = 0;  // 0 or equal to sites: written as a plain number
};

// Writes the widths file whole, through a partial file that is renamed at the end
void write_widths(const std::string& path, const std::vector<WidthRecord>& records);

// A cell's committed wiring: the cost bound that the build routes under, the rlimit that the
// descent used, and the best routing's elements as the solver's starting phases
struct WiringRecord {
    std::string cell;
    int64_t bound = 0;
    uint64_t rlimit = 0;
    int sites = 0, placement = 0;  // the widths that the descent ran at
    int attempt = 0;               // the placement routed, counted from 1
    std::string placement_hash;
    std::string note;
    std::vector<std::string> phases;
};

// Committed wiring by cell name; a malformed entry or phase line names the file and line
std::map<std::string, WiringRecord> read_wiring(const std::string& path);

// Writes the wiring file whole, through a partial file that is renamed at the end
void write_wiring(const std::string& path, const std::vector<WiringRecord>& records);

}  // namespace slice
