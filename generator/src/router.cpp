#include "router.hpp"

#include <algorithm>
#include <array>
#include <set>

#include <z3++.h>

#include "error.hpp"

namespace slice {

namespace {

enum Mask { Activ, Poly, Cont, Metal1, Via1, Metal2, MaskCount };

struct Piece {
    Mask mask = Metal1;
    Box box;
    int net = -1;              // -1 for Activ, which belongs to no one net
    bool over_activ = false;   // gate poly across its Activ
    bool on_poly = false;      // gate contact
};

struct Choice {
    int set = 0, option = 0;
    bool operator==(const Choice& other) const { return set == other.set && option == other.option; }
};

struct Group {
    std::vector<Choice> guard;  // empty for fixed shapes
    std::vector<Piece> pieces;
    Box bounds;
};

enum class TerminalKind { Diffusion, Gate };

// A place a net must reach: a diffusion contact or a gate of one or both bands
struct Terminal {
    TerminalKind kind = TerminalKind::Diffusion;
    int net = 0;
    Coord x = 0, y = 0;          // contact centre; for a gate, x only
    bool nmos = false, pmos = false;
    Coord nmos_top = 0, pmos_bottom = 0;  // Activ edges facing the channel, for gates
};

struct Spacing {
    std::array<Coord, MaskCount> same{};
    Coord poly_to_activ = 0, gate_contact_to_activ = 0, contact_to_poly = 0;
};

bool is_cut(Mask mask) { return mask == Cont || mask == Via1; }

// Euclidean gap between two boxes, squared; zero where they touch or overlap
Coord gap_squared(const Box& a, const Box& b)
{
    Coord dx = std::max<Coord>(0, std::max(a.x0, b.x0) - std::min(a.x1, b.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0, b.y0) - std::min(a.y1, b.y1));
    return dx * dx + dy * dy;
}

bool too_close(const Box& a, const Box& b, Coord space) { return gap_squared(a, b) < space * space; }

// The space between two boxes of one net that stand apart in x or in y; empty for a corner gap
Box gap_between(const Box& a, const Box& b)
{
    Box gap{std::min(a.x1, b.x1), std::max(a.y0, b.y0), std::max(a.x0, b.x0), std::min(a.y1, b.y1)};
    if (gap.x0 < gap.x1 && gap.y0 < gap.y1) return gap;  // apart in x
    gap = {std::max(a.x0, b.x0), std::min(a.y1, b.y1), std::min(a.x1, b.x1), std::max(a.y0, b.y0)};
    if (gap.x0 < gap.x1 && gap.y0 < gap.y1) return gap;  // apart in y
    return {};
}

bool conflict(const Piece& a, const Piece& b, const Spacing& spacing)
{
    if (a.mask == b.mask) {
        if (a.mask == Activ) return false;
        const Coord space = spacing.same[a.mask];
        // notches within a net are filled after the solve
        if (a.net == b.net && a.net >= 0) return is_cut(a.mask) && !(a.box == b.box) && too_close(a.box, b.box, space);
        return too_close(a.box, b.box, space);
    }
    auto pair = [&](Mask first, Mask second) { return a.mask == first && b.mask == second; };
    auto either = [&](Mask first, Mask second) { return pair(first, second) || pair(second, first); };
    const Piece& x = a.mask < b.mask ? a : b;  // Activ < Poly < Cont by enum order
    const Piece& y = a.mask < b.mask ? b : a;
    if (either(Activ, Poly)) return !y.over_activ && too_close(x.box, y.box, spacing.poly_to_activ);
    if (either(Activ, Cont)) return y.on_poly && too_close(x.box, y.box, spacing.gate_contact_to_activ);
    if (either(Poly, Cont)) return !y.on_poly && too_close(x.box, y.box, spacing.contact_to_poly);
    return false;
}

bool contradicts(const std::vector<Choice>& a, const std::vector<Choice>& b)
{
    for (const Choice& p : a)
        for (const Choice& q : b)
            if (p.set == q.set && p.option != q.option) return true;
    return false;
}

Box bounds_of(const std::vector<Piece>& pieces)
{
    Box box = pieces.front().box;
    for (const Piece& piece : pieces) box = bound(box, piece.box);
    return box;
}

class Router {
public:
    Router(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice, const Kit& kit,
           const SolverLimits& limits)
        : circuit_(circuit), placement_(placement), slice_(slice), kit_(kit), limits_(limits),
          width_(sites * slice.site_width), sites_(sites)
    {
    }

    RoutedCell run();

private:
    int net(const std::string& name);
    bool is_rail(int id) const { return id == vss_ || id == vdd_; }
    Coord rail_y(int id) const { return id == vss_ ? 0 : slice_.height; }

    void load_rules();
    void draw_devices();
    void add_fixed(const Piece& piece) { add_group({}, {piece}); }
    void add_group(const std::vector<Choice>& guard, std::vector<Piece> pieces);
    int add_set(int owner, const std::string& name, int options);
    Box vertical(Coord x, Coord y0, Coord y1, Coord half, Coord end) const
    {
        return {x - half, std::min(y0, y1) - end, x + half, std::max(y0, y1) + end};
    }
    void build_candidates();
    bool outside_keepout(const Piece& piece) const;
    RoutedCell solve();
    void fill_notches(std::vector<Shape>& shapes, const std::array<Layer, MaskCount>& layers) const;

