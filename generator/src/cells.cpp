#include "cells.hpp"

#include <regex>

#include "error.hpp"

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

void add_pin(CellLayout& cell, const Layers& layers, const Port& port, const std::vector<Box>& boxes, Coord label_x,
             Coord label_y)
{
    Pin pin;
    pin.name = port.name;
    pin.direction = direction_of(port);
    if (port.name == "VDD") pin.use = PinUse::Power;
    if (port.name == "VSS") pin.use = PinUse::Ground;
    if (pin.use != PinUse::Signal) pin.direction = PinDirection::Inout;
    for (const Box& box : boxes) {
        pin.shapes.push_back({layers.metal1, box, port.name});
        cell.add(layers.metal1_pin, box, port.name);
    }
    cell.labels.push_back({layers.metal1_text, label_x, label_y, port.name});
    cell.pins.push_back(pin);
}

const Port& port_named(const Subckt& circuit, const std::string& name)
{
    for (const Port& port : circuit.ports)
        if (port.name == name) return port;
    fail(circuit.file + ": " + circuit.name + " has no port " + name);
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

void add_pins_in_order(CellLayout& cell, const Subckt& circuit, const Layers& layers, const SliceTemplate& slice,
                       const std::map<std::string, std::pair<std::vector<Box>, std::pair<Coord, Coord>>>& signal_pins)
{
    for (const Port& port : circuit.ports) {
        if (port.name == "VSS") {
            add_pin(cell, layers, port, {vss_rail(cell, slice)}, cell.width / 2, 0);
        } else if (port.name == "VDD") {
            add_pin(cell, layers, port, {vdd_rail(cell, slice)}, cell.width / 2, cell.height);
        } else {
            auto found = signal_pins.find(port.name);
            if (found == signal_pins.end()) fail(circuit.file + ": port " + port.name + " of " + circuit.name + " is not drawn");
            add_pin(cell, layers, port, found->second.first, found->second.second.first, found->second.second.second);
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

    add_pins_in_order(cell, circuit, layers, slice, {});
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
    add_pins_in_order(cell, circuit, layers, slice, {});
    return cell;
}

// INV_X1
// One gate shared by both bands; A enters on a poly bar left of the gate, Y leaves on the drain column
CellLayout build_inverter(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                          const SolverLimits& limits)
{
    require_supplies(circuit);
    auto nmos = circuit.devices_of(Channel::N);
    auto pmos = circuit.devices_of(Channel::P);
    if (nmos.size() != 1 || pmos.size() != 1)
        fail(circuit.file + ": " + circuit.name + " must hold one nMOS and one pMOS");
    const Device& n = *nmos.front();
    const Device& p = *pmos.front();
    auto source_drain = [&](const Device& device, const std::string& rail) {
        if (device.source == rail) return std::make_pair(device.source, device.drain);
        if (device.drain == rail) return std::make_pair(device.drain, device.source);
        fail(circuit.file + ":" + std::to_string(device.line) + ": " + device.name + " does not reach " + rail);
    };
    auto [n_source, n_drain] = source_drain(n, "VSS");
    auto [p_source, p_drain] = source_drain(p, "VDD");
    if (n.gate != p.gate || n_drain != p_drain)
        fail(circuit.file + ": " + circuit.name + " is not an inverter");
    if (n.length != slice.gate_length || p.length != slice.gate_length)
        fail(circuit.file + ": " + circuit.name + " gate length differs from the template's");
    const std::string input = n.gate, output = n_drain;
    port_named(circuit, input);
    port_named(circuit, output);

    Layers layers(kit);
    CellLayout cell = frame(circuit, sites, slice, layers);
    const Coord contact = kit.rule("Cnt.a"), half = contact / 2;
    const Coord poly_around = kit.rule("Cnt.d");
    const Coord metal_end = kit.rule("M1.c1");
    const Coord via = kit.rule("V1.a"), via_end = kit.rule("V1.c1"), via_side = kit.rule("V1.c");

    // PIN PADS
    // Input on site 0 at track 4, output on the last site at track 5; each pad leaves room for a Via1
    const Coord input_x = slice.vertical_track(0), input_y = slice.horizontal_track(4);
    const Coord output_x = slice.vertical_track(sites - 1), output_y = slice.horizontal_track(5);
    const Coord gate_contact_x = input_x + slice.site_width / 3 - (slice.site_width / 3) % kit.grid();
    const Coord gate_contact_y = (slice.nmos_band.high + slice.pmos_band.low) / 2;
    const Box gate_contact = Box::centred(gate_contact_x, gate_contact_y, contact, contact);
    Box input_pad = {slice.keepout_metal1, input_y - via / 2 - via_end, gate_contact.x1, gate_contact.y1 + metal_end};
    input_pad.x0 = std::min(input_pad.x0, input_x - via / 2 - via_side);

    RowProblem problem;
    problem.cell = circuit.name;
    problem.sites = sites;
    problem.gates = 1;
    problem.nmos_width = n.width;
    problem.pmos_width = p.width;
    problem.nmos_nets = {n_source, n_drain};
    problem.pmos_nets = {p_source, p_drain};
    problem.fixed_metal = {{input_pad, input}};
    problem.fixed_poly = {gate_contact.grown(poly_around)};
    problem.poly_contacts = {gate_contact};
    RowPlacement placed = place_row(problem, slice, kit, limits);

    // DEVICES
    const Coord length = slice.gate_length;
    const Coord gate_x = placed.gate_x[0];
    const Box nmos_activ = {placed.activ_left, placed.nmos_bottom, placed.activ_right, placed.nmos_bottom + n.width};
    const Box pmos_activ = {placed.activ_left, placed.pmos_bottom, placed.activ_right, placed.pmos_bottom + p.width};
    cell.add(layers.activ, nmos_activ);
    cell.add(layers.activ, pmos_activ);
    const Coord endcap = kit.rule("Gat.c");
    cell.add(layers.gatpoly, {gate_x - length / 2, nmos_activ.y0 - endcap, gate_x + length / 2, pmos_activ.y1 + endcap}, input);

    // gate contact on a poly bar between the bands
    Box bar = gate_contact.grown(poly_around);
    bar.x0 = std::min(bar.x0, gate_x - length / 2);
    bar.x1 = std::max(bar.x1, gate_x + length / 2);
    cell.add(layers.gatpoly, bar, input);
    cell.add(layers.cont, gate_contact, input);
    cell.add(layers.metal1, input_pad, input);

    // SOURCE AND DRAIN COLUMNS
    std::vector<Coord> nmos_offsets = contact_offsets(kit, n.width);
    std::vector<Coord> pmos_offsets = contact_offsets(kit, p.width);
    Box output_strap;
    for (int column = 0; column < 2; ++column) {
        const Coord x = placed.contact_x[column];
        const std::string& n_net = problem.nmos_nets[column];
        const std::string& p_net = problem.pmos_nets[column];
        for (Coord offset : nmos_offsets) cell.add(layers.cont, Box::centred(x, nmos_activ.y0 + offset, contact, contact), n_net);
        for (Coord offset : pmos_offsets) cell.add(layers.cont, Box::centred(x, pmos_activ.y0 + offset, contact, contact), p_net);
        const Coord n_low = nmos_activ.y0 + nmos_offsets.front() - half - metal_end;
        const Coord n_high = nmos_activ.y0 + nmos_offsets.back() + half + metal_end;
        const Coord p_low = pmos_activ.y0 + pmos_offsets.front() - half - metal_end;
        const Coord p_high = pmos_activ.y0 + pmos_offsets.back() + half + metal_end;
        if (n_net == p_net) {
            output_strap = {x - half, n_low, x + half, p_high};
            cell.add(layers.metal1, output_strap, n_net);
        } else {
            cell.add(layers.metal1, {x - half, 0, x + half, n_high}, n_net);
            cell.add(layers.metal1, {x - half, p_low, x + half, cell.height}, p_net);
        }
    }
    if (output_strap.empty()) fail(circuit.name + ": the drains of the inverter are not joined");

    // output pad from the drain column to the Via1 room on the last site
    Box output_pad = {output_strap.x0, output_y - via / 2 - via_end, output_x + via / 2 + via_side, output_y + via / 2 + via_end};
    output_pad.x1 = std::max(output_pad.x1, output_strap.x1);
    if (output_pad.x1 > cell.width - slice.keepout_metal1)
        fail(circuit.name + ": output pad crosses the side keep-out at " + std::to_string(sites) + " sites");
    cell.add(layers.metal1, output_pad, output);

    add_pins_in_order(cell, circuit, layers, slice,
                      {{input, {{input_pad}, {input_x, input_y}}}, {output, {{output_strap, output_pad}, {output_x, output_y}}}});
    return cell;
}

}  // namespace

CellLayout build_cell(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                      const SolverLimits& limits)
{
    std::smatch match;
    if (circuit.name == "TAP") return build_tap(circuit, sites, slice, kit);
    if (std::regex_match(circuit.name, match, std::regex(R"(FILL([0-9]+))")))
        return build_fill(circuit, sites, slice, kit, std::stoi(match[1]));
    if (circuit.name == "INV_X1") return build_inverter(circuit, sites, slice, kit, limits);
    fail(circuit.file + ": no recipe draws cell " + circuit.name);
}

}  // namespace slice
