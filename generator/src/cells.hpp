#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "geometry.hpp"
#include "kit.hpp"
#include "placer.hpp"
#include "router.hpp"
#include "slice_template.hpp"

namespace slice {

// What the placer and router spent on one cell, and the wiring that it reached
struct SolveReport {
    unsigned place_rlimit = 0, route_rlimit = 0;
    double place_seconds = 0, route_seconds = 0;
    int place_rounds = 0, attempts = 0, route_rounds = 0;
    std::size_t candidates = 0, conflicts = 0;
    int64_t wiring_cost = 0;            // aF, as the router's cost counts it
    std::map<std::string, int64_t> net_cost;
    std::vector<std::string> used;      // the routing's elements as phase lines
    int stale_phases = 0;
    std::string placement_hash;
    DescentReport descent;
};

// A cell's committed width and wiring, and whether to descend on its wiring after the first routing
struct CellRequest {
    int sites = 0, placement = 0;
    WiringPlan wiring;
    int attempt = 0;             // the placement to route, counted from 1; 0 searches up to six
    std::string placement_hash;  // what that placement must describe, where given
    const DescentLimits* descent = nullptr;
};

// Draws a cell from its CDL at the committed width: TAP and FILLn from the template alone,
// every other cell through the placer, packed within placement_sites, and the router
CellLayout build_cell(const Subckt& circuit, int sites, int placement_sites, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits, SolveReport& report);

// The same under a committed wiring bound, or with a descent on the wiring
CellLayout build_cell(const Subckt& circuit, const CellRequest& request, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits, SolveReport& report);

// The same with the devices packed within the whole cell
CellLayout build_cell(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits, SolveReport& report);

}  // namespace slice
