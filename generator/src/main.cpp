#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <iostream>
#include <map>
#include <mutex>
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
    "                [--wiring FILE] [--site-lef FILE] [--pdk-root DIR] [--seed N] [--rlimit N] [--prove-widths]\n"
    "                [--descend] [--fresh] [--round-rlimit N] [--round-conflicts N] [--descent-rounds N] [--descent-nets N] [--jobs N] [--trace] CELL...\n";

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
// The least placement width comes first, from the odd-degree bound up to the first width that
// the placer alone can pack. Then cell widths go upward from there, and at each cell width the
// placement widths from the least up to three sites more, in that order; the first pair that
// places and routes is kept. Every cell not named keeps its committed width and its note.
int prove_widths(const std::vector<std::string>& cells, std::map<std::string, slice::CellWidth> widths,
                 std::map<std::string, std::string>& options, const slice::SliceTemplate& slice, const slice::Kit& kit,
                 const slice::SolverLimits& limits)
{
    const int cell_tries = 16, placement_tries = 4;
    std::map<std::string, std::string> notes = slice::read_width_notes(options["--widths"]);
    const int parallel = static_cast<int>(parse_count("--jobs", options["--jobs"]));
    for (const std::string& name : cells) {
        std::string cdl = options["--cells"] + "/" + name + ".cdl";
        slice::Subckt circuit = slice::read_cdl(cdl, slice.nmos_model, slice.pmos_model);
        if (circuit.devices.empty()) slice::fail(cdl + ": " + name + " holds no devices, so its width is not searched");
        const int bound = slice::least_sites(circuit, slice, kit);

        int packed = 0;
        std::string unpacked = std::to_string(bound - 1) + " sites is below the odd-degree bound";
        for (int sites = bound; sites < bound + cell_tries && !packed; ++sites) {
            try {
                slice::place_devices(circuit, sites, slice, kit, limits);
                packed = sites;
            } catch (const slice::Error& error) {
                unpacked = error.what();
            }
        }
        if (!packed) slice::fail(name + ": the placer packs it within no width from " + std::to_string(bound) + " sites: " + unpacked);

        // every pair of the list, a thread each; each solve is deterministic on its own
        std::vector<slice::CellWidth> pairs;
        for (int sites = packed; sites < packed + cell_tries; ++sites)
            for (int placement = packed; placement <= std::min(sites, packed + placement_tries - 1); ++placement) pairs.push_back({sites, placement});
        const int tries = static_cast<int>(pairs.size());
        std::vector<std::string> failures(tries);
        std::vector<char> built(tries, 0);
        for (int first = 0; first < tries; first += parallel) {
            std::vector<std::thread> workers;
            for (int k = first; k < std::min(tries, first + parallel); ++k)
                workers.emplace_back([&, k] {
                    try {
                        slice::SolveReport report;
                        slice::build_cell(circuit, pairs[k].sites, pairs[k].placement, slice, kit, limits, report);
                        built[k] = 1;
                    } catch (const slice::Error& error) {
                        failures[k] = error.what();
                    }
                });
            for (std::thread& worker : workers) worker.join();
            if (std::find(built.begin(), built.end(), 1) != built.end()) break;
        }
        int found = -1;
        std::string below = std::to_string(packed - 1) + " sites cannot be packed: " + unpacked;
        for (int k = 0; k < tries; ++k) {
            if (built[k]) {
                found = k;
                break;
            }
            if (failures[k].empty()) break;  // not tried
            below = std::to_string(pairs[k].sites) + " sites packed within " + std::to_string(pairs[k].placement) + " found no layout: " + failures[k];
            std::cout << "slicegen: " << name << " " << below << std::endl;
        }
        if (found < 0) slice::fail(name + ": no width from " + std::to_string(packed) + " to " + std::to_string(packed + cell_tries - 1) + " sites: " + below);
        widths[name] = pairs[found];
        notes[name] = name + ": least width found " + std::to_string(pairs[found].sites) + " sites packed within " +
                      std::to_string(pairs[found].placement) + " (a search, not a proof), odd-degree bound " + std::to_string(bound) +
                      ", least packing " + std::to_string(packed) + ", rlimit " + std::to_string(limits.rlimit) + " and seed " +
                      std::to_string(limits.seed) + "; " + below;
        std::cout << "slicegen: " << notes[name] << std::endl;
    }
    std::vector<slice::WidthRecord> records;
    for (auto& [name, width] : widths) records.push_back({name, width.sites, notes.count(name) ? notes[name] : "", width.placement});
    slice::write_widths(options["--widths"], records);
    return 0;
}

