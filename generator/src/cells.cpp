#include "cells.hpp"

#include <chrono>
#include <iostream>
#include <regex>

#include "error.hpp"
#include "router.hpp"

namespace slice {

namespace {

struct Layers {
    Layer activ, gatpoly, cont, psd, nwell, metal1, metal1_pin, metal1_text, boundary;

    explicit Layers(const Kit& kit)
        : activ(kit.layer("Activ.drawing")),
          gatpoly(kit.layer("GatPoly.drawing")),
          cont(kit.layer("Cont.drawing")),
          psd(kit.layer("pSD.drawing")),
          nwell(kit.layer("NWell.drawing")),
          metal1(kit.layer("Metal1.drawing")),
          metal1_pin(kit.layer("Metal1.pin")),
          metal1_text(kit.layer("Metal1.text")),
          boundary(kit.layer("prBoundary.boundary"))
    {
    }
};

PinDirection direction_of(const Port& port)
{
    if (port.direction == 'I') return PinDirection::Input;
    if (port.direction == 'O') return PinDirection::Output;
    return PinDirection::Inout;
}

void add_pin(CellLayout& cell, const Layer& drawing, const Layer& pin_layer, const Layer& text_layer, const Port& port,
             const Box& box, Coord label_x, Coord label_y)
{
    Pin pin;
    pin.name = port.name;
    pin.direction = direction_of(port);
    if (port.name == "VDD") pin.use = PinUse::Power;
    if (port.name == "VSS") pin.use = PinUse::Ground;
    if (pin.use != PinUse::Signal) pin.direction = PinDirection::Inout;
    pin.shapes.push_back({drawing, box, port.name});
    cell.add(pin_layer, box, port.name);
    cell.labels.push_back({text_layer, label_x, label_y, port.name});
    cell.pins.push_back(pin);
}

// FRAME SHARED BY EVERY ROW CELL
// Boundary, wells, implant and rails; pins are added by the caller in port order
CellLayout frame(const Subckt& circuit, int sites, const SliceTemplate& slice, const Layers& layers)
{
    CellLayout cell;
    cell.name = circuit.name;
    cell.width = sites * slice.site_width;
    cell.height = slice.height;
    const Coord width = cell.width, height = cell.height, rail = slice.rail_width / 2;

    cell.add(layers.boundary, {0, 0, width, height});
    cell.add(layers.nwell, {-slice.nwell_overhang, slice.nwell.low, width + slice.nwell_overhang, slice.nwell.high});
    cell.add(layers.psd, {-slice.psd_overhang, slice.psd.low, width + slice.psd_overhang, slice.psd.high});
    cell.add(layers.metal1, {0, -rail, width, rail}, "VSS");
    cell.add(layers.metal1, {0, height - rail, width, height + rail}, "VDD");
    return cell;
}

Box vss_rail(const CellLayout& cell, const SliceTemplate& slice)
{
    return {0, -slice.rail_width / 2, cell.width, slice.rail_width / 2};
}

Box vdd_rail(const CellLayout& cell, const SliceTemplate& slice)
{
    return {0, cell.height - slice.rail_width / 2, cell.width, cell.height + slice.rail_width / 2};
}

// rails on the cell's edges, signal pins where the router put them; a cell without devices has
// no signal pins
void add_pins(CellLayout& cell, const Subckt& circuit, const Layers& layers, const SliceTemplate& slice,
              const std::map<std::string, PinAccess>& signal_pins)
{
    for (const Port& port : circuit.ports) {
        if (port.name == "VSS") {
            add_pin(cell, layers.metal1, layers.metal1_pin, layers.metal1_text, port, vss_rail(cell, slice), cell.width / 2, 0);
        } else if (port.name == "VDD") {
            add_pin(cell, layers.metal1, layers.metal1_pin, layers.metal1_text, port, vdd_rail(cell, slice), cell.width / 2,
                    cell.height);
        } else {
            auto found = signal_pins.find(port.name);
            if (found == signal_pins.end()) fail(circuit.file + ": port " + port.name + " of " + circuit.name + " reaches no device");
            const PinAccess& access = found->second;
            add_pin(cell, access.layer, access.pin_layer, access.text_layer, port, access.box,
                    (access.box.x0 + access.box.x1) / 2, (access.box.y0 + access.box.y1) / 2);
        }
    }
}

void require_supplies(const Subckt& circuit)
{
    if (!circuit.has_port("VDD") || !circuit.has_port("VSS"))
        fail(circuit.file + ": " + circuit.name + " must have ports VDD and VSS");
}

// TAP
CellLayout build_tap(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit)
{
    require_supplies(circuit);
    if (!circuit.devices.empty()) fail(circuit.file + ": TAP holds no devices");
    if (sites != slice.tap_sites)
        fail(circuit.file + ": TAP is " + std::to_string(sites) + " sites wide, the template says " + std::to_string(slice.tap_sites));
    Layers layers(kit);
    CellLayout cell = frame(circuit, sites, slice, layers);
    cell.cell_class = CellClass::WellTap;

    cell.add(layers.activ, {0, slice.ntap.low, cell.width, slice.ntap.high}, "VDD");
    cell.add(layers.activ, {0, slice.ptap.low, cell.width, slice.ptap.high}, "VSS");
    cell.add(layers.psd, {-slice.ptap_psd_overhang, slice.ptap_psd.low, cell.width + slice.ptap_psd_overhang, slice.ptap_psd.high});

    // one contact on each site centre, so the contacts of any two TAPs coincide or stand apart
    const Coord contact = kit.rule("Cnt.a");
    const Coord ntap_centre = (slice.ntap.low + slice.ntap.high) / 2;
    const Coord ptap_centre = (slice.ptap.low + slice.ptap.high) / 2;
    for (int site = 0; site < sites; ++site) {
        Coord x = slice.vertical_track(site);
        cell.add(layers.cont, Box::centred(x, ntap_centre, contact, contact), "VDD");
        cell.add(layers.cont, Box::centred(x, ptap_centre, contact, contact), "VSS");
    }

    add_pins(cell, circuit, layers, slice, {});
    return cell;
}

// FILLn
CellLayout build_fill(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit, int named_sites)
{
    require_supplies(circuit);
    if (!circuit.devices.empty()) fail(circuit.file + ": " + circuit.name + " holds no devices");
    if (sites != named_sites)
        fail(circuit.name + ": committed width " + std::to_string(sites) + " sites differs from its name");
    Layers layers(kit);
    CellLayout cell = frame(circuit, sites, slice, layers);
    cell.cell_class = CellClass::Spacer;
    add_pins(cell, circuit, layers, slice, {});
    return cell;
}

// CELLS WITH DEVICES
// Every such cell goes through the one placer and router
CellLayout build_devices(const Subckt& circuit, const CellRequest& request, const SliceTemplate& slice, const Kit& kit,
                         const SolverLimits& limits, SolveReport& report)
{
    const int sites = request.sites, placement_sites = request.placement;
    require_supplies(circuit);
    // a placement the router cannot finish is excluded and the placer asked again, a fixed number of times
    const int attempts = 6;
    std::vector<Placement> failed;
    std::string last_failure;
    Placement placement;
    RoutedCell routed;
    for (int attempt = 1;; ++attempt) {
        auto start = std::chrono::steady_clock::now();
        try {
            placement = place_devices(circuit, sites, placement_sites, slice, kit, limits, failed);
        } catch (const Error& error) {
            if (failed.empty()) throw;
            fail(last_failure + " (no further placement after " + std::to_string(failed.size()) + ": " + error.what() + ")");
        }
        auto placed = std::chrono::steady_clock::now();
        if (limits.trace) std::cerr << describe(placement);
        report.place_seconds += std::chrono::duration<double>(placed - start).count();

        // under a committed bound only the committed placement is routed; the ones before it are
        // excluded without routing, as the unbounded search excluded them
        if (request.attempt > 0 && attempt < request.attempt) {
            failed.push_back(placement);
            continue;
        }
        if (request.attempt > 0 && !request.placement_hash.empty() && placement_hash(placement) != request.placement_hash)
            fail(circuit.name + ": placement " + std::to_string(attempt) + " differs from the one that make wiring routed (" +
                 placement_hash(placement) + " against " + request.placement_hash + "); run make wiring");
        report.descent.attempt = attempt;
        report.descent.placement_hash = placement_hash(placement);
        try {
            routed = request.descent ? descend_wiring(circuit, placement, sites, slice, kit, limits, request.wiring, *request.descent, report.descent)
                                     : route_cell(circuit, placement, sites, slice, kit, limits, request.wiring);
            report.route_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - placed).count();
            report.attempts = attempt;
            break;
        } catch (const Error& error) {
            report.route_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - placed).count();
            if (attempt == attempts || request.attempt > 0 || std::string(error.what()).find("no routing") == std::string::npos)
                fail(std::string(error.what()) + " (placement " + std::to_string(attempt) + " of " + std::to_string(attempts) + ")");
            failed.push_back(placement);
            last_failure = error.what();
        }
    }
    report.place_rlimit = placement.rlimit_used;
    report.place_rounds = placement.rounds;
    report.route_rlimit = routed.rlimit_used;
    report.candidates = routed.candidates;
    report.conflicts = routed.conflicts;
    report.route_rounds = routed.rounds;
    report.wiring_cost = routed.cost;
    report.net_cost = routed.net_cost;
    report.used = routed.used;
    report.stale_phases = routed.stale_phases;
    report.placement_hash = placement_hash(placement);

