#include "placer.hpp"

#include <algorithm>
#include <iostream>
#include <map>
#include <set>
#include <tuple>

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

std::string describe(const Placement& placement)
{
    auto band = [](const Slot& slot) { return slot.device ? slot.left + " [" + slot.device->gate + "] " + slot.right : std::string("-"); };
    std::string text;
    for (std::size_t j = 0; j < placement.gate_x.size(); ++j)
        text += "  column " + std::to_string(j) + " x " + std::to_string(placement.gate_x[j]) + "  p " + band(placement.pmos[j]) +
                "  n " + band(placement.nmos[j]) + "\n";
    return text;
}

std::string placement_hash(const Placement& placement)
{
    uint64_t hash = 14695981039346656037ull;  // FNV-1a
    for (unsigned char c : describe(placement)) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    static const char* digits = "0123456789abcdef";
    std::string text(16, '0');
    for (int i = 15; i >= 0; --i, hash >>= 4) text[i] = digits[hash & 15];
    return text;
}

unsigned rlimit_count(const z3::solver& solver)
{
    z3::stats statistics = solver.statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<unsigned>(statistics.double_value(i));
    fail("z3 reported no rlimit count");
}

z3::check_result check_within(z3::solver& solver, const z3::expr_vector& assumptions, unsigned budget,
                              const std::string& what)
{
    z3::params params(solver.ctx());
    params.set("rlimit", std::max(1u, budget));
    solver.set(params);
    try {
        return solver.check(assumptions);
    } catch (const z3::exception& error) {
        fail(what + ": z3 failed: " + error.msg());
    }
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

// A STARTING ORDER
// A beam search builds the rows column by column with the model's own cost terms and hard
// rules, so the solver starts its descent from a good order rather than from its first model.
struct StartColumn {
    int n = -1, p = -1;  // device index in its band, -1 for an empty band
    bool n_flip = false, p_flip = false;
};

struct StartCost {
    int column = 0, contacted = 0, broken = 0, split = 0, swap = 0, facing = 0, wire = 0, wire_contacted = 0, wire_broken = 0;
};

std::vector<std::vector<StartColumn>> starting_orders(const Subckt& circuit, const std::vector<const Device*>& nmos,
                                                      const std::vector<const Device*>& pmos, int columns,
                                                      const RowPitch& pitch, Coord room, const StartCost& weight,
                                                      const std::set<std::string>& anchored, int count)
{
    // nets by index
    std::vector<std::string> names;
    auto id = [&](const std::string& net) {
        auto found = std::find(names.begin(), names.end(), net);
        if (found != names.end()) return static_cast<int>(found - names.begin());
        names.push_back(net);
        return static_cast<int>(names.size()) - 1;
    };
    struct Ends {
        int left, gate, right;
    };
    auto ends_of = [&](const std::vector<const Device*>& band) {
        std::vector<Ends> all;
        for (const Device* device : band) all.push_back({id(device->source), id(device->gate), id(device->drain)});
        return all;
    };
    const std::vector<Ends> n_ends = ends_of(nmos), p_ends = ends_of(pmos);
    const int nets = static_cast<int>(names.size());
    std::vector<bool> internal(nets), routed(nets), plain(nets), pinned(nets);
    for (int k = 0; k < nets; ++k) pinned[k] = anchored.count(names[k]) > 0;
    std::vector<int> n_internal_ends(nets, 0), p_internal_ends(nets, 0);
    for (int k = 0; k < nets; ++k) {
        internal[k] = is_internal_node(circuit, names[k]);
        routed[k] = names[k] != "VSS" && names[k] != "VDD" && !internal[k];
    }
    std::vector<bool> in_n(nets), in_p(nets);
    for (const Ends& e : n_ends) in_n[e.left] = in_n[e.right] = true;
    for (const Ends& e : p_ends) in_p[e.left] = in_p[e.right] = true;
    for (int k = 0; k < nets; ++k) plain[k] = names[k] != "VSS" && names[k] != "VDD" && in_n[k] && in_p[k];
    for (const Ends& e : n_ends) {
        n_internal_ends[e.left] += 1;
        n_internal_ends[e.right] += 1;
    }
    for (const Ends& e : p_ends) {
        p_internal_ends[e.left] += 1;
        p_internal_ends[e.right] += 1;
    }
    auto must_share = [&](bool n, int net) { return internal[net] && (n ? n_internal_ends : p_internal_ends)[net] == 2; };

    struct State {
        uint64_t n_mask = 0, p_mask = 0;
        int n_right = -1, p_right = -1;  // right net of the last column's device, -1 if that column had none
        bool n_done = false, p_done = false;  // the band has had devices and closed
        Coord used = 0;                       // packed width of the gaps so far
        int64_t cost = 0;
        std::vector<StartColumn> order;
    };
    const uint64_t n_all = nmos.size() == 64 ? ~0ull : (1ull << nmos.size()) - 1;
    const uint64_t p_all = pmos.size() == 64 ? ~0ull : (1ull << pmos.size()) - 1;
    auto remaining = [&](const State& state, int net) {
        for (std::size_t d = 0; d < nmos.size(); ++d)
            if (!(state.n_mask >> d & 1) && (n_ends[d].left == net || n_ends[d].gate == net || n_ends[d].right == net)) return true;
        for (std::size_t d = 0; d < pmos.size(); ++d)
            if (!(state.p_mask >> d & 1) && (p_ends[d].left == net || p_ends[d].gate == net || p_ends[d].right == net)) return true;
        return false;
    };
    auto present_in = [&](const StartColumn& c, int net) {
        auto has = [&](const std::vector<Ends>& e, int d) { return d >= 0 && (e[d].left == net || e[d].gate == net || e[d].right == net); };
        return has(n_ends, c.n) || has(p_ends, c.p);
    };
    auto side = [&](const std::vector<Ends>& e, int d, bool flip, bool right) {
        return (right != flip) ? e[d].right : e[d].left;
    };

    std::vector<State> beam(1);
    std::vector<State> finished;
    const std::size_t width = 256;
    for (int step = 0; step < columns && !beam.empty(); ++step) {
        std::map<std::tuple<uint64_t, uint64_t, int, int, bool, bool>, State> next;
        for (const State& state : beam) {
            const bool n_left = state.n_mask != n_all, p_left = state.p_mask != p_all;
            std::vector<std::pair<int, bool>> n_options, p_options;
            const bool n_open = !state.order.empty() && state.order.back().n >= 0;
            const bool p_open = !state.order.empty() && state.order.back().p >= 0;
            // a band with devices left may stay empty only before it starts
            if (!n_left || (!n_open && !state.n_done && state.n_mask == 0)) n_options.push_back({-1, false});
            if (!p_left || (!p_open && !state.p_done && state.p_mask == 0)) p_options.push_back({-1, false});
            if (n_left && !state.n_done)
                for (std::size_t d = 0; d < nmos.size(); ++d)
                    if (!(state.n_mask >> d & 1))
                        for (bool flip : {false, true}) n_options.push_back({static_cast<int>(d), flip});
            if (p_left && !state.p_done)
                for (std::size_t d = 0; d < pmos.size(); ++d)
                    if (!(state.p_mask >> d & 1))
                        for (bool flip : {false, true}) p_options.push_back({static_cast<int>(d), flip});
            for (auto [n, n_flip] : n_options)
                for (auto [p, p_flip] : p_options) {
                    if (n < 0 && p < 0) continue;
                    State grown = state;
                    StartColumn column{n, p, n_flip, p_flip};
                    if (n >= 0) grown.n_mask |= 1ull << n;
                    if (p >= 0) grown.p_mask |= 1ull << p;
                    if (n < 0 && n_open) grown.n_done = true;
                    if (p < 0 && p_open) grown.p_done = true;
                    // columns left for what is left
                    int n_rest = static_cast<int>(nmos.size()) - __builtin_popcountll(grown.n_mask);
                    int p_rest = static_cast<int>(pmos.size()) - __builtin_popcountll(grown.p_mask);
                    if (step + 1 + std::max(n_rest, p_rest) > columns) continue;
                    if ((grown.n_done && n_rest > 0) || (grown.p_done && p_rest > 0)) continue;

                    bool legal = true;
                    int gap = 0;  // 0 none, 1 bare, 2 contacted, 3 broken
                    if (!state.order.empty()) {
                        gap = 1;
                        for (bool band_n : {true, false}) {
                            int before = band_n ? state.n_right : state.p_right;
                            int device = band_n ? n : p;
                            const auto& e = band_n ? n_ends : p_ends;
                            if (before >= 0 && device < 0 && must_share(band_n, before)) legal = false;
                            if (before < 0 && device >= 0 && must_share(band_n, side(e, device, band_n ? n_flip : p_flip, false)) &&
                                step > 0)
                                legal = false;
                            if (before < 0 || device < 0) continue;
                            int left = side(e, device, band_n ? n_flip : p_flip, false);
                            if (left != before) {
                                if (must_share(band_n, before) || must_share(band_n, left)) legal = false;
                                gap = std::max(gap, 3);
                            } else if (!internal[left]) {
                                gap = std::max(gap, 2);
                            }
                        }
                    } else {
                        if (n >= 0 && must_share(true, side(n_ends, n, n_flip, false))) legal = false;
                        if (p >= 0 && must_share(false, side(p_ends, p, p_flip, false))) legal = false;
                    }
                    if (!legal) continue;
                    if (gap > 0) grown.used += gap == 3 ? pitch.broken : gap == 2 ? pitch.contacted : pitch.uncontacted;
                    if (grown.used > room) continue;
                    grown.cost += weight.column + (gap == 2 ? weight.contacted : 0) + (gap == 3 ? weight.broken : 0);
                    if (n >= 0 && p >= 0) {
                        if (n_ends[n].gate != p_ends[p].gate) grown.cost += weight.split;
                        for (bool right : {false, true}) {
                            int a = side(n_ends, n, n_flip, right), b = side(p_ends, p, p_flip, right);
                            if (a == b) continue;
                            if (plain[a] && plain[b]) grown.cost += weight.swap;
                            else if (plain[a] || plain[b]) grown.cost += weight.facing;
                        }
                    }
                    // wire length: nets seen before this column that this column or a later one still needs
                    if (!state.order.empty())
                        for (int k = 0; k < nets; ++k) {
                            if (!routed[k]) continue;
                            bool seen = pinned[k];
                            for (const StartColumn& c : state.order) seen = seen || present_in(c, k);
                            if (seen && (present_in(column, k) || remaining(grown, k)))
                                grown.cost += weight.wire + (gap == 2 ? weight.wire_contacted : gap == 3 ? weight.wire_broken : 0);
                        }
                    grown.n_right = n >= 0 ? side(n_ends, n, n_flip, true) : -1;
                    grown.p_right = p >= 0 ? side(p_ends, p, p_flip, true) : -1;
                    grown.order.push_back(column);
                    if (grown.n_mask == n_all && grown.p_mask == p_all) {
                        if ((grown.n_right >= 0 && must_share(true, grown.n_right)) ||
                            (grown.p_right >= 0 && must_share(false, grown.p_right)))
                            continue;
                        finished.push_back(std::move(grown));
                        continue;
                    }
                    auto key = std::make_tuple(grown.n_mask, grown.p_mask, grown.n_right, grown.p_right, grown.n_done, grown.p_done);
                    auto found = next.find(key);
                    if (found == next.end() || grown.cost < found->second.cost) next[key] = std::move(grown);
                }
        }
        beam.clear();
        for (auto& [key, state] : next) beam.push_back(std::move(state));
        std::stable_sort(beam.begin(), beam.end(), [](const State& a, const State& b) { return a.cost < b.cost; });
        if (beam.size() > width) beam.resize(width);
    }
    std::stable_sort(finished.begin(), finished.end(), [](const State& a, const State& b) { return a.cost < b.cost; });
    std::vector<std::vector<StartColumn>> orders;
    for (const State& state : finished) {
        if (static_cast<int>(orders.size()) == count) break;
        orders.push_back(state.order);
    }
    return orders;
}

}  // namespace

