#pragma once

#include <string>

#include "geometry.hpp"
#include "slice_template.hpp"

namespace slice {

// One MACRO; pins in the order of the .SUBCKT line, every other metal shape under OBS
void write_cell_lef(const CellLayout& cell, const SliceTemplate& slice, const std::string& source,
                    const std::string& path);

// SITE from the template
void write_site_lef(const SliceTemplate& slice, const std::string& path);

}  // namespace slice
