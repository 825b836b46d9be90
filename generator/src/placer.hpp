#pragma once

#include <string>
#include <vector>

#include <z3++.h>

#include "cdl.hpp"
#include "geometry.hpp"
#include "kit.hpp"
#include "slice_template.hpp"

namespace slice {

struct SolverLimits {
    unsigned seed = 1;
    unsigned rlimit = 400000000;
    bool trace = false;  // print each solve's progress to standard error
};

// Spacings along a row, each from the kit's rule table
struct RowPitch {
    Coord gate_to_contact = 0;  // Cnt.f: gate centre to contact centre
    Coord contact_to_end = 0;   // Cnt.c: contact centre to the Activ end
    Coord uncontacted = 0;      // Gat.b: gates sharing a diffusion that has no contact
    Coord contacted = 0;        // Cnt.f: gates on both sides of one contact
    Coord broken = 0;           // Act.b: gates on both sides of a diffusion break
    Coord edge = 0;             // side keep-out to the outer gate centre

    static RowPitch from(const Kit& kit, const SliceTemplate& slice);
};

// One device in its column, with the net of each diffusion side
struct Slot {
    const Device* device = nullptr;
    std::string left, right;
};

struct Placement {
    std::vector<Coord> gate_x;           // one per column
    std::vector<Slot> nmos, pmos;        // one per column; device is null where the band is empty
    Coord nmos_bottom = 0, pmos_top = 0;  // Activ edges on the rail side of each band
    int rounds = 0;                      // bisection rounds on the cost after the first solve
    unsigned rlimit_used = 0;
};

// One line for each column: its x, and each band's left net, gate and right net
std::string describe(const Placement& placement);

// A short fingerprint of describe(placement), to tie committed wiring to the placement it was routed on
std::string placement_hash(const Placement& placement);

// What a solver has spent of its rlimit so far
unsigned rlimit_count(const z3::solver& solver);

// One check that may spend at most budget more of the rlimit; a z3 exception stops the build,
// naming what was being solved
z3::check_result check_within(z3::solver& solver, const z3::expr_vector& assumptions, unsigned budget,
                              const std::string& what);

// Nets whose only use is the shared diffusion of two devices; they get no contact
bool is_internal_node(const Subckt& circuit, const std::string& net);

// Orders the devices of each band with flips and shared diffusion, packed within placement_sites,
// and spreads them over the cell's sites; a placement in excluded is never given again
Placement place_devices(const Subckt& circuit, int sites, int placement_sites, const SliceTemplate& slice, const Kit& kit,
                        const SolverLimits& limits, const std::vector<Placement>& excluded = {});

// The same, packed within the whole cell
Placement place_devices(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                        const SolverLimits& limits, const std::vector<Placement>& excluded = {});

}  // namespace slice
