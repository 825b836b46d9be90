#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "kit.hpp"
#include "slice_template.hpp"

namespace slice {

// Metal1 that the recipe fixes before placement (pin pads)
struct FixedMetal {
    Box box;
    std::string net;
};

// One diffusion strip in each band, cut by gates shared between the bands:
// contact column 0, gate 0, contact column 1, gate 1, ... contact column N
struct RowProblem {
    std::string cell;
    int sites = 0;
    int gates = 1;
    Coord nmos_width = 0, pmos_width = 0;
    std::vector<std::string> nmos_nets, pmos_nets;  // net of each contact column, per band
    std::vector<FixedMetal> fixed_metal;
    std::vector<Box> fixed_poly;     // poly between the bands, joined to a gate
    std::vector<Box> poly_contacts;  // contacts on that poly
};

struct RowPlacement {
    std::vector<Coord> contact_x, gate_x;
    Coord activ_left = 0, activ_right = 0;
    Coord nmos_bottom = 0, pmos_bottom = 0;  // Activ, y
    int nmos_contacts = 0, pmos_contacts = 0;  // per column
};

struct SolverLimits {
    unsigned seed = 1;
    unsigned rlimit = 2000000;
};

// Contacts per column for a device of this width, and their centres from the Activ bottom
std::vector<Coord> contact_offsets(const Kit& kit, Coord device_width);

RowPlacement place_row(const RowProblem& problem, const SliceTemplate& slice, const Kit& kit,
                       const SolverLimits& limits);

}  // namespace slice