    const Subckt& circuit_;
    const Placement& placement_;
    const SliceTemplate& slice_;
    const Kit& kit_;
    const SolverLimits& limits_;
    Coord width_ = 0;
    int sites_ = 0;

    std::vector<std::string> nets_;
    int vss_ = -1, vdd_ = -1;
    Spacing spacing_;
    RowPitch pitch_;
    Coord half_contact_ = 0, half_wire_ = 0, wire_end_ = 0, pad_half_ = 0, via_half_ = 0, via_side_ = 0, via_end_ = 0;
    std::vector<Coord> tracks_;  // y of each Metal1 track that signal metal may use
    std::vector<Coord> pad_offsets_;  // gate contact beside its gate
    Coord reach_ = 0;                 // farthest step aside of a gate pad or a Metal2 branch

    std::vector<Terminal> terminals_;
    std::vector<Group> groups_;
    std::vector<std::string> set_names_;
    std::vector<int> set_owner_;  // net whose choice it is
    std::vector<int> set_options_;
    std::map<int, int> trunk_set_;          // net to its trunk choice
    std::vector<int> track_options_;        // every track, which any trunk may take
    Coord least_bar_ = 0;                   // shortest Metal1 wire with a Via1 pad that meets M1.d
    std::map<int, Box> pin_box_;            // carry pins, Metal2
    std::map<int, Coord> carry_x_;          // carry net to its pin column
    std::map<int, int> pin_set_;            // net to its pin column choice
    std::map<int, std::vector<Coord>> pin_columns_;
    std::vector<std::pair<Choice, Choice>> implied_;  // the first choice forces the second
    std::vector<std::vector<Choice>> forbidden_;      // combinations that draw no connection
};

int Router::net(const std::string& name)
{
    auto found = std::find(nets_.begin(), nets_.end(), name);
    if (found != nets_.end()) return static_cast<int>(found - nets_.begin());
    nets_.push_back(name);
    return static_cast<int>(nets_.size()) - 1;
}

void Router::load_rules()
{
    spacing_.same[Activ] = kit_.rule("Act.b");
    spacing_.same[Poly] = kit_.rule("Gat.b");
    spacing_.same[Cont] = kit_.rule("Cnt.b");
    spacing_.same[Metal1] = kit_.rule("M1.b");
    spacing_.same[Via1] = kit_.rule("V1.b");
    spacing_.same[Metal2] = kit_.rule("M2.b");
    spacing_.poly_to_activ = kit_.rule("Gat.d");          // Gat.d: GatPoly to Activ
    spacing_.gate_contact_to_activ = kit_.rule("Cnt.e");  // Cnt.e: Cont on GatPoly to Activ
    spacing_.contact_to_poly = kit_.rule("Cnt.f");        // Cnt.f: Cont on Activ to GatPoly

    pitch_ = RowPitch::from(kit_, slice_);
    half_contact_ = kit_.rule("Cnt.a") / 2;
    half_wire_ = half_contact_;                              // M1.c: Metal1 over a contact needs no side enclosure
    wire_end_ = half_contact_ + kit_.rule("M1.c1");          // M1.c1: endcap past a contact
    pad_half_ = half_contact_ + kit_.rule("Cnt.d");          // Cnt.d: GatPoly around a gate contact
    via_half_ = kit_.rule("V1.a") / 2;
    via_side_ = via_half_ + kit_.rule("V1.c");               // V1.c: Metal1 beside a Via1
    via_end_ = via_half_ + kit_.rule("V1.c1");               // V1.c1: Metal1 endcap past a Via1

    // tracks whose wire keeps M1.b from both rails
    const Coord rail = slice_.rail_width / 2;
    for (int k = 0; k < slice_.horizontal_count; ++k) {
        Coord y = slice_.horizontal_track(k);
        if (y - via_end_ - rail >= spacing_.same[Metal1] && slice_.height - rail - (y + via_end_) >= spacing_.same[Metal1])
            tracks_.push_back(y);
    }
    if (tracks_.empty()) fail(slice_.path + ": no Metal1 track clears the rails");
    for (int k = 0; k < static_cast<int>(tracks_.size()); ++k) track_options_.push_back(k);

    // M1.d: a wire with one Via1 pad on it, the pad's bulge counted
    const Coord bulge = 2 * via_side_ * (2 * via_end_ - 2 * half_wire_);
    least_bar_ = ceil_to((static_cast<Coord>(kit_.rule_value("M1.d") * 1e6) - bulge) / (2 * half_wire_), kit_.grid());

    // gate pads step aside by a Metal1 endcap at a time, two steps each way
    const int steps = 2;
    for (int step = -steps; step <= steps; ++step) pad_offsets_.push_back(step * wire_end_);
    reach_ = steps * wire_end_;
    std::stable_sort(pad_offsets_.begin(), pad_offsets_.end(), [](Coord a, Coord b) { return std::abs(a) < std::abs(b); });
}

void Router::add_group(const std::vector<Choice>& guard, std::vector<Piece> pieces)
{
    if (pieces.empty()) return;
    Group group;
    group.guard = guard;
    group.bounds = bounds_of(pieces);
    group.pieces = std::move(pieces);
    groups_.push_back(std::move(group));
}

int Router::add_set(int owner, const std::string& name, int options)
{
    set_owner_.push_back(owner);
    set_names_.push_back(name);
    set_options_.push_back(options);
    return static_cast<int>(set_names_.size()) - 1;
}

// DEVICES
void Router::draw_devices()
{
    const auto& x = placement_.gate_x;
    const int columns = static_cast<int>(x.size());
    const Coord grid = kit_.grid();
    const Coord length = slice_.gate_length;
    const Coord endcap = kit_.rule("Gat.c");  // Gat.c: GatPoly past Activ
    const Coord contact_inset = half_contact_ + kit_.rule("Cnt.c");
    const Coord nmos_contact_y = placement_.nmos_bottom + contact_inset;
    const Coord pmos_contact_y = placement_.pmos_top - contact_inset;

    auto middle = [&](int j) { return x[j] + floor_to((x[j + 1] - x[j]) / 2, grid); };

    for (bool nmos : {true, false}) {
        const std::vector<Slot>& slots = nmos ? placement_.nmos : placement_.pmos;
        const Coord contact_y = nmos ? nmos_contact_y : pmos_contact_y;
        auto shares = [&](int j) {
            return j + 1 < columns && slots[j].device && slots[j + 1].device && slots[j].right == slots[j + 1].left;
        };
        auto contact = [&](Coord at, const std::string& name) {
            int id = net(name);
            Terminal terminal;
            terminal.kind = TerminalKind::Diffusion;
            terminal.net = id;
            terminal.x = at;
            terminal.y = contact_y;
            terminal.nmos = nmos;
            terminal.pmos = !nmos;
            add_fixed({Cont, Box::centred(at, contact_y, 2 * half_contact_, 2 * half_contact_), id});
            add_fixed({Metal1, vertical(at, contact_y, contact_y, half_wire_, wire_end_), id});
            if (is_rail(id)) {
                add_fixed({Metal1, vertical(at, contact_y, rail_y(id), half_wire_, 0), id});
                bool near_rail = (id == vss_) == nmos;
                if (near_rail) return;
            }
            terminals_.push_back(terminal);
        };

        for (int j = 0; j < columns; ++j) {
            const Slot& slot = slots[j];
            if (!slot.device) continue;
            const Coord device_width = slot.device->width;
            const bool left_shared = j > 0 && shares(j - 1);
            const bool right_shared = shares(j);
            Coord left = left_shared ? middle(j - 1) : x[j] - pitch_.gate_to_contact - pitch_.contact_to_end;
            Coord right = right_shared ? middle(j) : x[j] + pitch_.gate_to_contact + pitch_.contact_to_end;
            Coord bottom = nmos ? placement_.nmos_bottom : placement_.pmos_top - device_width;
            Coord top = nmos ? placement_.nmos_bottom + device_width : placement_.pmos_top;
            add_fixed({Activ, {left, bottom, right, top}, -1});

            if (!left_shared) contact(x[j] - pitch_.gate_to_contact, slot.left);
            if (right_shared) {
                if (!is_internal_node(circuit_, slot.right)) contact(middle(j), slot.right);
            } else {
                contact(x[j] + pitch_.gate_to_contact, slot.right);
            }
        }
    }

    // GATES
    for (int j = 0; j < columns; ++j) {
        const Slot& n = placement_.nmos[j];
        const Slot& p = placement_.pmos[j];
        Coord nmos_top = n.device ? placement_.nmos_bottom + n.device->width : 0;
        Coord pmos_bottom = p.device ? placement_.pmos_top - p.device->width : 0;
        auto line = [&](Coord y0, Coord y1, const std::string& gate) {
            Piece piece{Poly, {x[j] - length / 2, y0, x[j] + length / 2, y1}, net(gate)};
            piece.over_activ = true;
            add_fixed(piece);
        };
        auto gate = [&](bool nmos, bool pmos, const std::string& name) {
            Terminal terminal;
            terminal.kind = TerminalKind::Gate;
            terminal.net = net(name);
            terminal.x = x[j];
            terminal.nmos = nmos;
            terminal.pmos = pmos;
            terminal.nmos_top = nmos_top;
            terminal.pmos_bottom = pmos_bottom;
            terminals_.push_back(terminal);
        };
        if (n.device && p.device && n.device->gate == p.device->gate) {
            line(placement_.nmos_bottom - endcap, placement_.pmos_top + endcap, n.device->gate);
            gate(true, true, n.device->gate);
            continue;
        }
        if (n.device) {
            line(placement_.nmos_bottom - endcap, nmos_top + endcap, n.device->gate);
            gate(true, false, n.device->gate);
        }
        if (p.device) {
            line(pmos_bottom - endcap, placement_.pmos_top + endcap, p.device->gate);
            gate(false, true, p.device->gate);
        }
    }
}

bool Router::outside_keepout(const Piece& piece) const
{
    Coord keepout = 0;
    if (piece.mask == Metal1) keepout = slice_.keepout_metal1;
    else if (piece.mask == Metal2) keepout = slice_.keepout_metal2;
    else if (piece.mask == Poly) keepout = slice_.keepout_gatpoly;
    else return false;
    if (piece.box.x0 < keepout || piece.box.x1 > width_ - keepout) return true;
    if (slice_.top_bottom_keepout && piece.mask != Poly && !is_rail(piece.net))
        return piece.box.y0 <= 0 || piece.box.y1 >= slice_.height;
    return false;
}

// CANDIDATES
void Router::build_candidates()
{
    const bool carry_cell = circuit_.has_port("CI") && circuit_.has_port("CO");
    const Coord carry_reach = slice_.carry_length / 2 - kit_.rule("M2.c1") - via_half_;  // M2.c1: Metal2 endcap past a Via1
    const Coord grid = kit_.grid();

    // nets to route and where each is reached
    std::map<int, std::vector<const Terminal*>> reached;
    for (const Terminal& terminal : terminals_) reached[terminal.net].push_back(&terminal);
    for (const Port& port : circuit_.ports) {
        int id = net(port.name);
        if (is_rail(id)) continue;
        if (!reached.count(id)) fail(circuit_.file + ": port " + port.name + " of " + circuit_.name + " reaches no device");
    }

    std::map<int, Box> span;      // x range of each trunk; empty for a net with one gate and nothing else
    std::map<int, bool> alone;
    for (auto& [id, list] : reached) {
        if (is_rail(id)) continue;
        const bool port = circuit_.has_port(nets_[id]);
        if (list.size() < 2 && !port)
            fail(circuit_.file + ": net " + nets_[id] + " of " + circuit_.name + " has one connection");

        std::vector<Coord> fixed, gates;
        for (const Terminal* terminal : list)
            (terminal->kind == TerminalKind::Diffusion ? fixed : gates).push_back(terminal->x);

        // carry pins on their Metal2 columns
        Coord carry_x = 0;
        const bool carry = carry_cell && (nets_[id] == "CI" || nets_[id] == "CO");
        if (carry) {
            carry_x = slice_.vertical_track(nets_[id] == "CI" ? slice_.ci_site : slice_.co_site);
            pin_box_[id] = Box::centred(carry_x, slice_.carry_centre, slice_.carry_width, slice_.carry_length);
            add_fixed({Metal2, pin_box_[id], id});
            carry_x_[id] = carry_x;
        }
        trunk_set_[id] = add_set(id, nets_[id] + " trunk", static_cast<int>(tracks_.size()));
        alone[id] = fixed.empty() && gates.size() == 1 && !carry;
        if (alone[id]) continue;

        // TRUNKS
        // over the contacts it joins; gate pads and pins reach it with stubs on the same track
        Box range;
        if (!fixed.empty()) {
            range.x0 = *std::min_element(fixed.begin(), fixed.end()) - wire_end_;
            range.x1 = *std::max_element(fixed.begin(), fixed.end()) + wire_end_;
        } else {
            range.x0 = *std::min_element(gates.begin(), gates.end());
            range.x1 = *std::max_element(gates.begin(), gates.end());
            if (range.x0 == range.x1) {
                range.x0 -= wire_end_;
                range.x1 += wire_end_;
            }
        }
        span[id] = range;
        for (int k : track_options_) {
            const Coord y = tracks_[k];
            add_group({{trunk_set_[id], k}}, {{Metal1, {range.x0, y - half_wire_, range.x1, y + half_wire_}, id}});
        }
    }

    // BRANCHES FROM EACH TERMINAL
    // A branch is vertical Metal1 at the terminal, or Metal2 on a nearby column so that
    // Metal1 of other nets can pass across it
    std::vector<Coord> columns;
    for (int site = 0; site < sites_; ++site)
        if (!carry_cell || (site != slice_.ci_site && site != slice_.co_site)) columns.push_back(slice_.vertical_track(site));
    auto near_columns = [&](Coord x) {
        std::vector<Coord> near;
        for (Coord c : columns)
            if (std::abs(c - x) <= reach_) near.push_back(c);
        return near;
    };
    const Coord metal2_end = via_half_ + kit_.rule("M2.c1");
    const Coord metal2_half = kit_.rule("M2.a") / 2;
    const Coord metal2_least = ceil_to(static_cast<Coord>(kit_.rule_value("M2.d") * 1e6) / (2 * metal2_half), grid);  // M2.d: area
    auto stub = [&](int id, Coord at, Coord y, const Box& range) {
        return Piece{Metal1, {std::min(at, range.x0), y - half_wire_, std::max(at, range.x1), y + half_wire_}, id};
    };
    auto via_branch = [&](int id, Coord from_x, Coord from_y, Coord column, Coord to_y, const Box& range) {
        std::vector<Piece> pieces;
        if (from_x != column)
            pieces.push_back({Metal1, {std::min(from_x, column), from_y - via_end_, std::max(from_x, column), from_y + via_end_}, id});

        // M1.d: Metal1 at the terminal end is joined to the rest of the net only through Metal2
        Coord low = std::min(from_x, column), high = std::max(from_x, column);
        if (high - low < least_bar_) {
            Coord grow = ceil_to((least_bar_ - (high - low)) / 2, grid);
            low -= grow;
            high += grow;
        }
        pieces.push_back({Metal1, {low, from_y - half_wire_, high, from_y + half_wire_}, id});
        for (Coord y : {from_y, to_y}) {
            pieces.push_back({Metal1, {column - via_side_, y - via_end_, column + via_side_, y + via_end_}, id});
            pieces.push_back({Via1, Box::centred(column, y, 2 * via_half_, 2 * via_half_), id});
        }
        Coord bottom = std::min(from_y, to_y) - metal2_end, top = std::max(from_y, to_y) + metal2_end;
        if (top - bottom < metal2_least) {
            Coord grow = ceil_to((metal2_least - (top - bottom)) / 2, grid);
            bottom -= grow;
            top += grow;
        }
        pieces.push_back({Metal2, {column - metal2_half, bottom, column + metal2_half, top}, id});
        pieces.push_back(stub(id, column, to_y, range));
        return pieces;
    };

    // CARRY PINS
    // A Via1 inside the pin lands on a Metal1 track; the trunk runs there, or a Metal2
    // jumper on a column beside the carry columns takes the net to its trunk
    for (auto& [id, carry_x] : carry_x_) {
        std::vector<Coord> landings, jumpers;
        for (Coord y : tracks_)
            if (std::abs(y - slice_.carry_centre) <= carry_reach) landings.push_back(y);
        if (landings.empty()) fail(slice_.path + ": no Metal1 track reaches the carry pin of " + nets_[id]);
        for (Coord c : columns)
            if (std::abs(c - carry_x) <= 2 * slice_.site_width) jumpers.push_back(c);
        const int attach = add_set(id, nets_[id] + " carry pin", static_cast<int>(landings.size() * (1 + jumpers.size())));
        const int trunk = trunk_set_.at(id);
        for (std::size_t l = 0; l < landings.size(); ++l)
            for (std::size_t m = 0; m <= jumpers.size(); ++m) {
                const int option = static_cast<int>(l * (1 + jumpers.size()) + m);
                const Coord y = landings[l];
                std::vector<Piece> landing{{Via1, Box::centred(carry_x, y, 2 * via_half_, 2 * via_half_), id},
                                           {Metal1, {carry_x - via_side_, y - via_end_, carry_x + via_side_, y + via_end_}, id}};
                for (int k : track_options_) {
                    const bool direct = tracks_[k] == y;
                    if (direct != (m == 0)) {
                        forbidden_.push_back({{attach, option}, {trunk, k}});
                        continue;
                    }
                    std::vector<Piece> pieces = landing;
                    if (direct) {
                        pieces.push_back(stub(id, carry_x, y, span.at(id)));
                    } else {
                        for (const Piece& piece : via_branch(id, carry_x, y, jumpers[m - 1], tracks_[k], span.at(id)))
                            pieces.push_back(piece);
                    }
                    add_group({{attach, option}, {trunk, k}}, pieces);
                }
            }
    }

    std::map<int, std::vector<std::pair<Coord, Coord>>> lone_places;  // net with one gate to its pad places
    std::map<int, int> lone_pad;
    for (const Terminal& terminal : terminals_) {
        const int id = terminal.net;
        if (terminal.kind == TerminalKind::Diffusion) {
            if (is_rail(id)) continue;  // drawn with the device
            std::vector<Coord> near = near_columns(terminal.x);
            const int mode = add_set(id, nets_[id] + " branch at x " + std::to_string(terminal.x), 1 + static_cast<int>(near.size()));
            const int trunk = trunk_set_.at(id);
            for (int k : track_options_) {
                add_group({{trunk, k}, {mode, 0}},
                          {{Metal1, vertical(terminal.x, terminal.y, tracks_[k], half_wire_, wire_end_), id}});
                for (int m = 1; m <= static_cast<int>(near.size()); ++m) {
                    if (tracks_[k] == terminal.y) {
                        forbidden_.push_back({{trunk, k}, {mode, m}});
                        continue;
                    }
                    add_group({{trunk, k}, {mode, m}}, via_branch(id, terminal.x, terminal.y, near[m - 1], tracks_[k], span.at(id)));
                }
            }
            continue;
        }

        // gate contact on a pad at one of the tracks, beside the gate where a strap passes over it,
        // or on a Metal2 column
        std::vector<Coord> offsets = pad_offsets_;
        for (Coord c : near_columns(terminal.x))
            if (std::find(offsets.begin(), offsets.end(), c - terminal.x) == offsets.end()) offsets.push_back(c - terminal.x);
        std::vector<std::pair<Coord, Coord>> places;  // pad x, pad y
        for (Coord offset : offsets)
            for (Coord y : tracks_) places.push_back({terminal.x + offset, y});

        const Coord endcap = kit_.rule("Gat.c");
        const Coord half_gate = slice_.gate_length / 2;
        const std::string where = " at x " + std::to_string(terminal.x);
        const int pad = add_set(id, nets_[id] + " gate pad" + where, static_cast<int>(places.size()));
        const bool lone = !is_rail(id) && alone.at(id);
        if (lone) {
            lone_pad[id] = pad;
            lone_places[id] = places;
        }
        const int mode = lone || is_rail(id) ? -1 : add_set(id, nets_[id] + " gate branch" + where, 2);
        for (int p = 0; p < static_cast<int>(places.size()); ++p) {
            const auto [at, y] = places[p];
            const int track = p % static_cast<int>(tracks_.size());
            std::vector<Piece> pieces;
            pieces.push_back({Poly, {std::min(at - pad_half_, terminal.x - half_gate), y - pad_half_,
                                     std::max(at + pad_half_, terminal.x + half_gate), y + pad_half_}, id});
            Piece cut{Cont, Box::centred(at, y, 2 * half_contact_, 2 * half_contact_), id};
            cut.on_poly = true;
            pieces.push_back(cut);
            if (terminal.nmos && !terminal.pmos && y + pad_half_ > terminal.nmos_top + endcap)
                pieces.push_back({Poly, {terminal.x - half_gate, terminal.nmos_top + endcap, terminal.x + half_gate, y + pad_half_}, id});
            if (terminal.pmos && !terminal.nmos && y - pad_half_ < terminal.pmos_bottom - endcap)
                pieces.push_back({Poly, {terminal.x - half_gate, y - pad_half_, terminal.x + half_gate, terminal.pmos_bottom - endcap}, id});
            if (is_rail(id)) {
                pieces.push_back({Metal1, vertical(at, y, rail_y(id), half_wire_, wire_end_), id});
                add_group({{pad, p}}, pieces);
                continue;
            }
            pieces.push_back({Metal1, {at - wire_end_, y - half_wire_, at + wire_end_, y + half_wire_}, id});
            add_group({{pad, p}}, pieces);
            if (lone) {
                implied_.push_back({{pad, p}, {trunk_set_.at(id), track}});
                continue;
            }
            const Box& range = span.at(id);
            const bool on_column = std::find(columns.begin(), columns.end(), at) != columns.end();
            for (int k : track_options_) {
                std::vector<Piece> reach{stub(id, at, tracks_[k], range)};
                if (k != track) reach.push_back({Metal1, vertical(at, y, tracks_[k], half_wire_, wire_end_), id});
                add_group({{pad, p}, {trunk_set_.at(id), k}, {mode, 0}}, reach);
                if (on_column && k != track)
                    add_group({{pad, p}, {trunk_set_.at(id), k}, {mode, 1}}, via_branch(id, at, y, at, tracks_[k], range));
                else
                    forbidden_.push_back({{pad, p}, {trunk_set_.at(id), k}, {mode, 1}});
            }
        }
    }

    // PIN PADS
    // on a Metal1 track under a Metal2 column, with room for a Via1
    for (auto& [id, list] : reached) {
        if (is_rail(id) || !circuit_.has_port(nets_[id]) || pin_box_.count(id)) continue;
        const int pin = add_set(id, nets_[id] + " pin", static_cast<int>(columns.size()));
        pin_set_[id] = pin;
        pin_columns_[id] = columns;
        auto pieces = [&](Coord at, Coord y, Coord from, Coord to) {
            // M1.d: the pad and its stub alone may form the net's whole Metal1 polygon
            Coord low = std::min(at, from), high = std::max(at, to);
            if (high - low < least_bar_) {
                Coord grow = ceil_to(least_bar_ - (high - low), grid);
                if (at <= from) low -= grow;
                else high += grow;
            }
            return std::vector<Piece>{{Metal1, {at - via_side_, y - via_end_, at + via_side_, y + via_end_}, id},
                                      {Metal1, {low, y - half_wire_, high, y + half_wire_}, id}};
        };
        for (int c = 0; c < static_cast<int>(columns.size()); ++c) {
            const Coord at = columns[c];
            if (alone.at(id)) {
                const auto& places = lone_places.at(id);
                for (int p = 0; p < static_cast<int>(places.size()); ++p) {
                    const Coord pad_x = places[p].first;
                    add_group({{lone_pad.at(id), p}, {pin, c}},
                              pieces(at, places[p].second, pad_x - wire_end_, pad_x + wire_end_));
                }
                continue;
            }
            for (int k : track_options_)
                add_group({{trunk_set_.at(id), k}, {pin, c}}, pieces(at, tracks_[k], span.at(id).x0, span.at(id).x1));
        }
    }
}

// NOTCHES
// Two shapes of one net closer than the layer's spacing are joined by the box between them,
// which must keep its spacing to every other net
void Router::fill_notches(std::vector<Shape>& shapes, const std::array<Layer, MaskCount>& layers) const
{
    for (Mask mask : {Poly, Metal1, Metal2}) {
        const Coord space = spacing_.same[mask];
        for (int pass = 0; pass < 4; ++pass) {
            std::vector<Shape> fillers;
            for (std::size_t i = 0; i < shapes.size(); ++i)
                for (std::size_t j = i + 1; j < shapes.size(); ++j) {
                    const Shape& a = shapes[i];
                    const Shape& b = shapes[j];
                    if (!(a.layer == layers[mask]) || !(b.layer == layers[mask]) || a.net != b.net || a.net.empty()) continue;
                    if (gap_squared(a.box, b.box) == 0 || !too_close(a.box, b.box, space)) continue;
                    Box gap = gap_between(a.box, b.box);
                    if (gap.empty()) {
                        // a corner gap is bridged by a box that overlaps both corners by a wire's half width
                        gap = {std::min(a.box.x1, b.box.x1) - half_wire_, std::min(a.box.y1, b.box.y1) - half_wire_,
                               std::max(a.box.x0, b.box.x0) + half_wire_, std::max(a.box.y0, b.box.y0) + half_wire_};
                    }
                    bool covered = false;
                    for (const Shape& c : shapes)
                        covered = covered || (c.layer == layers[mask] && c.net == a.net && c.box.contains(gap));
                    for (const Shape& c : fillers) covered = covered || (c.net == a.net && c.box.contains(gap));
                    if (!covered) fillers.push_back({layers[mask], gap, a.net});
                }
            if (fillers.empty()) break;
            for (const Shape& filler : fillers)
                for (const Shape& other : shapes)
                    if (other.layer == filler.layer && other.net != filler.net && too_close(filler.box, other.box, space))
                        fail(circuit_.name + ": a notch of " + filler.net + " on " + filler.layer.name + " at x " +
                             std::to_string(filler.box.x0) + " y " + std::to_string(filler.box.y0) +
                             " cannot be filled beside " + (other.net.empty() ? "another shape" : other.net));
            shapes.insert(shapes.end(), fillers.begin(), fillers.end());
        }
    }
}

// SOLVE
RoutedCell Router::solve()
{
    z3::context context;
    z3::solver solver(context, "QF_FD");  // choices and clauses only, so the SAT core serves
    z3::params params(context);
    params.set("rlimit", limits_.rlimit);
    params.set("random_seed", limits_.seed);
    solver.set(params);

    // one assumption for each net, so an unsat core names the nets that cannot all be routed
    std::map<int, z3::expr> routed_nets;
    auto routed_net = [&](int id) -> z3::expr {
        auto found = routed_nets.find(id);
        if (found == routed_nets.end()) found = routed_nets.emplace(id, context.bool_const(("route " + nets_[id]).c_str())).first;
        return found->second;
    };
    std::vector<std::vector<z3::expr>> chosen(set_names_.size());
    for (std::size_t s = 0; s < set_names_.size(); ++s) {
        z3::expr_vector all(context);
        for (int o = 0; o < set_options_[s]; ++o) {
            chosen[s].push_back(context.bool_const((set_names_[s] + " " + std::to_string(o)).c_str()));
            all.push_back(chosen[s].back());
        }
        solver.add(z3::implies(routed_net(set_owner_[s]), z3::pbeq(all, std::vector<int>(all.size(), 1).data(), 1)));
    }
    for (auto& [cause, effect] : implied_)
        solver.add(z3::implies(chosen[cause.set][cause.option], chosen[effect.set][effect.option]));

    // each forbidden combination of choices once, as one clause
    std::set<std::vector<std::pair<int, int>>> clauses;
    auto blocked = [&](const std::vector<Choice>& guard) {
        std::vector<std::pair<int, int>> key;
        for (const Choice& choice : guard) key.push_back({choice.set, choice.option});
        std::sort(key.begin(), key.end());
        key.erase(std::unique(key.begin(), key.end()), key.end());
        if (!clauses.insert(key).second) return;
        z3::expr_vector clause(context);
        for (auto [set, option] : key) clause.push_back(!chosen[set][option]);
        solver.add(z3::mk_or(clause));
    };

    for (const auto& guard : forbidden_) blocked(guard);

    // a group that breaks a rule on its own, or against the fixed shapes, is never chosen
    Coord reach = 0;
    for (Coord space : spacing_.same) reach = std::max(reach, space);
    std::size_t conflicts = 0;
    std::vector<bool> dead(groups_.size(), false);
    // groups in order of their left edge, so each is compared only with those it can reach
    std::vector<std::size_t> order(groups_.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return groups_[a].bounds.x0 < groups_[b].bounds.x0; });
    auto clash = [&](const Group& a, const Group& b) {
        if (!too_close(a.bounds, b.bounds, reach)) return false;
        for (const Piece& p : a.pieces)
            for (const Piece& q : b.pieces)
                if (conflict(p, q, spacing_)) return true;
        return false;
    };

