#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "geometry.hpp"
#include "kit.hpp"
#include "placer.hpp"
#include "slice_template.hpp"

namespace slice {

// Where a signal port can be reached from outside the cell
struct PinAccess {
    Layer layer, pin_layer, text_layer;
    Box box;
};

struct RoutedCell {
    std::vector<Shape> shapes;                  // devices and wires, without the frame
    std::map<std::string, PinAccess> pins;      // signal ports only
    std::map<std::string, int> elements;        // wiring elements each routed net uses
    unsigned rlimit_used = 0;
    std::size_t candidates = 0, conflicts = 0;  // uses of elements by nets, and clashing element pairs
    int rounds = 0;                             // solves until every net held together
};

// Draws the placed devices and connects every net on the template's Metal1 tracks and Metal2 columns
RoutedCell route_cell(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice,
                      const Kit& kit, const SolverLimits& limits);

}  // namespace slice
