#include "placer.hpp"

#include <algorithm>
#include <map>
#include <set>

#include <z3++.h>

#include "error.hpp"

namespace slice {

RowPitch RowPitch::from(const Kit& kit, const SliceTemplate& slice)
{
    const Coord length = slice.gate_length;
    const Coord half_contact = kit.rule("Cnt.a") / 2;
    const Coord pad_half = half_contact + kit.rule("Cnt.d");  // Cnt.d: GatPoly around a gate contact

    RowPitch pitch;
    pitch.gate_to_contact = length / 2 + kit.rule("Cnt.f") + half_contact;  // Cnt.f: Cont on Activ to GatPoly
    pitch.gate_to_contact = std::max(pitch.gate_to_contact, half_contact + kit.rule("M1.b") / 2);  // M1.b across the gate
    pitch.contact_to_end = half_contact + kit.rule("Cnt.c");                // Cnt.c: Activ around Cont

    // Gat.b against the poly line and against a neighbour's gate contact pad
    pitch.uncontacted = std::max(length + kit.rule("Gat.b"), length / 2 + kit.rule("Gat.b") + pad_half);
    pitch.contacted = std::max(pitch.uncontacted, 2 * pitch.gate_to_contact);

    // Act.b between two strips, M1.b between their end contacts
    Coord across_break = std::max(2 * pitch.contact_to_end + kit.rule("Act.b"), kit.rule("Cnt.a") + kit.rule("M1.b"));
    pitch.broken = std::max(pitch.contacted, 2 * pitch.gate_to_contact + across_break);

    pitch.edge = std::max({slice.keepout_activ + pitch.contact_to_end + pitch.gate_to_contact,
                           slice.keepout_metal1 + half_contact + pitch.gate_to_contact,
                           slice.keepout_gatpoly + pad_half});
    const Coord grid = kit.grid();
    for (Coord* value : {&pitch.gate_to_contact, &pitch.contact_to_end, &pitch.uncontacted, &pitch.contacted,
                         &pitch.broken, &pitch.edge})
        *value = ceil_to(*value, grid);
    return pitch;
}

unsigned rlimit_count(const z3::solver& solver)
{
    z3::stats statistics = solver.statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<unsigned>(statistics.double_value(i));
    fail("z3 reported no rlimit count");
}

bool is_internal_node(const Subckt& circuit, const std::string& net)
{
    if (circuit.has_port(net)) return false;
    int diffusions = 0;
    for (const Device& device : circuit.devices) {
        if (device.gate == net) return false;
        diffusions += (device.source == net) + (device.drain == net);
    }
    return diffusions == 2;
}

namespace {

// One band's model: device to column and flip, and what lies on either side of each column
struct BandModel {
    std::vector<const Device*> devices;
    std::vector<std::vector<z3::expr>> at;                   // at[device][column]
    std::vector<z3::expr> flip, occupied;
    std::vector<std::map<std::string, z3::expr>> left, right;  // net on each side of a column
    std::vector<std::map<std::string, z3::expr>> gate;
};

z3::expr any_of(z3::context& context, const std::vector<z3::expr>& terms)
{
    if (terms.empty()) return context.bool_val(false);
    z3::expr_vector all(context);
    for (const z3::expr& term : terms) all.push_back(term);
    return z3::mk_or(all);
}

}  // namespace

Placement place_devices(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                        const SolverLimits& limits, const std::vector<Placement>& excluded)
{
    const RowPitch pitch = RowPitch::from(kit, slice);
    const Coord width = sites * slice.site_width;
    const Coord grid = kit.grid();
    const std::string tried = " at " + std::to_string(sites) + " sites (rlimit " + std::to_string(limits.rlimit) +
                              ", seed " + std::to_string(limits.seed) + ")";
    for (const Device& device : circuit.devices)
        if (device.length != slice.gate_length)
            fail(circuit.file + ":" + std::to_string(device.line) + ": " + device.name + " gate length differs from the template's");

    auto nmos = circuit.devices_of(Channel::N);
    auto pmos = circuit.devices_of(Channel::P);
    const int columns = static_cast<int>(std::max(nmos.size(), pmos.size()));

    z3::context context;
    z3::solver solver(context, "QF_FD");  // Booleans and weighted sums only, so the SAT core serves
    z3::params params(context);
    params.set("rlimit", limits.rlimit);
    params.set("random_seed", limits.seed);
    solver.set(params);

    // BANDS
    auto band_model = [&](const std::vector<const Device*>& devices) {
        BandModel model;
        model.devices = devices;
        const int count = static_cast<int>(devices.size());
        model.left.resize(columns);
        model.right.resize(columns);
        model.gate.resize(columns);
        std::vector<std::map<std::string, std::vector<z3::expr>>> left(columns), right(columns), gate(columns);
        for (int d = 0; d < count; ++d) {
            const Device& device = *devices[d];
            model.flip.push_back(context.bool_const(("flip_" + device.name).c_str()));
            model.at.emplace_back();
            z3::expr_vector choices(context);
            for (int j = 0; j < columns; ++j) {
                z3::expr at = context.bool_const((device.name + "_at_" + std::to_string(j)).c_str());
                model.at[d].push_back(at);
                choices.push_back(at);
                left[j][device.source].push_back(at && !model.flip[d]);
                left[j][device.drain].push_back(at && model.flip[d]);
                right[j][device.drain].push_back(at && !model.flip[d]);
                right[j][device.source].push_back(at && model.flip[d]);
                gate[j][device.gate].push_back(at);
            }
            solver.add(z3::pbeq(choices, std::vector<int>(columns, 1).data(), 1));
        }
        for (int j = 0; j < columns; ++j) {
            for (auto& [net, terms] : left[j]) model.left[j].emplace(net, any_of(context, terms));
            for (auto& [net, terms] : right[j]) model.right[j].emplace(net, any_of(context, terms));
            for (auto& [net, terms] : gate[j]) model.gate[j].emplace(net, any_of(context, terms));
            std::vector<z3::expr> here;
            for (int d = 0; d < count; ++d) here.push_back(model.at[d][j]);
            if (count > 1) {
                z3::expr_vector all(context);
                for (const z3::expr& term : here) all.push_back(term);
                solver.add(z3::atmost(all, 1));
            }
            model.occupied.push_back(any_of(context, here));
        }

        // devices of a band fill one run of columns
        for (int j = 0; j + 1 < columns; ++j)
            for (int k = j + 2; k < columns; ++k)
                solver.add(z3::implies(model.occupied[j] && !model.occupied[j + 1], !model.occupied[k]));
        return model;
    };
    BandModel nmos_model = band_model(nmos);
    BandModel pmos_model = band_model(pmos);
    const BandModel* bands[] = {&nmos_model, &pmos_model};

    // placements that the router could not finish
    for (const Placement& earlier : excluded) {
        z3::expr_vector same(context);
        for (auto [band, slots] : {std::make_pair(&nmos_model, &earlier.nmos), std::make_pair(&pmos_model, &earlier.pmos)})
            for (std::size_t j = 0; j < slots->size(); ++j) {
                const Slot& slot = (*slots)[j];
                if (!slot.device) continue;
                std::size_t d = std::find(band->devices.begin(), band->devices.end(), slot.device) - band->devices.begin();
                same.push_back(band->at[d][j]);
                same.push_back(slot.left == slot.device->source ? !band->flip[d] : band->flip[d]);
            }
        if (!same.empty()) solver.add(!z3::mk_and(same));
    }

    // the used columns start at the left and have no hole
    std::vector<z3::expr> used;
    for (int j = 0; j < columns; ++j) used.push_back(nmos_model.occupied[j] || pmos_model.occupied[j]);
    solver.add(used[0]);
    for (int j = 0; j + 1 < columns; ++j)
        for (int k = j + 2; k < columns; ++k) solver.add(z3::implies(used[j] && !used[j + 1], !used[k]));

    // PITCH OF EACH GAP
    // Gat.b alone, Cnt.f where a contact stands between the gates, Act.b across a break
    auto net_in = [&](const std::map<std::string, z3::expr>& side, const std::string& net) {
        auto found = side.find(net);
        return found == side.end() ? context.bool_val(false) : found->second;
    };
    std::vector<std::string> nets;
    for (const Device& device : circuit.devices)
        for (const std::string* net : {&device.drain, &device.source})
            if (std::find(nets.begin(), nets.end(), *net) == nets.end()) nets.push_back(*net);

    std::vector<z3::expr> gap, contacted_gap, broken_gap;
    for (int j = 0; j + 1 < columns; ++j) {
        gap.push_back(used[j] && used[j + 1]);
        contacted_gap.push_back(context.bool_const(("contacted_gap_" + std::to_string(j)).c_str()));
        broken_gap.push_back(context.bool_const(("broken_gap_" + std::to_string(j)).c_str()));
        for (const BandModel* band : bands) {
            std::vector<z3::expr> shared, bare;
            for (const std::string& net : nets) {
                z3::expr both = net_in(band->right[j], net) && net_in(band->left[j + 1], net);
                shared.push_back(both);
                if (is_internal_node(circuit, net)) bare.push_back(both);
            }
            z3::expr adjacent = band->occupied[j] && band->occupied[j + 1];
            solver.add(z3::implies(adjacent && !any_of(context, shared), broken_gap[j]));
            solver.add(z3::implies(adjacent && !any_of(context, bare), contacted_gap[j] || broken_gap[j]));
        }
    }

    // a node that only joins two devices of one band is always their shared diffusion
    for (const std::string& net : nets) {
        if (!is_internal_node(circuit, net)) continue;
        for (const BandModel* band : bands) {
            int ends = 0;
            for (const Device* device : band->devices) ends += (device->source == net) + (device->drain == net);
            if (ends != 2) continue;
            std::vector<z3::expr> shared;
            for (int j = 0; j + 1 < columns; ++j) shared.push_back(net_in(band->right[j], net) && net_in(band->left[j + 1], net));
            solver.add(any_of(context, shared));
        }
    }

    // WIDTH
    // edge + the gaps + edge, each gap Gat.b plus what its contacts or break add
    const int contacted_extra = static_cast<int>(pitch.contacted - pitch.uncontacted);
    const int broken_extra = static_cast<int>(pitch.broken - pitch.uncontacted);
    z3::expr_vector width_terms(context);
    std::vector<int> width_weights;
    auto add_width = [&](const z3::expr& term, int weight) {
        if (weight <= 0) return;  // z3's weighted sums take no zero weight
        width_terms.push_back(term);
        width_weights.push_back(weight);
    };
    for (int j = 0; j + 1 < columns; ++j) {
        add_width(gap[j], static_cast<int>(pitch.uncontacted));
        add_width(contacted_gap[j], contacted_extra);
        add_width(broken_gap[j], broken_extra);
    }
    const Coord room = width - 2 * pitch.edge;
    if (room < 0) fail(circuit.name + ": no placement" + tried + ": unsat, the edges alone take " + std::to_string(2 * pitch.edge) + " nm");
    if (!width_terms.empty()) solver.add(z3::pble(width_terms, width_weights.data(), static_cast<int>(room)));

    // COST
    // Width is bounded, and spare width is spread over the gaps afterwards, so it enters the
    // cost as small counts of columns, contacts and breaks. A column
    // whose bands have different gate nets needs two gate contacts. Two nets that each cross
    // the channel and face each other usually swap sides further along (the data inputs of a
    // mux), which the two metal layers route poorly; one such net facing any other net costs
    // less, so an output stays on one side of its gate.
    const int wire_weight = 1, column_weight = 2, contacted_weight = 1, broken_weight = 3, split_weight = 2, swap_weight = 4, facing_weight = 1;
    z3::expr_vector cost_terms(context);
    std::vector<int> cost_weights;
    // nets whose diffusion lies in both bands have to cross the channel somewhere
    auto plain = [&](const std::string& net) {
        if (net == "VSS" || net == "VDD") return false;
        bool in_nmos = false, in_pmos = false;
        for (const Device& device : circuit.devices)
            if (device.source == net || device.drain == net) (device.channel == Channel::N ? in_nmos : in_pmos) = true;
        return in_nmos && in_pmos;
    };
    for (int j = 0; j + 1 < columns; ++j) {
        cost_terms.push_back(contacted_gap[j]);
        cost_weights.push_back(contacted_weight);
        cost_terms.push_back(broken_gap[j]);
        cost_weights.push_back(broken_weight);
    }
    for (int j = 0; j < columns; ++j) {
        cost_terms.push_back(used[j]);
        cost_weights.push_back(column_weight);
        z3::expr both = nmos_model.occupied[j] && pmos_model.occupied[j];
        std::vector<z3::expr> aligned;
        for (auto& [net, here] : nmos_model.gate[j]) aligned.push_back(here && net_in(pmos_model.gate[j], net));
        cost_terms.push_back(both && !any_of(context, aligned));
        cost_weights.push_back(split_weight);

        for (auto side : {&BandModel::left, &BandModel::right}) {
            const auto& n_side = (nmos_model.*side)[j];
            const auto& p_side = (pmos_model.*side)[j];
            std::vector<z3::expr> same, n_plain, p_plain;
            for (const std::string& net : nets) {
                same.push_back(net_in(n_side, net) && net_in(p_side, net));
                if (plain(net)) {
                    n_plain.push_back(net_in(n_side, net));
                    p_plain.push_back(net_in(p_side, net));
                }
            }
            z3::expr facing = both && !any_of(context, same);
            cost_terms.push_back(facing && any_of(context, n_plain) && any_of(context, p_plain));
            cost_weights.push_back(swap_weight - facing_weight);
            cost_terms.push_back(facing && (any_of(context, n_plain) || any_of(context, p_plain)));
            cost_weights.push_back(facing_weight);
        }
    }

    // WIRE LENGTH
    // each net counts once in every gap between its first and last column, the channel
    // density that its trunk adds there
    std::set<std::string> routed;
    for (const Device& device : circuit.devices)
        for (const std::string* net : {&device.drain, &device.gate, &device.source})
            if (*net != "VSS" && *net != "VDD" && !is_internal_node(circuit, *net)) routed.insert(*net);
    for (const std::string& net : routed) {
        std::vector<z3::expr> present;
        for (int j = 0; j < columns; ++j) {
            std::vector<z3::expr> here;
            for (const BandModel* band : bands)
                here.push_back(net_in(band->left[j], net) || net_in(band->right[j], net) || net_in(band->gate[j], net));
            present.push_back(any_of(context, here));
        }
        std::vector<z3::expr> before{present[0]};
        for (int j = 1; j < columns; ++j) before.push_back(before.back() || present[j]);
        std::vector<z3::expr> after(columns, context.bool_val(false));
        after[columns - 1] = present[columns - 1];
        for (int j = columns - 2; j >= 0; --j) after[j] = after[j + 1] || present[j];
        for (int j = 0; j + 1 < columns; ++j) {
            cost_terms.push_back(before[j] && after[j + 1]);
            cost_weights.push_back(wire_weight);
        }
    }

    // SOLVE, THEN BISECT ON THE COST A BOUNDED NUMBER OF ROUNDS
    auto check = [&](const z3::expr_vector& assumptions) {
        try {
            return solver.check(assumptions);
        } catch (const z3::exception& error) {
            fail(circuit.name + ": z3 failed" + tried + ": " + error.msg());
        }
    };
    auto cost_of = [&](const z3::model& model) {
        int64_t total = 0;
        for (int i = 0; i < static_cast<int>(cost_terms.size()); ++i)
            if (model.eval(cost_terms[i], true).is_true()) total += cost_weights[i];
        return total;
    };
    z3::check_result result = check(z3::expr_vector(context));
    if (result == z3::unsat) fail(circuit.name + ": no placement" + tried + ": unsat");
    if (result == z3::unknown) fail(circuit.name + ": placement undecided" + tried + ": " + solver.reason_unknown());
    z3::model model = solver.get_model();

    // each round may spend a share of the rlimit; an unknown round keeps the best model so far
    const int rounds = 24;
    const unsigned round_share = 16;
    int round = 0;
    int64_t low = 0, high = cost_of(model);
    for (; round < rounds && low < high; ++round) {
        int64_t middle = low + (high - low) / 2;
        z3::expr bounded = context.bool_const(("cost_at_most_" + std::to_string(middle)).c_str());
        solver.add(z3::implies(bounded, z3::pble(cost_terms, cost_weights.data(), static_cast<int>(middle))));
        z3::expr_vector assumptions(context);
        assumptions.push_back(bounded);
        z3::params round_params(context);
        round_params.set("rlimit", std::max(1u, limits.rlimit / round_share));
        solver.set(round_params);
        z3::check_result again = check(assumptions);
        if (again == z3::sat) {
            model = solver.get_model();
            high = cost_of(model);
        }
        if (again == z3::unknown) break;
        if (again == z3::unsat) low = middle + 1;
    }

    // READ THE MODEL
    auto truth = [&](const z3::expr& x) { return model.eval(x, true).is_true(); };
    Placement placement;
    placement.rounds = round;

    int last = -1;
    for (int j = 0; j < columns; ++j)
        if (truth(used[j])) last = j;
    if (last < 0) fail(circuit.name + ": no device was placed" + tried);

    // packed positions, then the spare width spread over the gaps that hold a contact and the
    // two ends, so gate pads can step aside from straps and more Metal2 columns fall between contacts
    std::vector<Coord> packed{0};
    std::vector<bool> widened;
    int parts = 2;
    for (int j = 0; j < last; ++j) {
        bool contacted = truth(contacted_gap[j]), broken = truth(broken_gap[j]);
        packed.push_back(packed.back() + (broken ? pitch.broken : contacted ? pitch.contacted : pitch.uncontacted));
        widened.push_back(contacted || broken);
        parts += widened.back() ? 2 : 0;
    }
    const Coord spare = room - packed.back();
    const Coord share = floor_to(spare / parts, grid);
    Coord at = pitch.edge + share + floor_to((spare - share * parts) / 2, grid);
    for (int j = 0; j <= last; ++j) {
        if (j > 0) at += packed[j] - packed[j - 1] + (widened[j - 1] ? 2 * share : 0);
        placement.gate_x.push_back(at);
        for (auto [band, slots] : {std::make_pair(&nmos_model, &placement.nmos), std::make_pair(&pmos_model, &placement.pmos)}) {
            Slot slot;
            for (std::size_t d = 0; d < band->devices.size(); ++d) {
                if (!truth(band->at[d][j])) continue;
                const Device& device = *band->devices[d];
                bool flipped = truth(band->flip[d]);
                slot.device = &device;
                slot.left = flipped ? device.drain : device.source;
                slot.right = flipped ? device.source : device.drain;
            }
            slots->push_back(slot);
        }
    }

    // DEVICE HEIGHTS AGAINST BANDS, WELLS AND IMPLANTS
    // nMOS on the bottom of their band and pMOS on the top, so the channel between stays wide
    Coord nmos_tallest = 0, pmos_tallest = 0;
    for (const Device* device : nmos) nmos_tallest = std::max(nmos_tallest, device->width);
    for (const Device* device : pmos) pmos_tallest = std::max(pmos_tallest, device->width);
    placement.nmos_bottom = slice.nmos_band.low;
    placement.pmos_top = slice.pmos_band.high;
    const Coord nmos_top = placement.nmos_bottom + nmos_tallest, pmos_bottom = placement.pmos_top - pmos_tallest;
    auto require = [&](bool holds, const std::string& rule) {
        if (!holds) fail(circuit.name + ": the tallest device breaks " + rule + " in its band of " + slice.path);
    };
    require(nmos_top <= slice.nmos_band.high && pmos_bottom >= slice.pmos_band.low, "the device band");
    require(slice.psd.low - nmos_top >= kit.rule("pSD.j"), "pSD.j (pSD to nMOS gate)");
    require(pmos_bottom - slice.psd.low >= kit.rule("pSD.i") && slice.psd.high - placement.pmos_top >= kit.rule("pSD.i"),
            "pSD.i (pSD around pMOS gate)");
    require(pmos_bottom - slice.nwell.low >= kit.rule("NW.c"), "NW.c (NWell around pMOS Activ)");
    require(slice.nwell.low - nmos_top >= kit.rule("NW.d"), "NW.d (NWell to nMOS Activ)");

    placement.rlimit_used = rlimit_count(solver);
    return placement;
}

}  // namespace slice