    for (std::size_t i = 0; i < groups_.size(); ++i) {
        const Group& group = groups_[i];
        if (group.guard.empty()) continue;
        bool bad = false;
        for (const Piece& piece : group.pieces) bad = bad || outside_keepout(piece);
        for (std::size_t a = 0; a < group.pieces.size() && !bad; ++a)
            for (std::size_t b = a + 1; b < group.pieces.size() && !bad; ++b)
                bad = conflict(group.pieces[a], group.pieces[b], spacing_);
        dead[i] = bad;
    }
    for (std::size_t a = 0; a < order.size(); ++a)
        for (std::size_t b = a + 1; b < order.size(); ++b) {
            const std::size_t i = order[a], j = order[b];
            if (groups_[j].bounds.x0 >= groups_[i].bounds.x1 + reach) break;
            const bool fixed_i = groups_[i].guard.empty(), fixed_j = groups_[j].guard.empty();
            if (fixed_i == fixed_j) continue;
            const std::size_t candidate = fixed_i ? j : i;
            if (!dead[candidate] && clash(groups_[i], groups_[j])) dead[candidate] = true;
        }
    for (std::size_t i = 0; i < groups_.size(); ++i)
        if (dead[i]) {
            blocked(groups_[i].guard);
            ++conflicts;
        }

