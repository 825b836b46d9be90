#include "widths.hpp"

#include <toml++/toml.hpp>

#include "error.hpp"
#include "placer.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <functional>
#include <set>

namespace slice {

std::map<std::string, int> read_widths(const std::string& path)
{
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }

    const toml::table* widths = table["widths"].as_table();
    if (!widths) fail(path + ": missing table [widths]");

    std::map<std::string, int> result;
    for (const auto& [key, node] : *widths) {
        int line = static_cast<int>(node.source().begin.line);
        auto sites = node.value<int64_t>();
        if (!node.is_integer() || !sites) fail_at(path, line, std::string(key.str()) + ": width must be a whole number of sites");
        if (*sites < 1 || *sites > 1000) fail_at(path, line, std::string(key.str()) + ": width " + std::to_string(*sites) + " sites is out of range");
        result[std::string(key.str())] = static_cast<int>(*sites);
    }
    return result;
}

std::map<std::string, std::string> read_width_notes(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail(path + ": cannot be read");
    std::map<std::string, std::string> notes;
    std::string line, note;
    while (std::getline(in, line)) {
        if (line.rfind("# ", 0) == 0) {
            note = line.substr(2);
            continue;
        }
        auto equals = line.find(" = ");
        if (equals != std::string::npos && !note.empty() && line.find('#') == std::string::npos)
            notes[line.substr(0, equals)] = note;
        note.clear();
    }
    return notes;
}

int least_sites(const Subckt& circuit, const SliceTemplate& slice, const Kit& kit)
{
    const RowPitch pitch = RowPitch::from(kit, slice);
    Coord widest = 0;
    for (Channel channel : {Channel::N, Channel::P}) {
        auto devices = circuit.devices_of(channel);
        if (devices.empty()) continue;

        // components of the diffusion graph and the odd-degree nets in each
        std::map<std::string, int> degree;
        std::map<std::string, std::string> parent;
        std::function<std::string(const std::string&)> root = [&](const std::string& net) {
            auto found = parent.find(net);
            if (found == parent.end() || found->second == net) return net;
            return found->second = root(found->second);
        };
        for (const Device* device : devices) {
            ++degree[device->source];
            ++degree[device->drain];
            parent.emplace(device->source, device->source);
            parent.emplace(device->drain, device->drain);
            parent[root(device->source)] = root(device->drain);
        }
        std::map<std::string, int> odd;
        std::set<std::string> components;
        for (auto& [net, count] : degree) {
            components.insert(root(net));
            if (count % 2) ++odd[root(net)];
        }
        int strips = 0;
        for (const std::string& component : components) strips += std::max(1, odd[component] / 2);

        const int gaps = static_cast<int>(devices.size()) - 1;
        const int breaks = strips - 1;
        Coord span = 2 * pitch.edge + breaks * pitch.broken + (gaps - breaks) * pitch.uncontacted;
        widest = std::max(widest, span);
    }
    return static_cast<int>(ceil_to(widest, slice.site_width) / slice.site_width);
}

void write_widths(const std::string& path, const std::vector<WidthRecord>& records)
{
    std::ostringstream out;
    out << "# Cell widths in sites of 0.48 um, written by make widths (slicegen --prove-widths).\n"
           "# The build solves each cell at this width alone. Run make widths again after a change\n"
           "# to a cell, the template or the generator.\n\n[widths]\n";
    for (const WidthRecord& record : records) {
        if (!record.note.empty()) out << "# " << record.note << "\n";
        out << record.cell << " = " << record.sites << "\n";
    }
    write_whole_file(path, out.str());
}

}  // namespace slice