Placement place_devices(const Subckt& circuit, int sites, const SliceTemplate& slice, const Kit& kit,
                        const SolverLimits& limits, const std::vector<Placement>& excluded)
{
    return place_devices(circuit, sites, sites, slice, kit, limits, excluded);
}

Placement place_devices(const Subckt& circuit, int sites, int placement_sites, const SliceTemplate& slice, const Kit& kit,
                        const SolverLimits& limits, const std::vector<Placement>& excluded)
{
    const RowPitch pitch = RowPitch::from(kit, slice);
    const Coord width = placement_sites * slice.site_width;
    const Coord cell_room = sites * slice.site_width - 2 * pitch.edge;
    const Coord grid = kit.grid();
    const std::string tried = " at " + std::to_string(sites) + " sites" +
                              (placement_sites == sites ? "" : ", packed within " + std::to_string(placement_sites)) +
                              " (rlimit " + std::to_string(limits.rlimit) + ", seed " + std::to_string(limits.seed) + ")";
    if (placement_sites < 1 || placement_sites > sites)
        fail(circuit.name + ": placement width " + std::to_string(placement_sites) + " sites lies outside 1 to the cell's " +
             std::to_string(sites));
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
    const int column_weight = 4, contacted_weight = 2, broken_weight = 6, split_weight = 4, swap_weight = 8, facing_weight = 2;
    // a net's span in steps of about 0.2 um: 2 for a gap of Gat.b alone, 1 more across a contact
    // (0.51 um) and 3 more across a break (1.02 um)
    const int wire_weight = 2, wire_contacted_weight = 1, wire_broken_weight = 3;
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

    // NET SPAN
    // each net counts in every gap between its first and last column, by the gap's pitch, because
    // the longest trunks carry the most coupling
    std::set<std::string> anchored;
    if (circuit.has_port("CI") && circuit.has_port("CO")) anchored = {"CI", "CO"};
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
        // a carry net runs to its pin on the template's carry column near the left edge
        if (anchored.count(net)) present[0] = context.bool_val(true);
        std::vector<z3::expr> before{present[0]};
        for (int j = 1; j < columns; ++j) before.push_back(before.back() || present[j]);
        std::vector<z3::expr> after(columns, context.bool_val(false));
        after[columns - 1] = present[columns - 1];
        for (int j = columns - 2; j >= 0; --j) after[j] = after[j + 1] || present[j];
        for (int j = 0; j + 1 < columns; ++j) {
            z3::expr spans = before[j] && after[j + 1];
            cost_terms.push_back(spans);
            cost_weights.push_back(wire_weight);
            cost_terms.push_back(spans && contacted_gap[j]);
            cost_weights.push_back(wire_contacted_weight);
            cost_terms.push_back(spans && broken_gap[j]);
            cost_weights.push_back(wire_broken_weight);
        }
    }

    // SOLVE, THEN BISECT ON THE COST A BOUNDED NUMBER OF ROUNDS
    // every check spends from one rlimit; share caps what a single check may take of what is left
    unsigned spent = 0;
    auto check = [&](const z3::expr_vector& assumptions, unsigned share) {
        if (spent >= limits.rlimit) return z3::unknown;
        z3::check_result result = check_within(solver, assumptions, std::min(limits.rlimit - spent, share), circuit.name + " placement" + tried);
        spent = rlimit_count(solver);
        return result;
    };
    auto cost_of = [&](const z3::model& model) {
        int64_t total = 0;
        for (int i = 0; i < static_cast<int>(cost_terms.size()); ++i)
            if (model.eval(cost_terms[i], true).is_true()) total += cost_weights[i];
        return total;
    };
    // the beam's best orders first, each as assumptions that the model itself accepts or refuses;
    // the first accepted one is the start of the descent, and its values guide the solver's phases
    StartCost weight{column_weight, contacted_weight, broken_weight, split_weight, swap_weight, facing_weight,
                     wire_weight, wire_contacted_weight, wire_broken_weight};
    const int start_count = 8;
    z3::check_result result = z3::unsat;
    for (const auto& order : starting_orders(circuit, nmos, pmos, columns, pitch, room, weight, anchored, start_count)) {
        z3::expr_vector assumptions(context);
        std::vector<std::pair<z3::expr, bool>> values;
        for (int j = 0; j < static_cast<int>(order.size()); ++j)
            for (auto [band, device, flip] : {std::make_tuple(&nmos_model, order[j].n, order[j].n_flip),
                                              std::make_tuple(&pmos_model, order[j].p, order[j].p_flip)}) {
                if (device < 0) continue;
                for (int k = 0; k < columns; ++k) values.push_back({band->at[device][k], k == j});
                values.push_back({band->flip[device], flip});
                assumptions.push_back(band->at[device][j]);
                assumptions.push_back(flip ? band->flip[device] : !band->flip[device]);
            }
        result = check(assumptions, limits.rlimit);
        if (result == z3::unknown) fail(circuit.name + ": placement undecided" + tried + ": " + solver.reason_unknown());
        if (result == z3::sat) {
            for (auto& [variable, value] : values) solver.set_initial_value(variable, value);
            break;
        }
    }
    if (result == z3::unsat) result = check(z3::expr_vector(context), limits.rlimit);
    if (result == z3::unsat) fail(circuit.name + ": no placement" + tried + ": unsat");
    if (result == z3::unknown) fail(circuit.name + ": placement undecided" + tried + ": " + solver.reason_unknown());
    z3::model model = solver.get_model();

    // each round may spend a share of the rlimit; an unknown round keeps the best model so far
    const int rounds = 24;
    const unsigned round_share = 256;
    int round = 0;
    int64_t low = 0, high = cost_of(model);
    int64_t step = std::max<int64_t>(1, high / 8);  // how far below the best cost the next round asks
    int undecided = 0;
    for (; round < rounds && low < high; ++round) {
        int64_t middle = std::max(low, high - std::max<int64_t>(1, step));
        z3::expr bounded = context.bool_const(("cost_at_most_" + std::to_string(middle)).c_str());
        solver.add(z3::implies(bounded, z3::pble(cost_terms, cost_weights.data(), static_cast<int>(middle))));
        z3::expr_vector assumptions(context);
        assumptions.push_back(bounded);
        z3::check_result again = check(assumptions, std::max(1u, limits.rlimit / round_share));
        if (limits.trace) std::cerr << "  round " << round << " bound " << middle << " result " << (again == z3::sat ? "sat" : again == z3::unsat ? "unsat" : "unknown") << " best " << high << " rlimit " << rlimit_count(solver) << "\n";
        if (again == z3::sat) {
            model = solver.get_model();
            high = cost_of(model);
            step = std::min(step, (high - low + 1) / 2);
            undecided = 0;
        } else if (again == z3::unsat) {
            low = middle + 1;
            step = (high - low + 1) / 2;
            undecided = 0;
        } else {
            if (step == 1 || ++undecided == 2) break;  // the nearest bound, or two in a row, undecided
            step /= 2;                                 // an undecided bound is asked again closer to the best
        }
    }

    // READ THE MODEL
    auto truth = [&](const z3::expr& x) { return model.eval(x, true).is_true(); };
    Placement placement;
    placement.rounds = round;

    int last = -1;
    for (int j = 0; j < columns; ++j)
        if (truth(used[j])) last = j;
    if (last < 0) fail(circuit.name + ": no device was placed" + tried);

    // Packed positions, then the spare width spread in equal shares: two to each gap beside a
    // column whose bands have different gate nets (its two gate pads), two to each gap across a
    // contact or a break, and one to each end. More room at the carry pins' end made the hybrid
    // adder harder to route, not easier.
    auto split = [&](int j) {
        bool n = false, p = false;
        std::string n_gate, p_gate;
        for (std::size_t d = 0; d < nmos_model.devices.size(); ++d)
            if (truth(nmos_model.at[d][j])) n = true, n_gate = nmos_model.devices[d]->gate;
        for (std::size_t d = 0; d < pmos_model.devices.size(); ++d)
            if (truth(pmos_model.at[d][j])) p = true, p_gate = pmos_model.devices[d]->gate;
        return n && p && n_gate != p_gate;
    };
    std::vector<Coord> packed{0};
    std::vector<bool> widened;
    int parts = 2;
    for (int j = 0; j < last; ++j) {
        bool contacted = truth(contacted_gap[j]), broken = truth(broken_gap[j]);
        packed.push_back(packed.back() + (broken ? pitch.broken : contacted ? pitch.contacted : pitch.uncontacted));
        widened.push_back(contacted || broken || split(j) || split(j + 1));
        parts += widened.back() ? 2 : 0;
    }
    const Coord spare = cell_room - packed.back();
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
