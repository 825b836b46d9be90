#include <chrono>
#include <cstdlib>
#include <iostream>
#include <map>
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
    "                [--site-lef FILE] [--pdk-root DIR] [--seed N] [--rlimit N] CELL...\n";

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

}  // namespace

int main(int argc, char** argv)
{
    std::map<std::string, std::string> options = {
        {"--template", "template/slice.toml"}, {"--widths", "cells/widths.toml"}, {"--cells", "cells"},
        {"--gds", "build/gds"}, {"--lef", "build/lef"}, {"--site-lef", ""}, {"--seed", "1"}, {"--rlimit", "400000000"},
        {"--pdk-root", std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : ""},
    };
    std::vector<std::string> cells;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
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

        if (!options["--site-lef"].empty()) slice::write_site_lef(slice, options["--site-lef"]);
        if (cells.empty()) return 0;

        std::map<std::string, int> widths = slice::read_widths(options["--widths"]);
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
                          << " (" << report.place_rounds << " bisection rounds, placement " << report.attempts << "); route " << report.route_seconds << " s, rlimit "
                          << report.route_rlimit << " of " << limits.rlimit << " (" << report.candidates << " candidates, "
                          << report.conflicts << " conflicts)";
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