// Routes a cell once under a committed record: its bound, its routing as phases and its placement
void route_under(const slice::WiringRecord& record, slice::CellRequest& request)
{
    request.wiring.bounded = true;
    request.wiring.bound = record.bound;
    request.wiring.phases = record.phases;
    request.attempt = record.attempt;
    request.placement_hash = record.placement_hash;
}

}  // namespace

int main(int argc, char** argv)
{
    std::map<std::string, std::string> options = {
        {"--template", "template/slice.toml"}, {"--widths", "cells/widths.toml"}, {"--cells", "cells"},
        {"--gds", "build/gds"}, {"--lef", "build/lef"}, {"--site-lef", ""}, {"--seed", "1"}, {"--rlimit", "400000000"}, {"--jobs", "1"},
        {"--wiring", "cells/wiring.toml"}, {"--round-rlimit", "60000000"}, {"--round-conflicts", "20000"}, {"--descent-rounds", "400"}, {"--descent-nets", "7"},
        {"--pdk-root", std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : ""},
    };
    std::vector<std::string> cells;
    bool prove = false, trace = false, descend = false, fresh = false;
    const std::map<std::string, bool*> flags = {{"--prove-widths", &prove}, {"--trace", &trace}, {"--descend", &descend}, {"--fresh", &fresh}};
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (flags.count(word)) {
            *flags.at(word) = true;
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
        slice::Kit kit = slice::Kit::load(options["--pdk-root"], slice.kit_name, slice.rule_tables, slice.layer_map, slice.extraction);
        slice::SolverLimits limits;
        limits.seed = parse_count("--seed", options["--seed"]);
        limits.rlimit = parse_count("--rlimit", options["--rlimit"]);
        limits.trace = trace;

        if (!options["--site-lef"].empty()) slice::write_site_lef(slice, options["--site-lef"]);
        if (cells.empty()) return 0;

        std::map<std::string, slice::CellWidth> widths = slice::read_widths(options["--widths"]);
        if (prove) return prove_widths(cells, widths, options, slice, kit, limits);
        std::map<std::string, slice::WiringRecord> wiring;
        if (!descend || std::ifstream(options["--wiring"]).good()) wiring = slice::read_wiring(options["--wiring"]);
        slice::DescentLimits descent;
        descent.round_rlimit = parse_count("--round-rlimit", options["--round-rlimit"]);
        descent.round_conflicts = parse_count("--round-conflicts", options["--round-conflicts"]);
        descent.rounds = options["--descent-rounds"] == "0" ? 0 : static_cast<int>(parse_count("--descent-rounds", options["--descent-rounds"]));
        descent.nets = static_cast<int>(parse_count("--descent-nets", options["--descent-nets"]));

        // CELLS, JOBS AT ONCE IN A DESCENT
        std::vector<std::string> lines(cells.size()), failures(cells.size());
        std::vector<slice::WiringRecord> found(cells.size());
        std::mutex writing;
        // the committed records with every cell that this run has routed so far in their place
        auto save_wiring = [&] {
            std::map<std::string, slice::WiringRecord> all = wiring;
            for (const slice::WiringRecord& record : found)
                if (!record.cell.empty()) all[record.cell] = record;
            std::vector<slice::WiringRecord> records;
            for (auto& [cell, entry] : all) records.push_back(entry);
            slice::write_wiring(options["--wiring"], records);
        };
        auto draw = [&](std::size_t index) {
            const std::string& name = cells[index];
            auto width = widths.find(name);
            if (width == widths.end()) slice::fail(options["--widths"] + ": no width for cell " + name);
            std::string cdl = options["--cells"] + "/" + name + ".cdl";
            slice::Subckt circuit = slice::read_cdl(cdl, slice.nmos_model, slice.pmos_model);
            if (circuit.name != name) slice::fail(cdl + ": holds " + circuit.name + ", not " + name);

            slice::CellRequest request;
            request.sites = width->second.sites;
            request.placement = width->second.placement;
            // a descent starts from the committed routing where one was made at these widths, and
            // writes the wiring file again at each gain, so a run that is stopped keeps its best
            slice::DescentLimits own = descent;
            auto record_of = [&](int64_t cost, const std::vector<std::string>& used, const slice::DescentReport& progress, int attempt,
                                 const std::string& hash, const std::string& ending) {
                slice::WiringRecord record;
                record.cell = name;
                record.bound = cost;
                record.rlimit = progress.rlimit_used;
                record.sites = request.sites;
                record.placement = request.placement;
                record.attempt = attempt;
                record.placement_hash = hash;
                record.phases = used;
                record.note = name + ": least cost " + std::to_string(cost) + " aF from " + std::to_string(progress.first_cost) +
                              " after " + std::to_string(progress.rounds) + " rounds (" + std::to_string(progress.gains) + " gains) of " +
                              std::to_string(descent.nets) + " nets, round rlimit " + std::to_string(descent.round_rlimit) + " and " +
                              std::to_string(descent.round_conflicts) + " conflicts, seed " + std::to_string(limits.seed) + "; " + ending;
                return record;
            };
            if (descend) {
                if (circuit.devices.empty()) slice::fail(cdl + ": " + name + " holds no devices, so it has no wiring to descend on");
                auto committed = wiring.find(name);
                if (!fresh && committed != wiring.end() && committed->second.sites == request.sites &&
                    committed->second.placement == request.placement)
                    route_under(committed->second, request);
                own.on_gain = [&, index](const slice::RoutedCell& routed, const slice::DescentReport& progress) {
                    std::lock_guard<std::mutex> lock(writing);
                    found[index] = record_of(routed.cost, routed.used, progress, progress.attempt, progress.placement_hash,
                                             "the descent had not ended when this was written");
                    save_wiring();
                };
                request.descent = &own;
            } else if (!circuit.devices.empty()) {
                auto committed = wiring.find(name);
                if (committed == wiring.end())
                    slice::fail(options["--wiring"] + ": no wiring bound for cell " + name + "; run make wiring");
                const slice::WiringRecord& record = committed->second;
                if (record.sites != request.sites || record.placement != request.placement)
                    slice::fail(options["--wiring"] + ": " + name + " was routed at " + std::to_string(record.sites) + " sites packed within " +
                                std::to_string(record.placement) + ", not at its committed width; run make wiring");
                route_under(record, request);
            }

            auto start = std::chrono::steady_clock::now();
            slice::SolveReport report;
            slice::CellLayout layout = slice::build_cell(circuit, request, slice, kit, limits, report);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            slice::write_gds(layout, options["--gds"] + "/" + name + ".gds");
            slice::write_cell_lef(layout, slice, "cells/" + name + ".cdl", options["--lef"] + "/" + name + ".lef");
            if (report.candidates > 0)
                slice::write_whole_file(options["--gds"] + "/" + name + ".wiring",
                                        "wiring_aF = " + std::to_string(report.wiring_cost) + "\n");
            std::ostringstream line;
            line << "slicegen: " << name << " " << width->second.sites << " sites, " << layout.shapes.size() << " shapes, " << seconds << " s";
            if (report.candidates > 0)
                line << "; place " << report.place_seconds << " s, rlimit " << report.place_rlimit << " of " << limits.rlimit << " ("
                     << report.place_rounds << " descent rounds, placement " << report.attempts << "); route " << report.route_seconds
                     << " s, rlimit " << report.route_rlimit << " of " << limits.rlimit << " (" << report.candidates << " uses, "
                     << report.conflicts << " clashing pairs, " << report.route_rounds << " solves); wiring " << report.wiring_cost << " aF";
            if (request.wiring.bounded)
                line << " against the bound " << request.wiring.bound << " (" << report.stale_phases << " of " << request.wiring.phases.size()
                     << " phases stale)";
            if (trace)
                for (auto& [net, share] : report.net_cost) line << " " << net << " " << share;
            lines[index] = line.str();

            if (descend) {
                std::lock_guard<std::mutex> lock(writing);
                found[index] = record_of(report.wiring_cost, report.used, report.descent, report.attempts, report.placement_hash,
                                         "stopped by " + report.descent.stopped);
            }
        };
        const std::size_t parallel = descend ? parse_count("--jobs", options["--jobs"]) : 1;
        for (std::size_t first = 0; first < cells.size(); first += parallel) {
            std::vector<std::thread> workers;
            for (std::size_t k = first; k < std::min(cells.size(), first + parallel); ++k)
                workers.emplace_back([&, k] {
                    try {
                        draw(k);
                    } catch (const slice::Error& error) {
                        failures[k] = error.what();
                    }
                });
            for (std::thread& worker : workers) worker.join();
            for (std::size_t k = first; k < std::min(cells.size(), first + parallel); ++k) {
                if (!failures[k].empty()) slice::fail(failures[k]);
                std::cout << lines[k] << std::endl;
                if (descend) std::cout << "slicegen: " << found[k].note << std::endl;
            }
        }
        if (descend) save_wiring();
    } catch (const slice::Error& error) {
        std::cerr << "slicegen: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "slicegen: internal error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
