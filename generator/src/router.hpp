#pragma once

#include <cstdint>
#include <functional>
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
    int64_t cost = 0;                           // wiring capacitance in aF as the router's cost counts it
    std::map<std::string, int64_t> net_cost;    // each net's share, coupling split between the two nets
    std::vector<std::string> used;              // each used element as a phase line, sorted
    int stale_phases = 0;                       // phase lines that name no element of this routing
};

// What the router must hold to and where its solver starts
struct WiringPlan {
    bool bounded = false;
    int64_t bound = 0;                // aF; the cost may not exceed it
    std::vector<std::string> phases;  // used elements of an earlier routing, set as the solver's first values
};

// Metal1 tracks that signal wiring may use: a Via1's Metal1 on them keeps M1.b from both rails
std::vector<Coord> signal_tracks(const SliceTemplate& slice, const Kit& kit);

// Signal tracks on which a Via1 fits inside a carry pin, with M2.c1 past the cut at both ends
std::vector<Coord> carry_via_tracks(const SliceTemplate& slice, const Kit& kit);

// Sidewall coupling in aF of two edges of one metal that face each other over facing nm across
// gap nm, by the kit's extraction rule: sidewall / (gap + offset) per um of facing edge
double sidewall_coupling(const MetalCapacitance& metal, Coord gap, Coord facing);

// Draws the placed devices and connects every net on the template's Metal1 tracks and Metal2 columns
RoutedCell route_cell(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice,
                      const Kit& kit, const SolverLimits& limits, const WiringPlan& plan = {});

struct DescentReport;

// Limits of the wiring descent, all by count, and what to call at each gain
struct DescentLimits {
    int nets = 7;                         // nets re-routed in a round, the rest held
    int rounds = 400;
    unsigned round_rlimit = 60000000;
    unsigned round_conflicts = 20000;     // the SAT core's conflicts in each solve, which track its time better than the rlimit
    int round_solves = 20;                // solves in a round while the connection and island clauses are added
    uint64_t total_rlimit = 4000000000;
    std::function<void(const RoutedCell&, const DescentReport&)> on_gain;
};

struct DescentReport {
    int rounds = 0, gains = 0;
    uint64_t rlimit_used = 0;
    int64_t first_cost = 0;
    std::string stopped;  // why the descent ended
    int attempt = 0;      // the placement descended on, counted from 1, and its fingerprint
    std::string placement_hash;
};

// Routes once, from the committed routing where the plan holds one, then re-routes a few nets at a
// time with the rest held, each round asking for a lower cost under its own limits; returns the
// cheapest routing reached
RoutedCell descend_wiring(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice,
                          const Kit& kit, const SolverLimits& limits, const WiringPlan& plan, const DescentLimits& descent,
                          DescentReport& report);

// The cheaper of two routings; the first on a tie
const RoutedCell& cheaper(const RoutedCell& first, const RoutedCell& second);

}  // namespace slice
