#include "widths.hpp"

#include <toml++/toml.hpp>

#include "error.hpp"
#include "placer.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <functional>
#include <optional>
#include <regex>
#include <set>

namespace slice {

namespace {

toml::table parse_toml(const std::string& path)
{
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
}

}  // namespace

std::map<std::string, CellWidth> read_widths(const std::string& path)
{
    const toml::table table = parse_toml(path);

    const toml::table* widths = table["widths"].as_table();
    if (!widths) fail(path + ": missing table [widths]");

    std::map<std::string, CellWidth> result;
    for (const auto& [key, node] : *widths) {
        const int line = static_cast<int>(node.source().begin.line);
        const std::string name(key.str());
        auto count = [&](const toml::node* value, const std::string& what) {
            auto sites = value ? value->value<int64_t>() : std::optional<int64_t>();
            if (!value || !value->is_integer() || !sites) fail_at(path, line, name + ": " + what + " must be a whole number of sites");
            if (*sites < 1 || *sites > 1000) fail_at(path, line, name + ": " + what + " " + std::to_string(*sites) + " sites is out of range");
            return static_cast<int>(*sites);
        };
        CellWidth width;
        if (const toml::table* entry = node.as_table()) {
            for (const auto& [field, value] : *entry)
                if (field.str() != "sites" && field.str() != "placement")
                    fail_at(path, line, name + ": unknown key " + std::string(field.str()));
            width.sites = count(entry->get("sites"), "width");
            width.placement = count(entry->get("placement"), "placement width");
            if (width.placement > width.sites)
                fail_at(path, line, name + ": placement width " + std::to_string(width.placement) + " sites exceeds the cell's " + std::to_string(width.sites));
        } else {
            width.sites = count(&node, "width");
            width.placement = width.sites;
        }
        result[name] = width;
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
           "# The build solves each cell at this width alone, with its devices packed within the\n"
           "# placement width where one is given. Run make widths again after a change to a cell,\n"
           "# the template or the generator.\n\n[widths]\n";
    for (const WidthRecord& record : records) {
        if (!record.note.empty()) out << "# " << record.note << "\n";
        if (record.placement > 0 && record.placement != record.sites)
            out << record.cell << " = { sites = " << record.sites << ", placement = " << record.placement << " }\n";
        else
            out << record.cell << " = " << record.sites << "\n";
    }
    write_whole_file(path, out.str());
}

// WIRING FILE
std::map<std::string, WiringRecord> read_wiring(const std::string& path)
{
    const toml::table table = parse_toml(path);
    static const std::regex phase(R"(\S+ (along|across|column|via|gate_pad|pin_pad|carry_via|rail_pad) -?[0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+)");
    std::map<std::string, WiringRecord> result;
    for (const auto& [key, node] : table) {
        const int line = static_cast<int>(node.source().begin.line);
        const std::string name(key.str());
        const toml::table* entry = node.as_table();
        if (!entry) fail_at(path, line, name + ": a cell's wiring must be a table");
        for (const auto& [field, value] : *entry)
            if (field.str() != "bound" && field.str() != "rlimit" && field.str() != "phases" && field.str() != "sites" &&
                field.str() != "placement" && field.str() != "attempt" && field.str() != "placement_hash")
                fail_at(path, static_cast<int>(value.source().begin.line), name + ": unknown key " + std::string(field.str()));
        WiringRecord record;
        record.cell = name;
        auto bound = (*entry)["bound"].value<int64_t>();
        if (!(*entry)["bound"].is_integer() || !bound || *bound < 0)
            fail_at(path, line, name + ": bound must be a whole number of aF, zero or more");
        record.bound = *bound;
        auto rlimit = (*entry)["rlimit"].value<int64_t>();
        if (!(*entry)["rlimit"].is_integer() || !rlimit || *rlimit < 0) fail_at(path, line, name + ": rlimit must be a whole count");
        record.rlimit = static_cast<uint64_t>(*rlimit);
        auto whole = [&](const char* field, int low, int high) {
            auto value = (*entry)[field].value<int64_t>();
            if (!(*entry)[field].is_integer() || !value || *value < low || *value > high)
                fail_at(path, line, name + ": " + field + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
            return static_cast<int>(*value);
        };
        record.sites = whole("sites", 1, 1000);
        record.placement = whole("placement", 1, record.sites);
        record.attempt = whole("attempt", 1, 6);
        auto hash = (*entry)["placement_hash"].value<std::string>();
        if (!hash || !std::regex_match(*hash, std::regex("[0-9a-f]{16}")))
            fail_at(path, line, name + ": placement_hash must be 16 hexadecimal digits");
        record.placement_hash = *hash;
        const toml::array* phases = (*entry)["phases"].as_array();
        if (!phases) fail_at(path, line, name + ": phases must be an array of element lines");
        for (const toml::node& item : *phases) {
            const int at = static_cast<int>(item.source().begin.line);
            auto text = item.value<std::string>();
            if (!item.is_string() || !text || !std::regex_match(*text, phase))
                fail_at(path, at, name + ": a phase must read NET KIND X0 Y0 X1 Y1 with a router element kind");
            record.phases.push_back(*text);
        }
        result[name] = record;
    }

    // NOTES
    // A note is the comment line right under its cell's header, so a run that routes only some
    // cells writes the others back with their notes.
    std::ifstream in(path);
    std::string line, cell;
    while (std::getline(in, line)) {
        if (!cell.empty() && line.rfind("# ", 0) == 0 && result.count(cell)) result[cell].note = line.substr(2);
        cell.clear();
        if (line.size() > 2 && line.front() == '[' && line.back() == ']') cell = line.substr(1, line.size() - 2);
    }
    return result;
}

void write_wiring(const std::string& path, const std::vector<WiringRecord>& records)
{
    std::ostringstream out;
    out << "# Wiring cost bounds in aF and the solver's starting phases, written by make wiring\n"
           "# (slicegen --descend). The build routes each cell once with its cost at most the bound.\n"
           "# A phase names one used element of the best routing (net, kind and bounds in nm); phases\n"
           "# only guide the solver and never add shapes. Run make wiring again after make widths.\n";
    for (const WiringRecord& record : records) {
        out << "\n[" << record.cell << "]\n";
        if (!record.note.empty()) out << "# " << record.note << "\n";
        out << "bound = " << record.bound << "\nrlimit = " << record.rlimit << "\nsites = " << record.sites
            << "\nplacement = " << record.placement << "\nattempt = " << record.attempt << "\nplacement_hash = \""
            << record.placement_hash << "\"\nphases = [\n";
        for (const std::string& line : record.phases) out << "  \"" << line << "\",\n";
        out << "]\n";
    }
    write_whole_file(path, out.str());
}

}  // namespace slice