    // a group that needs a forbidden single choice is never chosen, so it needs no clauses
    std::set<std::pair<int, int>> closed_choices;
    for (std::size_t i = 0; i < groups_.size(); ++i)
        if (dead[i] && groups_[i].guard.size() == 1) closed_choices.insert({groups_[i].guard[0].set, groups_[i].guard[0].option});
    for (std::size_t i = 0; i < groups_.size(); ++i)
        for (const Choice& choice : groups_[i].guard)
            if (closed_choices.count({choice.set, choice.option})) dead[i] = true;

    for (std::size_t a = 0; a < order.size(); ++a) {
        const std::size_t i = order[a];
        if (groups_[i].guard.empty() || dead[i]) continue;
        for (std::size_t b = a + 1; b < order.size(); ++b) {
            const std::size_t j = order[b];
            if (groups_[j].bounds.x0 >= groups_[i].bounds.x1 + reach) break;
            if (groups_[j].guard.empty() || dead[j]) continue;
            if (contradicts(groups_[i].guard, groups_[j].guard) || !clash(groups_[i], groups_[j])) continue;
            std::vector<Choice> both = groups_[i].guard;
            both.insert(both.end(), groups_[j].guard.begin(), groups_[j].guard.end());
            blocked(both);
            ++conflicts;
        }
    }

