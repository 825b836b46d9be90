#pragma once

#include "cdl.hpp"
#include "geometry.hpp"
#include "kit.hpp"
#include "placer.hpp"
#include "slice_template.hpp"

namespace slice {

// Draws a cell from its CDL at the committed width; fails when no recipe knows the cell
CellLayout build_cell(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits);

}  // namespace slice
