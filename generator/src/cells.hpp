#pragma once

#include "cdl.hpp"
#include "geometry.hpp"
#include "kit.hpp"
#include "placer.hpp"
#include "slice_template.hpp"

namespace slice {

// What the placer and router spent on one cell
struct SolveReport {
    unsigned place_rlimit = 0, route_rlimit = 0;
    double place_seconds = 0, route_seconds = 0;
    int place_rounds = 0, attempts = 0, route_rounds = 0;
    std::size_t candidates = 0, conflicts = 0;
};

// Draws a cell from its CDL at the committed width: TAP and FILLn from the template alone,
// every other cell through the placer and router
CellLayout build_cell(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits, SolveReport& report);

}  // namespace slice