    const std::string tried = " at " + std::to_string(sites_) + " sites (rlimit " + std::to_string(limits_.rlimit) +
                              ", seed " + std::to_string(limits_.seed) + ")";

    // a choice whose every option breaks a rule on its own names the cause
    std::vector<std::vector<bool>> open(set_names_.size());
    for (std::size_t s = 0; s < set_names_.size(); ++s) open[s].assign(set_options_[s], true);
    for (std::size_t i = 0; i < groups_.size(); ++i)
        if (dead[i] && groups_[i].guard.size() == 1) open[groups_[i].guard[0].set][groups_[i].guard[0].option] = false;
    std::string closed;
    for (std::size_t s = 0; s < set_names_.size(); ++s)
        if (std::none_of(open[s].begin(), open[s].end(), [](bool o) { return o; })) closed += "; no legal " + set_names_[s];
    if (!closed.empty()) fail(circuit_.name + ": no routing" + tried + closed);

    z3::check_result result;
    try {
        z3::expr_vector assumptions(context);
        for (auto& [id, literal] : routed_nets) assumptions.push_back(literal);
        result = solver.check(assumptions);
    } catch (const z3::exception& error) {
        fail(circuit_.name + ": z3 failed in routing" + tried + ": " + error.msg());
    }
    if (result == z3::unsat) {
        std::string nets;
        z3::expr_vector core = solver.unsat_core();
        for (unsigned i = 0; i < core.size(); ++i) nets += " " + core[i].to_string();
        fail(circuit_.name + ": no routing" + tried + ": unsat; these nets cannot all be routed:" + nets);
    }
    if (result == z3::unknown) fail(circuit_.name + ": routing undecided" + tried + ": " + solver.reason_unknown());
    z3::model model = solver.get_model();
    auto picked = [&](const Choice& choice) { return model.eval(chosen[choice.set][choice.option], true).is_true(); };

