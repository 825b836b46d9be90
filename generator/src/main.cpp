#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <iostream>
#include <map>
#include <thread>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "cells.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "kit.hpp"
#include "lef.hpp"
#include "slice_template.hpp"
#include "widths.hpp"

namespace {

const char* usage =
    "usage: slicegen [--template FILE] [--widths FILE] [--cells DIR] [--gds DIR] [--lef DIR]\n"
    "                [--site-lef FILE] [--pdk-root DIR] [--seed N] [--rlimit N] [--prove-widths] [--jobs N] [--trace] CELL...\n";

unsigned parse_count(const std::string& option, const std::string& text)
{
    try {
        std::size_t used = 0;
        unsigned long value = std::stoul(text, &used);
        if (used == text.size() && value > 0 && value < 4000000000UL) return static_cast<unsigned>(value);
    } catch (const std::exception&) {
    }
    slice::fail(option + ": '" + text + "' is not a positive count");
}

// WIDTH SEARCH
// From the odd-degree bound upward, the first width at which the placer and router finish;
// every cell not named keeps its committed width and its note
int prove_widths(const std::vector<std::string>& cells, std::map<std::string, int> widths,
                 std::map<std::string, std::string>& options, const slice::SliceTemplate& slice, const slice::Kit& kit,
                 const slice::SolverLimits& limits)
{
    const int tries = 16;
    std::map<std::string, std::string> notes = slice::read_width_notes(options["--widths"]);
    for (const std::string& name : cells) {
        std::string cdl = options["--cells"] + "/" + name + ".cdl";
        slice::Subckt circuit = slice::read_cdl(cdl, slice.nmos_model, slice.pmos_model);
        if (circuit.devices.empty()) slice::fail(cdl + ": " + name + " holds no devices, so its width is not searched");
        const int bound = slice::least_sites(circuit, slice, kit);
        std::string below = std::to_string(bound - 1) + " sites is below the odd-degree bound";

        // every width of the range at once, a thread each; each solve is deterministic on its own
        std::vector<std::string> failures(tries);
        std::vector<char> built(tries, 0);
        std::vector<std::thread> workers;
        const int parallel = static_cast<int>(parse_count("--jobs", options["--jobs"]));
        for (int first = 0; first < tries; first += parallel) {
            workers.clear();
            for (int k = first; k < std::min(tries, first + parallel); ++k)
                workers.emplace_back([&, k] {
                    try {
                        slice::SolveReport report;
                        slice::build_cell(circuit, bound + k, slice, kit, limits, report);
                        built[k] = 1;
                    } catch (const slice::Error& error) {
                        failures[k] = error.what();
                    }
                });
            for (std::thread& worker : workers) worker.join();
            if (std::find(built.begin(), built.end(), 1) != built.end()) break;
        }
        int found = 0;
        for (int k = 0; k < tries && !found; ++k) {
            if (built[k]) {
                found = bound + k;
                break;
            }
            if (failures[k].empty()) break;  // not tried
            below = std::to_string(bound + k) + " sites found no layout: " + failures[k];
            std::cout << "slicegen: " << name << " " << below << std::endl;
        }
        if (!found)
            slice::fail(name + ": no width from " + std::to_string(bound) + " to " + std::to_string(bound + tries - 1) + " sites: " + below);
        widths[name] = found;
        notes[name] = name + ": least width found " + std::to_string(found) + " sites (a search, not a proof), odd-degree bound " + std::to_string(bound) + ", rlimit " +
                      std::to_string(limits.rlimit) + " and seed " + std::to_string(limits.seed) + "; " + below;
        std::cout << "slicegen: " << notes[name] << std::endl;
    }
    std::vector<slice::WidthRecord> records;
    for (auto& [name, sites] : widths) records.push_back({name, sites, notes.count(name) ? notes[name] : ""});
    slice::write_widths(options["--widths"], records);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::map<std::string, std::string> options = {
        {"--template", "template/slice.toml"}, {"--widths", "cells/widths.toml"}, {"--cells", "cells"},
        {"--gds", "build/gds"}, {"--lef", "build/lef"}, {"--site-lef", ""}, {"--seed", "1"}, {"--rlimit", "400000000"}, {"--jobs", "1"},
        {"--pdk-root", std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : ""},
    };
    std::vector<std::string> cells;
    bool prove = false, trace = false;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--prove-widths") {
            prove = true;
            continue;
        }
        if (word == "--trace") {
            trace = true;
            continue;
        }
        if (word == "-h" || word == "--help") {
            std::cout << usage;
            return 0;
        }
        if (word.rfind("--", 0) == 0) {
            if (!options.count(word) || i + 1 >= argc) {
                std::cerr << "slicegen: unknown option or missing value: " << word << "\n" << usage;
                return 2;
            }
            options[word] = argv[++i];
        } else {
            cells.push_back(word);
        }
    }
    if (cells.empty() && options["--site-lef"].empty()) {
        std::cerr << usage;
        return 2;
    }

    try {
        slice::SliceTemplate slice = slice::SliceTemplate::load(options["--template"]);
        slice::Kit kit = slice::Kit::load(options["--pdk-root"], slice.kit_name, slice.rule_tables, slice.layer_map);
        slice::SolverLimits limits;
        limits.seed = parse_count("--seed", options["--seed"]);
        limits.rlimit = parse_count("--rlimit", options["--rlimit"]);
        limits.trace = trace;

        if (!options["--site-lef"].empty()) slice::write_site_lef(slice, options["--site-lef"]);
        if (cells.empty()) return 0;

        std::map<std::string, int> widths = slice::read_widths(options["--widths"]);
        if (prove) return prove_widths(cells, widths, options, slice, kit, limits);
        for (const std::string& name : cells) {
            auto width = widths.find(name);
            if (width == widths.end()) slice::fail(options["--widths"] + ": no width for cell " + name);
            std::string cdl = options["--cells"] + "/" + name + ".cdl";
            slice::Subckt circuit = slice::read_cdl(cdl, slice.nmos_model, slice.pmos_model);
            if (circuit.name != name) slice::fail(cdl + ": holds " + circuit.name + ", not " + name);

            auto start = std::chrono::steady_clock::now();
            slice::SolveReport report;
            slice::CellLayout layout = slice::build_cell(circuit, width->second, slice, kit, limits, report);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            slice::write_gds(layout, options["--gds"] + "/" + name + ".gds");
            slice::write_cell_lef(layout, slice, "cells/" + name + ".cdl", options["--lef"] + "/" + name + ".lef");
            std::cout << "slicegen: " << name << " " << width->second << " sites, " << layout.shapes.size() << " shapes, "
                      << seconds << " s";
            if (report.candidates > 0)
                std::cout << "; place " << report.place_seconds << " s, rlimit " << report.place_rlimit << " of " << limits.rlimit
                          << " (" << report.place_rounds << " descent rounds, placement " << report.attempts << "); route " << report.route_seconds << " s, rlimit "
                          << report.route_rlimit << " of " << limits.rlimit << " (" << report.candidates << " uses, "
                          << report.conflicts << " clashing pairs, " << report.route_rounds << " solves)";
            std::cout << std::endl;
        }
    } catch (const slice::Error& error) {
        std::cerr << "slicegen: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "slicegen: internal error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