    Layers layers(kit);
    CellLayout cell = frame(circuit, sites, slice, layers);
    for (const Shape& shape : routed.shapes) cell.shapes.push_back(shape);

    add_pins(cell, circuit, layers, slice, routed.pins);
    return cell;
}

}  // namespace

CellLayout build_cell(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits, SolveReport& report)
{
    return build_cell(circuit, sites, sites, slice, kit, limits, report);
}

CellLayout build_cell(const Subckt& circuit, int sites, int placement_sites, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits, SolveReport& report)
{
    CellRequest request;
    request.sites = sites;
    request.placement = placement_sites;
    return build_cell(circuit, request, slice, kit, limits, report);
}

CellLayout build_cell(const Subckt& circuit, const CellRequest& request, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits, SolveReport& report)
{
    const int sites = request.sites;
    std::smatch match;
    if (circuit.name == "TAP") return build_tap(circuit, sites, slice, kit);
    if (std::regex_match(circuit.name, match, std::regex(R"(FILL([0-9]+))")))
        return build_fill(circuit, sites, slice, kit, std::stoi(match[1]));
    if (circuit.devices.empty()) fail(circuit.file + ": " + circuit.name + " holds no devices and is neither TAP nor FILLn");
    return build_devices(circuit, request, slice, kit, limits, report);
}

}  // namespace slice