    // SHAPES OF THE CHOSEN CANDIDATES
    RoutedCell routed;
    routed.candidates = groups_.size();
    routed.conflicts = conflicts;
    const std::array<Layer, MaskCount> layers = {kit_.layer("Activ.drawing"), kit_.layer("GatPoly.drawing"),
                                                 kit_.layer("Cont.drawing"),  kit_.layer("Metal1.drawing"),
                                                 kit_.layer("Via1.drawing"),  kit_.layer("Metal2.drawing")};
    for (const Group& group : groups_) {
        if (!std::all_of(group.guard.begin(), group.guard.end(), picked)) continue;
        for (const Piece& piece : group.pieces)
            routed.shapes.push_back({layers[piece.mask], piece.box, piece.net >= 0 ? nets_[piece.net] : ""});
    }
    fill_notches(routed.shapes, layers);
    for (auto& [id, set] : trunk_set_)
        for (int k = 0; k < set_options_[set]; ++k)
            if (picked({set, k})) routed.trunk_track[nets_[id]] = k;

    for (auto& [id, box] : pin_box_)
        routed.pins[nets_[id]] = {layers[Metal2], kit_.layer("Metal2.pin"), kit_.layer("Metal2.text"), box};
    for (auto& [id, set] : pin_set_) {
        const Coord y = tracks_[routed.trunk_track.at(nets_[id])];
        for (int c = 0; c < set_options_[set]; ++c) {
            if (!picked({set, c})) continue;
            const Coord at = pin_columns_.at(id)[c];
            routed.pins[nets_[id]] = {layers[Metal1], kit_.layer("Metal1.pin"), kit_.layer("Metal1.text"),
                                      {at - via_side_, y - via_end_, at + via_side_, y + via_end_}};
        }
    }

    routed.rlimit_used = rlimit_count(solver);
    return routed;
}

RoutedCell Router::run()
{
    vss_ = net("VSS");
    vdd_ = net("VDD");
    load_rules();
    draw_devices();
    build_candidates();
    return solve();
}

}  // namespace

RoutedCell route_cell(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice,
                      const Kit& kit, const SolverLimits& limits)
{
    Router router(circuit, placement, sites, slice, kit, limits);
    return router.run();
}

}  // namespace slice
