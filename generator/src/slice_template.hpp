#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"

namespace slice {

struct Span {
    Coord low = 0, high = 0;
};

// The bit-slice template, in nanometres
struct SliceTemplate {
    std::string path;

    std::string kit_name, layer_map, extraction;
    std::vector<std::string> rule_tables;  // the first table that holds a rule gives its value
    std::string nmos_model, pmos_model;
    Coord gate_length = 0;

    std::string site_name, site_class, site_symmetry;
    Coord site_width = 0, height = 0;

    std::vector<std::string> horizontal_layers, vertical_layers;
    Coord horizontal_pitch = 0, horizontal_first = 0;
    int horizontal_count = 0;
    Coord vertical_pitch = 0, vertical_first = 0;

    std::string rail_layer;
    Coord rail_width = 0;

    Span nwell;
    Coord nwell_overhang = 0;
    Span psd;
    Coord psd_overhang = 0;

    Span nmos_band, pmos_band;

    Coord keepout_activ = 0, keepout_gatpoly = 0, keepout_metal1 = 0, keepout_metal2 = 0;
    bool top_bottom_keepout = true;

    int tap_sites = 0, tap_spacing_sites = 0;
    Span ntap, ptap, ptap_psd;
    Coord ptap_psd_overhang = 0;

    std::string carry_layer;
    int ci_site = 0, co_site = 0;
    Coord carry_width = 0, carry_length = 0, carry_centre = 0;

    static SliceTemplate load(const std::string& path);

    Coord vertical_track(int site) const { return vertical_first + site * vertical_pitch; }
    Coord horizontal_track(int index) const { return horizontal_first + index * horizontal_pitch; }
};

}  // namespace slice
