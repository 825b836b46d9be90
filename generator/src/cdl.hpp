#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace slice {

enum class Channel { N, P };

struct Device {
    std::string name;
    std::string drain, gate, source, bulk;
    std::string model;
    Channel channel = Channel::N;
    Coord width = 0, length = 0;
    int line = 0;
};

struct Port {
    std::string name;
    char direction = 'B';  // I, O or B as *.PININFO gives it
};

struct Subckt {
    std::string name;
    std::string file;
    std::vector<Port> ports;
    std::vector<Device> devices;

    bool has_port(const std::string& net) const;
    std::vector<const Device*> devices_of(Channel channel) const;
};

// One .SUBCKT with sg13_lv MOS devices; nmos_model and pmos_model name the kit's devices
Subckt read_cdl(const std::string& path, const std::string& nmos_model, const std::string& pmos_model);

// SPICE number with an optional scale suffix, in metres, to nanometres
Coord spice_length_nm(const std::string& text);

}  // namespace slice
