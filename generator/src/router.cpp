#include "router.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <numeric>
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
    int origin = -1;           // the use that drew it, -1 for a fixed shape or a filler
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

Box bounds_of(const std::vector<Piece>& pieces)
{
    Box box = pieces.front().box;
    for (const Piece& piece : pieces) box = bound(box, piece.box);
    return box;
}

// Area of the union of the boxes, counted on the grid of their edges
Coord union_area(const std::vector<Box>& boxes)
{
    std::vector<Coord> xs, ys;
    for (const Box& b : boxes) {
        xs.insert(xs.end(), {b.x0, b.x1});
        ys.insert(ys.end(), {b.y0, b.y1});
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    Coord area = 0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            const Box cell{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            if (std::any_of(boxes.begin(), boxes.end(), [&](const Box& b) { return b.contains(cell); }))
                area += cell.width() * cell.height();
        }
    return area;
}

// Whether the union of the boxes covers the box
bool covered_by(const Box& box, const std::vector<Box>& boxes)
{
    std::vector<Box> inside;
    for (const Box& b : boxes)
        if (b.overlaps(box))
            inside.push_back({std::max(b.x0, box.x0), std::max(b.y0, box.y0), std::min(b.x1, box.x1), std::min(b.y1, box.y1)});
    return union_area(inside) == box.width() * box.height();
}

// A place a net must reach: a diffusion contact, or a gate of one or both bands
enum class TerminalKind { Diffusion, Gate };

struct Terminal {
    TerminalKind kind = TerminalKind::Diffusion;
    int net = 0;
    Coord x = 0, y = 0;          // contact centre; for a gate, x only
    bool nmos = false, pmos = false;
    Coord nmos_top = 0, pmos_bottom = 0;  // Activ edges facing the channel, for gates
};

// ROUTING GRAPH
// Nodes are Metal1 and Metal2 places on the grid of track crossings, and one node for each
// gate, signal pin and carry pin. An element is a piece of wiring that joins two nodes: a
// Metal1 step along a track or between tracks, a Metal2 step along a column, a Via1, a gate
// pad, a pin pad or a carry pin's Via1.
enum class Kind { Along, Across, Column, Via, GatePad, PinPad, CarryVia, RailPad };

struct Element {
    Kind kind = Kind::Along;
    int from = -1, to = -1;  // nodes joined; -1 for a rail pad, which joins none
    int net = -1;            // the one net that may use it, or -1 for any net
    std::vector<Piece> pieces;
    Box bounds;
};

// One net's use of one element
struct Use {
    int net = 0, element = 0;
};

class Router {
public:
    Router(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice, const Kit& kit,
           const SolverLimits& limits, const WiringPlan& plan, const DescentLimits* descent = nullptr,
           DescentReport* report = nullptr)
        : circuit_(circuit), placement_(placement), slice_(slice), kit_(kit), limits_(limits), plan_(plan),
          descent_(descent), report_(report), width_(sites * slice.site_width), sites_(sites)
    {
    }

    RoutedCell run();

private:
    int net(const std::string& name);
    bool is_rail(int id) const { return id == vss_ || id == vdd_; }
    Coord rail_y(int id) const { return id == vss_ ? 0 : slice_.height; }

    void load_rules();
    void draw_devices();
    void add_fixed(const Piece& piece) { fixed_.push_back(piece); }
    Box vertical(Coord x, Coord y0, Coord y1, Coord half, Coord end) const
    {
        return {x - half, std::min(y0, y1) - end, x + half, std::max(y0, y1) + end};
    }
    std::vector<Piece> via_pieces(Coord x, Coord y, int id) const;
    void build_graph();
    int add_element(Kind kind, int from, int to, int owner, std::vector<Piece> pieces);
    bool outside_keepout(const Piece& piece) const;
    RoutedCell solve();
    // false, with the uses of the island in fault, where an island under its least area cannot be lengthened
    bool grow_small_islands(std::vector<Piece>& pieces, std::set<int>& fault, Mask& fault_mask) const;
    void fill_notches(std::vector<Piece>& pieces) const;
    std::vector<Piece> fillers_between(const std::vector<Piece>& a, const std::vector<Piece>& b) const;
    bool corner_gap(const std::vector<Piece>& a, const std::vector<Piece>& b) const;
    std::string mask_name(Mask mask) const;
    std::string element_key(int use) const;
    double ground_capacitance(const Element& element) const;
    std::vector<Piece> facing_pieces(const Element& element) const;
    double coupling(const Piece& a, const Piece& b) const;

    int m1_node(int i, int k) const { return i * static_cast<int>(tracks_.size()) + k; }
    int m2_node(int c, int k) const { return m2_base_ + c * static_cast<int>(tracks_.size()) + k; }

    const Subckt& circuit_;
    const Placement& placement_;
    const SliceTemplate& slice_;
    const Kit& kit_;
    const SolverLimits& limits_;
    const WiringPlan& plan_;
    const DescentLimits* descent_;  // set for a descent, null for one routing
    DescentReport* report_;
    Coord width_ = 0;
    int sites_ = 0;

    std::vector<std::string> nets_;
    int vss_ = -1, vdd_ = -1;
    Spacing spacing_;
    RowPitch pitch_;
    Coord half_contact_ = 0, half_wire_ = 0, wire_end_ = 0, pad_half_ = 0, via_half_ = 0, via_side_ = 0, via_end_ = 0;
    Coord metal2_half_ = 0, metal2_end_ = 0;
    Coord m1_area_ = 0, m2_area_ = 0;  // M1.d and M2.d in nm2
    std::vector<Coord> tracks_;        // y of each Metal1 track that signal metal may use
    Coord reach_ = 0;                  // farthest step aside of a gate pad onto a Metal2 column

    std::vector<Piece> fixed_;
    std::vector<Terminal> terminals_;

    // graph
    std::vector<Coord> xs_;        // x of each grid line
    std::vector<Coord> columns_;   // Metal2 columns that signal wiring may use
    std::vector<int> column_line_; // grid line of each of those columns
    int m2_base_ = 0, node_count_ = 0, first_virtual_ = 0;
    std::vector<Element> elements_;
    std::vector<std::vector<int>> required_;     // nodes each net must join, in order of x once built
    std::map<int, Coord> node_x_;                // x of each node that a net must join
    std::set<int> pin_nodes_;                    // signal pin nodes
    std::vector<std::vector<int>> one_of_;       // element groups of which exactly one is used
    std::vector<int> one_of_net_;
    std::vector<std::string> one_of_name_;
    std::vector<std::vector<int>> uses_of_net_;  // indices into uses_
    std::vector<Use> uses_;
    std::map<int, Box> carry_box_;  // carry net to its Metal2 pin
    std::vector<int> routed_;       // nets that the graph connects
    std::vector<Span> window_;      // x range of each net's terminals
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
    metal2_half_ = kit_.rule("M2.a") / 2;
    metal2_end_ = via_half_ + kit_.rule("M2.c1");            // M2.c1: Metal2 endcap past a Via1
    m1_area_ = static_cast<Coord>(kit_.rule_value("M1.d") * 1e6 + 0.5);  // M1.d: Metal1 area, um2 to nm2
    m2_area_ = static_cast<Coord>(kit_.rule_value("M2.d") * 1e6 + 0.5);  // M2.d: Metal2 area

    tracks_ = signal_tracks(slice_, kit_);

    // a gate pad steps aside by up to two Metal1 endcaps to reach a Metal2 column
    reach_ = 2 * wire_end_;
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
                if ((id == vss_) != nmos)
                    fail(circuit_.file + ": " + circuit_.name + " ties a " + (nmos ? "nMOS" : "pMOS") + " diffusion to " +
                         nets_[id] + ", which the router does not wire across the channel");
                add_fixed({Metal1, vertical(at, contact_y, rail_y(id), half_wire_, 0), id});
                return;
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

std::vector<Piece> Router::via_pieces(Coord x, Coord y, int id) const
{
    return {{Via1, Box::centred(x, y, 2 * via_half_, 2 * via_half_), id},
            {Metal1, {x - via_side_, y - via_end_, x + via_side_, y + via_end_}, id},
            {Metal2, {x - metal2_half_, y - metal2_end_, x + metal2_half_, y + metal2_end_}, id}};
}

int Router::add_element(Kind kind, int from, int to, int owner, std::vector<Piece> pieces)
{
    Element element;
    element.kind = kind;
    element.from = from;
    element.to = to;
    element.net = owner;
    element.bounds = bounds_of(pieces);
    element.pieces = std::move(pieces);
    elements_.push_back(std::move(element));
    return static_cast<int>(elements_.size()) - 1;
}

// GRAPH
void Router::build_graph()
{
    const bool carry_cell = circuit_.has_port("CI") && circuit_.has_port("CO");
    const std::vector<Coord> carry_tracks = carry_via_tracks(slice_, kit_);
    const int tracks = static_cast<int>(tracks_.size());

    // nets to route and where each is reached
    std::map<int, std::vector<const Terminal*>> reached;
    for (const Terminal& terminal : terminals_) reached[terminal.net].push_back(&terminal);
    for (const Port& port : circuit_.ports) {
        int id = net(port.name);
        if (is_rail(id)) continue;
        if (!reached.count(id)) fail(circuit_.file + ": port " + port.name + " of " + circuit_.name + " reaches no device");
    }
    for (auto& [id, list] : reached) {
        if (is_rail(id)) continue;
        if (list.size() < 2 && !circuit_.has_port(nets_[id]))
            fail(circuit_.file + ": net " + nets_[id] + " of " + circuit_.name + " has one connection");
        routed_.push_back(id);
    }

    // GRID LINES
    // every Metal2 column, every gate and every diffusion contact
    std::set<Coord> lines;
    for (int site = 0; site < sites_; ++site) {
        const Coord x = slice_.vertical_track(site);
        lines.insert(x);
        if (!carry_cell || (site != slice_.ci_site && site != slice_.co_site)) columns_.push_back(x);
    }
    for (const Terminal& terminal : terminals_) lines.insert(terminal.x);
    xs_.assign(lines.begin(), lines.end());
    auto line_of = [&](Coord x) { return static_cast<int>(std::lower_bound(xs_.begin(), xs_.end(), x) - xs_.begin()); };
    for (Coord c : columns_) column_line_.push_back(line_of(c));
    m2_base_ = static_cast<int>(xs_.size()) * tracks;
    node_count_ = m2_base_ + static_cast<int>(columns_.size()) * tracks;
    first_virtual_ = node_count_;
    auto track_of = [&](Coord y) {
        for (int k = 0; k < tracks; ++k)
            if (tracks_[k] == y) return k;
        fail(circuit_.name + ": a diffusion contact at y " + std::to_string(y) + " lies on no Metal1 track of " + slice_.path);
    };

    required_.assign(nets_.size(), {});
    window_.assign(nets_.size(), Span{std::numeric_limits<Coord>::max(), std::numeric_limits<Coord>::min()});
    auto new_node = [&]() { return node_count_++; };

    // ELEMENTS ANY NET MAY USE
    for (int i = 0; i + 1 < static_cast<int>(xs_.size()); ++i)
        for (int k = 0; k < tracks; ++k)
            add_element(Kind::Along, m1_node(i, k), m1_node(i + 1, k), -1,
                        {{Metal1, {xs_[i] - half_wire_, tracks_[k] - half_wire_, xs_[i + 1] + half_wire_, tracks_[k] + half_wire_}}});
    for (int i = 0; i < static_cast<int>(xs_.size()); ++i)
        for (int k = 0; k + 1 < tracks; ++k)
            add_element(Kind::Across, m1_node(i, k), m1_node(i, k + 1), -1,
                        {{Metal1, vertical(xs_[i], tracks_[k], tracks_[k + 1], half_wire_, half_wire_)}});
    for (int c = 0; c < static_cast<int>(columns_.size()); ++c) {
        for (int k = 0; k + 1 < tracks; ++k)
            add_element(Kind::Column, m2_node(c, k), m2_node(c, k + 1), -1,
                        {{Metal2, {columns_[c] - metal2_half_, tracks_[k], columns_[c] + metal2_half_, tracks_[k + 1]}}});
        for (int k = 0; k < tracks; ++k)
            add_element(Kind::Via, m1_node(column_line_[c], k), m2_node(c, k), -1, via_pieces(columns_[c], tracks_[k], -1));
    }

    // TERMINALS
    auto widen = [&](int id, Coord x) {
        window_[id].low = std::min(window_[id].low, x);
        window_[id].high = std::max(window_[id].high, x);
    };
    const Coord endcap = kit_.rule("Gat.c");
    const Coord half_gate = slice_.gate_length / 2;
    for (const Terminal& terminal : terminals_) {
        const int id = terminal.net;
        widen(id, terminal.x);
        if (terminal.kind == TerminalKind::Diffusion) {
            required_[id].push_back(m1_node(line_of(terminal.x), track_of(terminal.y)));
            node_x_[required_[id].back()] = terminal.x;
            continue;
        }

        // gate contact on a pad at a track, at the gate or stepped aside onto a Metal2 column
        std::vector<Coord> places{terminal.x};
        for (Coord c : columns_)
            if (c != terminal.x && std::abs(c - terminal.x) <= reach_) places.push_back(c);
        const int gate_node = is_rail(id) ? -1 : new_node();
        if (gate_node >= 0) {
            required_[id].push_back(gate_node);
            node_x_[gate_node] = terminal.x;
        }
        std::vector<int> group;
        for (Coord at : places)
            for (int k = 0; k < tracks; ++k) {
                const Coord y = tracks_[k];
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
                pieces.push_back({Metal1, {at - wire_end_, y - half_wire_, at + wire_end_, y + half_wire_}, id});
                if (is_rail(id)) {
                    pieces.push_back({Metal1, vertical(at, y, rail_y(id), half_wire_, wire_end_), id});
                    group.push_back(add_element(Kind::RailPad, -1, -1, id, pieces));
                } else {
                    group.push_back(add_element(Kind::GatePad, gate_node, m1_node(line_of(at), k), id, pieces));
                }
            }
        one_of_.push_back(group);
        one_of_net_.push_back(id);
        one_of_name_.push_back(nets_[id] + " gate pad at x " + std::to_string(terminal.x));
    }

    // CARRY PINS
    // a Via1 inside the template's Metal2 pin lands on a Metal1 track
    for (int id : routed_) {
        const bool carry = carry_cell && (nets_[id] == "CI" || nets_[id] == "CO");
        if (!carry) continue;
        const Coord carry_x = slice_.vertical_track(nets_[id] == "CI" ? slice_.ci_site : slice_.co_site);
        carry_box_[id] = Box::centred(carry_x, slice_.carry_centre, slice_.carry_width, slice_.carry_length);
        add_fixed({Metal2, carry_box_[id], id});
        widen(id, carry_x);
        const int pin_node = new_node();
        required_[id].push_back(pin_node);
        node_x_[pin_node] = carry_x;
        std::vector<int> group;
        for (int k = 0; k < tracks; ++k) {
            if (std::find(carry_tracks.begin(), carry_tracks.end(), tracks_[k]) == carry_tracks.end()) continue;
            std::vector<Piece> pieces = via_pieces(carry_x, tracks_[k], id);
            pieces.pop_back();  // the pin is the Metal2
            group.push_back(add_element(Kind::CarryVia, pin_node, m1_node(line_of(carry_x), k), id, pieces));
        }
        if (group.empty()) fail(slice_.path + ": no Metal1 track reaches the carry pin of " + nets_[id]);
        one_of_.push_back(group);
        one_of_net_.push_back(id);
        one_of_name_.push_back(nets_[id] + " carry pin");
    }

    // SIGNAL PINS
    // a Metal1 pad of a Via1's size where a Metal2 column crosses a track
    const Coord margin = slice_.site_width;
    for (int id : routed_) {
        if (!circuit_.has_port(nets_[id]) || carry_box_.count(id)) continue;
        const int pin_node = new_node();
        required_[id].push_back(pin_node);
        node_x_[pin_node] = (window_[id].low + window_[id].high) / 2;  // the pad may stand anywhere along the net
        pin_nodes_.insert(pin_node);
        std::vector<int> group;
        for (int c = 0; c < static_cast<int>(columns_.size()); ++c) {
            if (columns_[c] < window_[id].low - margin || columns_[c] > window_[id].high + margin) continue;
            for (int k = 0; k < tracks; ++k) {
                std::vector<Piece> pieces{{Metal1, {columns_[c] - via_side_, tracks_[k] - via_end_, columns_[c] + via_side_, tracks_[k] + via_end_}, id}};
                group.push_back(add_element(Kind::PinPad, pin_node, m1_node(column_line_[c], k), id, pieces));
            }
        }
        one_of_.push_back(group);
        one_of_net_.push_back(id);
        one_of_name_.push_back(nets_[id] + " pin");
    }

    for (int id : routed_) {
        std::vector<int>& nodes = required_[id];
        std::stable_sort(nodes.begin(), nodes.end(), [&](int a, int b) { return node_x_.at(a) < node_x_.at(b); });
        nodes.erase(std::unique(nodes.begin(), nodes.end()), nodes.end());
    }

    // USES
    // a net may use the shared elements within its window, widened by a margin
    uses_of_net_.assign(nets_.size(), {});
    for (int e = 0; e < static_cast<int>(elements_.size()); ++e) {
        const Element& element = elements_[e];
        if (element.net >= 0) {
            uses_of_net_[element.net].push_back(static_cast<int>(uses_.size()));
            uses_.push_back({element.net, e});
            continue;
        }
        for (int id : routed_) {
            if (element.bounds.x1 < window_[id].low - margin || element.bounds.x0 > window_[id].high + margin) continue;
            uses_of_net_[id].push_back(static_cast<int>(uses_.size()));
            uses_.push_back({id, e});
        }
    }
}

std::string Router::mask_name(Mask mask) const
{
    static const char* names[] = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"};
    return names[mask];
}

// One use as a phase line: the net, the element's kind and its bounds in nm
std::string Router::element_key(int use) const
{
    static const char* kinds[] = {"along", "across", "column", "via", "gate_pad", "pin_pad", "carry_via", "rail_pad"};
    const Element& element = elements_[uses_[use].element];
    const Box& b = element.bounds;
    return nets_[uses_[use].net] + " " + kinds[static_cast<int>(element.kind)] + " " + std::to_string(b.x0) + " " +
           std::to_string(b.y0) + " " + std::to_string(b.x1) + " " + std::to_string(b.y1);
}

// WIRING CAPACITANCE
// A wire step counts its length, so the overlap of two steps at a node is not counted twice;
// a pad counts its area and edges, and a Via1's pads lie on wires, so they count their area only
double Router::ground_capacitance(const Element& element) const
{
    const WiringCapacitance& wiring = kit_.wiring();
    double total = 0;
    for (const Piece& piece : element.pieces) {
        if (piece.mask != Metal1 && piece.mask != Metal2) continue;
        const MetalCapacitance& metal = piece.mask == Metal1 ? wiring.metal1 : wiring.metal2;
        const double width = (element.kind == Kind::Across || element.kind == Kind::Column ? piece.box.width() : piece.box.height()) / 1000.0;
        double length = 0;
        if (element.kind == Kind::Along) length = (piece.box.width() - 2 * half_wire_) / 1000.0;
        else if (element.kind == Kind::Across) length = (piece.box.height() - 2 * half_wire_) / 1000.0;
        else if (element.kind == Kind::Column) length = piece.box.height() / 1000.0;
        if (length > 0) {
            total += length * width * metal.area + 2 * length * metal.perimeter;
            continue;
        }
        const double area = piece.box.width() / 1000.0 * (piece.box.height() / 1000.0);
        total += area * metal.area;
        if (element.kind != Kind::Via) total += 2 * (piece.box.width() + piece.box.height()) / 1000.0 * metal.perimeter;
    }
    return total;
}

// The metal that an element adds beside its neighbours: a wire step from node to node without
// its end caps, which the next step covers, a pad whole, and nothing for a Via1, whose pads lie
// on the wires that it joins
std::vector<Piece> Router::facing_pieces(const Element& element) const
{
    std::vector<Piece> pieces;
    if (element.kind == Kind::Via) return pieces;
    for (Piece piece : element.pieces) {
        if (piece.mask != Metal1 && piece.mask != Metal2) continue;
        if (element.kind == Kind::Along) {
            piece.box.x0 += half_wire_;
            piece.box.x1 -= half_wire_;
        } else if (element.kind == Kind::Across) {
            piece.box.y0 += half_wire_;
            piece.box.y1 -= half_wire_;
        }
        pieces.push_back(piece);
    }
    return pieces;
}

// Sidewall coupling of two pieces of one metal whose edges face each other across a gap, in aF;
// past coupling_reach the next wire between them takes most of it
double Router::coupling(const Piece& a, const Piece& b) const
{
    const Coord coupling_reach = 800;
    if (a.mask != b.mask || (a.mask != Metal1 && a.mask != Metal2)) return 0;
    const Coord x_overlap = std::min(a.box.x1, b.box.x1) - std::max(a.box.x0, b.box.x0);
    const Coord y_overlap = std::min(a.box.y1, b.box.y1) - std::max(a.box.y0, b.box.y0);
    Coord gap = 0, facing = 0;
    if (x_overlap > 0 && y_overlap < 0) {
        gap = -y_overlap;
        facing = x_overlap;
    } else if (y_overlap > 0 && x_overlap < 0) {
        gap = -x_overlap;
        facing = y_overlap;
    } else {
        return 0;
    }
    if (gap > coupling_reach) return 0;
    return sidewall_coupling(a.mask == Metal1 ? kit_.wiring().metal1 : kit_.wiring().metal2, gap, facing);
}

// Same-net notches between two sets of pieces, each as the piece that would fill it
std::vector<Piece> Router::fillers_between(const std::vector<Piece>& a, const std::vector<Piece>& b) const
{
    std::vector<Piece> fillers;
    for (const Piece& p : a)
        for (const Piece& q : b) {
            if (p.mask != q.mask || (p.mask != Poly && p.mask != Metal1 && p.mask != Metal2)) continue;
            if (gap_squared(p.box, q.box) == 0 || !too_close(p.box, q.box, spacing_.same[p.mask])) continue;
            const Box gap = gap_between(p.box, q.box);
            if (!gap.empty()) fillers.push_back({p.mask, gap, p.net});  // facing edges; a corner gap is left to the kit's DRC
        }
    return fillers;
}

// Two pieces of one net whose corners come closer than the layer's spacing; no box fills such
// a gap cleanly, so the solve never takes both
bool Router::corner_gap(const std::vector<Piece>& a, const std::vector<Piece>& b) const
{
    for (const Piece& p : a)
        for (const Piece& q : b) {
            if (p.mask != q.mask || (p.mask != Poly && p.mask != Metal1 && p.mask != Metal2)) continue;
            if (gap_squared(p.box, q.box) == 0 || !too_close(p.box, q.box, spacing_.same[p.mask])) continue;
            if (gap_between(p.box, q.box).empty()) return true;
        }
    return false;
}

// SMALL ISLANDS
// A Metal1 or Metal2 polygon under its layer's least area is lengthened along its wire,
// and the build stops if that would break a rule against another net
bool Router::grow_small_islands(std::vector<Piece>& pieces, std::set<int>& fault, Mask& fault_mask) const
{
    const Coord grid = kit_.grid();
    for (Mask mask : {Metal1, Metal2}) {
        const Coord least = mask == Metal1 ? m1_area_ : m2_area_;
        std::vector<std::size_t> mine;
        for (std::size_t s = 0; s < pieces.size(); ++s)
            if (pieces[s].mask == mask && pieces[s].net >= 0) mine.push_back(s);
        // islands: pieces of one net that touch or overlap
        std::vector<std::size_t> parent(mine.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<std::size_t(std::size_t)> root = [&](std::size_t a) { return parent[a] == a ? a : parent[a] = root(parent[a]); };
        for (std::size_t a = 0; a < mine.size(); ++a)
            for (std::size_t b = a + 1; b < mine.size(); ++b) {
                const Piece& p = pieces[mine[a]];
                const Piece& q = pieces[mine[b]];
                if (p.net == q.net && p.box.x0 <= q.box.x1 && q.box.x0 <= p.box.x1 && p.box.y0 <= q.box.y1 && q.box.y0 <= p.box.y1)
                    parent[root(a)] = root(b);
            }
        std::map<std::size_t, std::vector<std::size_t>> islands;
        for (std::size_t a = 0; a < mine.size(); ++a) islands[root(a)].push_back(mine[a]);
        for (auto& [key, members] : islands) {
            std::vector<Box> boxes;
            Box all = pieces[members.front()].box;
            for (std::size_t m : members) {
                boxes.push_back(pieces[m].box);
                all = bound(all, pieces[m].box);
            }
            const Coord area = union_area(boxes);
            if (area >= least) continue;
            // lengthen the island along its own direction: both ways, else one way only
            const int owner = pieces[members.front()].net;
            const Coord thickness = mask == Metal1 ? 2 * half_wire_ : 2 * metal2_half_;
            const Coord grow = ceil_to((least - area + thickness - 1) / thickness / 2 + 1, grid);
            std::string blocker;
            Piece bar{mask, {}, owner};
            bool placed = false;
            for (auto [before, after] : {std::make_pair(grow, grow), std::make_pair(Coord{0}, 2 * grow), std::make_pair(2 * grow, Coord{0})}) {
                if (mask == Metal1) {
                    const Coord y = (all.y0 + all.y1) / 2;
                    bar.box = {all.x0 - before, y - half_wire_, all.x1 + after, y + half_wire_};
                } else {
                    const Coord x = (all.x0 + all.x1) / 2;
                    bar.box = {x - metal2_half_, all.y0 - before, x + metal2_half_, all.y1 + after};
                }
                placed = !outside_keepout(bar);
                if (!placed) blocker = "the side keep-outs";
                for (const Piece& other : pieces)
                    if (placed && other.net != owner && conflict(bar, other, spacing_)) {
                        placed = false;
                        blocker = other.net >= 0 ? nets_[other.net] : mask_name(other.mask);
                    }
                if (placed) break;
            }
            if (!placed) {
                for (std::size_t s : members)
                    if (pieces[s].origin >= 0) fault.insert(pieces[s].origin);
                fault_mask = mask;
                if (fault.empty())
                    fail(circuit_.name + ": a " + mask_name(mask) + " island of " + nets_[owner] + " at x " + std::to_string(all.x0) +
                         " y " + std::to_string(all.y0) + " is under its least area and cannot be lengthened beside " + blocker);
                return false;
            }
            pieces.push_back(bar);
        }
    }
    return true;
}

// NOTCHES
// Two pieces of one net closer than the layer's spacing are joined by the box between them;
// the solve keeps that box clear of other nets, and the build stops if one is not
void Router::fill_notches(std::vector<Piece>& pieces) const
{
    const int passes = 4;
    for (int pass = 0; pass <= passes; ++pass) {
        std::vector<Piece> fillers;
        for (std::size_t i = 0; i < pieces.size(); ++i)
            for (std::size_t j = i + 1; j < pieces.size(); ++j) {
                if (pieces[i].net != pieces[j].net || pieces[i].net < 0) continue;
                for (const Piece& filler : fillers_between({pieces[i]}, {pieces[j]})) {
                    std::vector<Box> own;
                    for (const Piece& c : pieces)
                        if (c.mask == filler.mask && c.net == filler.net) own.push_back(c.box);
                    for (const Piece& c : fillers)
                        if (c.mask == filler.mask && c.net == filler.net) own.push_back(c.box);
                    if (!covered_by(filler.box, own)) fillers.push_back(filler);
                }
            }
        if (fillers.empty()) return;
        if (pass == passes)
            fail(circuit_.name + ": a notch of " + nets_[fillers.front().net] + " on " + mask_name(fillers.front().mask) + " at x " +
                 std::to_string(fillers.front().box.x0) + " y " + std::to_string(fillers.front().box.y0) + " is left after " +
                 std::to_string(passes) + " passes of filling");
        for (const Piece& filler : fillers)
            for (const Piece& other : pieces)
                if (other.net != filler.net && conflict(filler, other, spacing_))
                    fail(circuit_.name + ": a notch of " + nets_[filler.net] + " on " + mask_name(filler.mask) + " at x " +
                         std::to_string(filler.box.x0) + " y " + std::to_string(filler.box.y0) + " cannot be filled beside " +
                         (other.net >= 0 ? nets_[other.net] : mask_name(other.mask)));
        pieces.insert(pieces.end(), fillers.begin(), fillers.end());
    }
}

// SOLVE
// The rules and the choices go in as clauses. Connection is checked on each model: a net
// whose used elements fall apart gets a clause that some element must leave the part that
// is cut off, and the solver runs again, a bounded number of times.
RoutedCell Router::solve()
{
    z3::context context;
    z3::solver solver(context, "QF_FD");  // clauses and cardinalities only, so the SAT core serves
    z3::params params(context);
    params.set("random_seed", limits_.seed);
    // decisions leave an element unused, so no spare rings form; committed phases need the solver's
    // own phase handling, because always_false ignores initial values
    if (plan_.phases.empty()) params.set("phase", context.str_symbol("always_false"));
    solver.set(params);
    const std::string tried = " at " + std::to_string(sites_) + " sites (rlimit " + std::to_string(limits_.rlimit) +
                              ", seed " + std::to_string(limits_.seed) + ")";

    // one assumption for each net, so an unsat core names the nets that cannot all be routed
    std::map<int, z3::expr> routed_nets;
    auto routed_net = [&](int id) -> z3::expr {
        auto found = routed_nets.find(id);
        if (found == routed_nets.end()) found = routed_nets.emplace(id, context.bool_const(("route " + nets_[id]).c_str())).first;
        return found->second;
    };

    // LEGAL USES
    // a use whose shapes break a rule on their own, or against a fixed shape, is dropped
    std::vector<bool> legal(uses_.size(), true);
    Coord reach = 0;
    for (Coord space : spacing_.same) reach = std::max(reach, space);
    reach = std::max({reach, spacing_.poly_to_activ, spacing_.gate_contact_to_activ, spacing_.contact_to_poly});
    for (std::size_t u = 0; u < uses_.size(); ++u) {
        const Element& element = elements_[uses_[u].element];
        std::vector<Piece> pieces = element.pieces;
        for (Piece& piece : pieces) piece.net = uses_[u].net;
        bool bad = false;
        for (const Piece& piece : pieces) bad = bad || outside_keepout(piece);
        for (std::size_t a = 0; a < pieces.size() && !bad; ++a)
            for (std::size_t b = a + 1; b < pieces.size() && !bad; ++b) bad = conflict(pieces[a], pieces[b], spacing_);
        for (const Piece& fixed : fixed_) {
            if (bad) break;
            if (!too_close(element.bounds, fixed.box, reach)) continue;
            for (const Piece& piece : pieces) bad = bad || conflict(piece, fixed, spacing_);
        }
        legal[u] = !bad;
    }

    std::vector<z3::expr> used;
    used.reserve(uses_.size());
    for (std::size_t u = 0; u < uses_.size(); ++u)
        used.push_back(context.bool_const((nets_[uses_[u].net] + " e" + std::to_string(uses_[u].element)).c_str()));
    for (std::size_t u = 0; u < uses_.size(); ++u)
        if (!legal[u]) solver.add(!used[u]);

    std::vector<std::vector<int>> users(elements_.size());  // uses of each element
    for (std::size_t u = 0; u < uses_.size(); ++u)
        if (legal[u]) users[uses_[u].element].push_back(static_cast<int>(u));
    std::vector<std::map<int, int>> use_by_net(elements_.size());
    for (std::size_t u = 0; u < uses_.size(); ++u) use_by_net[uses_[u].element][uses_[u].net] = static_cast<int>(u);

    // CHOICES
    for (std::size_t g = 0; g < one_of_.size(); ++g) {
        z3::expr_vector all(context);
        for (int e : one_of_[g])
            for (int u : users[e]) all.push_back(used[u]);
        if (all.empty()) fail(circuit_.name + ": no routing" + tried + "; no legal " + one_of_name_[g]);
        solver.add(z3::implies(routed_net(one_of_net_[g]), z3::pbeq(all, std::vector<int>(all.size(), 1).data(), 1)));
    }
    for (int id : routed_) routed_net(id);

    // SPACING BETWEEN NETS
    // an element is taken when any net uses it; where two elements clash, a net that uses one
    // may find the other taken only by itself
    std::vector<z3::expr> taken;
    taken.reserve(elements_.size());
    for (std::size_t e = 0; e < elements_.size(); ++e) {
        taken.push_back(context.bool_const(("taken e" + std::to_string(e)).c_str()));
        z3::expr_vector all(context);
        for (int u : users[e]) {
            solver.add(z3::implies(used[u], taken[e]));
            all.push_back(used[u]);
        }
        if (all.size() > 1) solver.add(z3::atmost(all, 1));
        if (all.empty()) solver.add(!taken[e]);
    }
    std::vector<int> order(elements_.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return elements_[a].bounds.x0 < elements_[b].bounds.x0; });
    std::size_t clashes = 0;
    // whether two elements break a rule when drawn for two nets, or for one
    auto clash = [&](const Element& a, const Element& b, bool one_net) {
        for (Piece p : a.pieces)
            for (Piece q : b.pieces) {
                p.net = 0;
                q.net = one_net ? 0 : 1;
                if (conflict(p, q, spacing_)) return true;
            }
        return false;
    };
    for (std::size_t a = 0; a < order.size(); ++a) {
        const int e = order[a];
        if (users[e].empty()) continue;
        for (std::size_t b = a + 1; b < order.size(); ++b) {
            const int f = order[b];
            if (elements_[f].bounds.x0 >= elements_[e].bounds.x1 + reach) break;
            if (users[f].empty() || !too_close(elements_[e].bounds, elements_[f].bounds, reach)) continue;
            if (clash(elements_[e], elements_[f], false)) {
                ++clashes;
                for (auto [first, second] : {std::make_pair(e, f), std::make_pair(f, e)})
                    for (int u : users[first]) {
                        auto mine = use_by_net[second].find(uses_[u].net);
                        if (mine != use_by_net[second].end() && legal[mine->second])
                            solver.add(!used[u] || !taken[second] || used[mine->second]);
                        else
                            solver.add(!used[u] || !taken[second]);
                    }
            }
            if (clash(elements_[e], elements_[f], true))
                for (int u : users[e]) {
                    auto mine = use_by_net[f].find(uses_[u].net);
                    if (mine != use_by_net[f].end() && legal[mine->second]) solver.add(!used[u] || !used[mine->second]);
                }
        }
    }

    // NOTCHES WITHIN A NET
    // where two used elements of one net, or one and a fixed shape of the net, leave a notch,
    // the box that fills it must keep clear of every other net
    Coord widest = 0;
    for (const Element& element : elements_) widest = std::max(widest, element.bounds.width());
    auto guard_fillers = [&](const std::vector<Piece>& fillers, int id, const std::vector<int>& pair) {
        auto clause_with = [&](const z3::expr* extra) {
            z3::expr_vector clause(context);
            for (int u : pair) clause.push_back(!used[u]);
            if (extra) clause.push_back(!*extra);
            solver.add(z3::mk_or(clause));
        };
        for (Piece filler : fillers) {
            filler.net = id;
            if (outside_keepout(filler)) {
                clause_with(nullptr);
                return;
            }
            for (const Piece& fixed : fixed_)
                if (fixed.net != id && too_close(fixed.box, filler.box, reach) && conflict(filler, fixed, spacing_)) {
                    clause_with(nullptr);
                    return;
                }
            auto begin = std::lower_bound(order.begin(), order.end(), filler.box.x0 - widest - reach,
                                          [&](int e, Coord x) { return elements_[e].bounds.x0 < x; });
            for (auto it = begin; it != order.end() && elements_[*it].bounds.x0 < filler.box.x1 + reach; ++it) {
                const int g = *it;
                if (users[g].empty() || !too_close(elements_[g].bounds, filler.box, reach)) continue;
                bool hit = false;
                for (Piece piece : elements_[g].pieces) {
                    piece.net = id + 1 == static_cast<int>(nets_.size()) ? 0 : id + 1;  // any other net
                    hit = hit || conflict(filler, piece, spacing_);
                }
                if (!hit) continue;
                for (int w : users[g])
                    if (uses_[w].net != id) clause_with(&used[w]);
            }
        }
    };
    for (std::size_t a = 0; a < order.size(); ++a) {
        const int e = order[a];
        if (users[e].empty()) continue;
        for (std::size_t b = a + 1; b < order.size(); ++b) {
            const int f = order[b];
            if (elements_[f].bounds.x0 >= elements_[e].bounds.x1 + reach) break;
            if (users[f].empty() || !too_close(elements_[e].bounds, elements_[f].bounds, reach)) continue;
            const bool corner = corner_gap(elements_[e].pieces, elements_[f].pieces);
            std::vector<Piece> fillers = fillers_between(elements_[e].pieces, elements_[f].pieces);
            if (fillers.empty() && !corner) continue;
            for (int u : users[e]) {
                auto mine = use_by_net[f].find(uses_[u].net);
                if (mine == use_by_net[f].end() || !legal[mine->second]) continue;
                if (corner) solver.add(!used[u] || !used[mine->second]);
                else guard_fillers(fillers, uses_[u].net, {u, mine->second});
            }
        }
        for (int u : users[e])
            for (const Piece& fixed : fixed_) {
                if (fixed.net != uses_[u].net || !too_close(fixed.box, elements_[e].bounds, reach)) continue;
                if (corner_gap(elements_[e].pieces, {fixed})) {
                    solver.add(!used[u]);
                    continue;
                }
                std::vector<Piece> fillers = fillers_between(elements_[e].pieces, {fixed});
                if (!fillers.empty()) guard_fillers(fillers, uses_[u].net, {u});
            }
    }

    // CONNECTION
    // The terminals of a net stand in order of x, and each but the first has a path of the net's
    // used elements to the one before it:
    // the path's elements meet each node of the path twice and its two ends once, so the two
    // ends lie on one line of elements. Every used element lies on some path.
    std::vector<std::map<int, std::vector<int>>> at_node(nets_.size());  // net, node, uses
    for (std::size_t u = 0; u < uses_.size(); ++u) {
        if (!legal[u]) continue;
        const Element& element = elements_[uses_[u].element];
        if (element.from < 0) continue;
        at_node[uses_[u].net][element.from].push_back(static_cast<int>(u));
        at_node[uses_[u].net][element.to].push_back(static_cast<int>(u));
    }
    for (int id : routed_) {
        std::map<int, z3::expr_vector> on_some_path;
        for (std::size_t t = 1; t < required_[id].size(); ++t) {
            const int first = required_[id][t - 1];
            const int end = required_[id][t];
            // the path stays within half a site of the two terminals, unless one is a signal pin,
            // whose pad may be anywhere; a wider margin made the adders' solves several times longer
            Coord low = std::min(node_x_.at(first), node_x_.at(end)) - slice_.site_width / 2;
            Coord high = std::max(node_x_.at(first), node_x_.at(end)) + slice_.site_width / 2;
            if (pin_nodes_.count(first) || pin_nodes_.count(end)) {
                low = window_[id].low - slice_.site_width;
                high = window_[id].high + slice_.site_width;
            }
            std::map<int, z3::expr> path;  // use to its step on this path
            for (int u : uses_of_net_[id]) {
                if (!legal[u] || elements_[uses_[u].element].from < 0) continue;
                const Box& bounds = elements_[uses_[u].element].bounds;
                if (bounds.x1 < low || bounds.x0 > high) continue;
                z3::expr step = context.bool_const((nets_[id] + " path " + std::to_string(t) + " e" + std::to_string(uses_[u].element)).c_str());
                solver.add(z3::implies(step, used[u]));
                path.emplace(u, step);
                on_some_path.emplace(u, z3::expr_vector(context)).first->second.push_back(step);
            }
            for (auto& [node, list] : at_node[id]) {
                z3::expr_vector steps(context);
                for (int u : list)
                    if (path.count(u)) steps.push_back(path.at(u));
                if (steps.empty() && node != first && node != end) continue;
                if (node == first || node == end) {
                    solver.add(z3::implies(routed_net(id), z3::pbeq(steps, std::vector<int>(steps.size(), 1).data(), 1)));
                    continue;
                }
                if (steps.size() > 2) solver.add(z3::atmost(steps, 2));
                for (unsigned a = 0; a < steps.size(); ++a) {
                    z3::expr_vector others(context);
                    for (unsigned b = 0; b < steps.size(); ++b)
                        if (b != a) others.push_back(steps[b]);
                    solver.add(others.empty() ? !steps[a] : (!steps[a] || z3::mk_or(others)));
                }
            }
            for (int node : {first, end})
                if (!at_node[id].count(node) || std::none_of(at_node[id][node].begin(), at_node[id][node].end(), [&](int u) { return path.count(u) > 0; })) fail(circuit_.name + ": no routing" + tried + "; nothing reaches a terminal of " + nets_[id]);
        }
        for (int u : uses_of_net_[id]) {
            if (!legal[u] || elements_[uses_[u].element].from < 0) continue;
            auto found = on_some_path.find(u);
            solver.add(found == on_some_path.end() ? !used[u] : (!used[u] || z3::mk_or(found->second)));
        }
    }

    // a Via1 holds Metal1 wiring at its track and Metal2 along its column, so neither side is a
    // lone pad under its least area; one on a carry pin only needs the Metal1
    for (std::size_t u = 0; u < uses_.size(); ++u) {
        if (!legal[u]) continue;
        const Element& element = elements_[uses_[u].element];
        if (element.kind != Kind::Via && element.kind != Kind::CarryVia) continue;
        const int id = uses_[u].net;
        const int m1 = element.kind == Kind::Via ? element.from : element.to;
        z3::expr_vector wiring(context), column(context);
        for (int v : at_node[id][m1]) {
            Kind kind = elements_[uses_[v].element].kind;
            if (kind == Kind::Along || kind == Kind::Across) wiring.push_back(used[v]);
        }
        if (element.kind == Kind::Via)
            for (int v : at_node[id][element.to])
                if (elements_[uses_[v].element].kind == Kind::Column) column.push_back(used[v]);
        solver.add(wiring.empty() ? !used[u] : (!used[u] || z3::mk_or(wiring)));
        if (element.kind == Kind::Via) solver.add(column.empty() ? !used[u] : (!used[u] || z3::mk_or(column)));
    }

    // WIRING COST
    // Each use costs the capacitance of its metal to the substrate and its coupling to fixed
    // metal of other nets; two elements that face each other add their coupling where two
    // different nets use them. Values in aF, from the kit's extraction rules.
    // An unbounded routing counts its cost from the model alone, because the coupling clauses
    // would only slow its solve
    const bool costed = plan_.bounded || descent_;
    std::vector<std::vector<Piece>> facing(elements_.size());
    for (std::size_t e = 0; e < elements_.size(); ++e) facing[e] = facing_pieces(elements_[e]);
    std::vector<int64_t> use_weight(uses_.size(), 0), use_ground(uses_.size(), 0);
    for (std::size_t u = 0; u < uses_.size(); ++u) {
        if (!legal[u]) continue;
        const Element& element = elements_[uses_[u].element];
        const double ground = ground_capacitance(element);
        double total = ground;
        for (const Piece& fixed : fixed_) {
            if (fixed.net == uses_[u].net || fixed.net < 0 || !too_close(element.bounds, fixed.box, 1000)) continue;
            for (const Piece& piece : facing[uses_[u].element]) total += coupling(piece, fixed);
        }
        use_weight[u] = std::llround(total);
        use_ground[u] = std::llround(ground);
    }
    struct Facing {
        int first, second;  // elements
        int64_t weight;
        z3::expr coupled;
    };
    std::vector<Facing> facings;
    for (std::size_t a = 0; a < order.size(); ++a) {
        const int e = order[a];
        if (users[e].empty()) continue;
        for (std::size_t b = a + 1; b < order.size(); ++b) {
            const int f = order[b];
            if (elements_[f].bounds.x0 >= elements_[e].bounds.x1 + 1000) break;
            if (users[f].empty() || !too_close(elements_[e].bounds, elements_[f].bounds, 1000)) continue;
            if (clash(elements_[e], elements_[f], false)) continue;  // never used by two nets at once
            double total = 0;
            for (const Piece& p : facing[e])
                for (const Piece& q : facing[f]) total += coupling(p, q);
            const int64_t weight = std::llround(total);
            if (weight < 1) continue;
            z3::expr coupled = context.bool_const(("coupled e" + std::to_string(e) + " e" + std::to_string(f)).c_str());
            if (costed)
                for (int u : users[e])
                    for (int v : users[f])
                        if (uses_[u].net != uses_[v].net) solver.add(coupled || !used[u] || !used[v]);
            facings.push_back({e, f, weight, coupled});
        }
    }
    z3::expr_vector cost_terms(context);
    std::vector<int> cost_weights;
    for (std::size_t u = 0; u < uses_.size(); ++u)
        if (legal[u] && use_weight[u] > 0) {
            cost_terms.push_back(used[u]);
            cost_weights.push_back(static_cast<int>(use_weight[u]));
        }
    for (const Facing& facing : facings) {
        cost_terms.push_back(facing.coupled);
        cost_weights.push_back(static_cast<int>(facing.weight));
    }
    // the cost of a model from its uses alone, each net's share with coupling split in half
    auto cost_of = [&](const z3::model& model, std::map<std::string, int64_t>* shares) {
        std::vector<int> owner(elements_.size(), -1);
        int64_t total = 0;
        for (std::size_t u = 0; u < uses_.size(); ++u)
            if (legal[u] && model.eval(used[u], true).is_true()) {
                owner[uses_[u].element] = uses_[u].net;
                total += use_weight[u];
                if (shares) (*shares)["(ground)"] += use_ground[u];
                if (shares) (*shares)["(fixed)"] += use_weight[u] - use_ground[u];
                if (shares) (*shares)[nets_[uses_[u].net]] += use_weight[u];
            }
        for (const Facing& facing : facings) {
            const int n = owner[facing.first], m = owner[facing.second];
            if (n < 0 || m < 0 || n == m) continue;
            total += facing.weight;
            if (shares) (*shares)["(facing)"] += facing.weight;
            if (shares) {
                (*shares)[nets_[n]] += facing.weight / 2;
                (*shares)[nets_[m]] += facing.weight - facing.weight / 2;
            }
        }
        return total;
    };
    auto bound_literal = [&](int64_t bound) {
        z3::expr literal = context.bool_const(("cost at most " + std::to_string(bound)).c_str());
        solver.add(z3::implies(literal, z3::pble(cost_terms, cost_weights.data(), static_cast<int>(bound))));
        return literal;
    };

    // PHASES
    // the elements of a committed routing start true and every other use false; a line that
    // names no element of this graph is counted, and the solve goes on without it
    int stale = 0;
    std::vector<bool> start(uses_.size(), false);
    if (!plan_.phases.empty()) {
        std::map<std::string, int> by_key;
        for (std::size_t u = 0; u < uses_.size(); ++u)
            if (legal[u]) by_key[element_key(static_cast<int>(u))] = static_cast<int>(u);
        for (const std::string& line : plan_.phases) {
            auto found = by_key.find(line);
            if (found == by_key.end()) ++stale;
            else start[found->second] = true;
        }
        for (std::size_t u = 0; u < uses_.size(); ++u)
            if (legal[u]) solver.set_initial_value(used[u], static_cast<bool>(start[u]));
    }

    // CONNECTION, ASKED AGAIN A BOUNDED NUMBER OF TIMES
    // Each solve's model is checked for nets that fall apart and for islands under their least
    // area, and a clause that rules out what it lacked is added; the clauses hold for every
    // later solve too.
    const int rounds = 400;
    z3::model model(context);
    std::vector<Piece> drawn;
    std::string last_trouble;  // what the last model lacked
    int round = 0;
    unsigned spent = 0;
    std::string core_names;
    auto connect = [&](const z3::expr_vector& extra, unsigned budget, unsigned conflicts, int solves_allowed) {
        z3::params limit(context);
        limit.set("max_conflicts", conflicts);
        solver.set(limit);
        z3::expr_vector assumptions(context);
        for (auto& [id, literal] : routed_nets) assumptions.push_back(literal);
        for (unsigned i = 0; i < extra.size(); ++i) assumptions.push_back(extra[i]);
        const unsigned start = spent;
        for (int solves = 0;; ++solves, ++round) {
            if (solves == solves_allowed) {
                last_trouble += " after " + std::to_string(solves_allowed) + " solves";
                return z3::unknown;
            }
            const unsigned used_so_far = spent - start;
            if (used_so_far >= budget) {
                last_trouble = "the rlimit is spent";
                return z3::unknown;
            }
            z3::check_result result = check_within(solver, assumptions, budget - used_so_far, circuit_.name + " routing" + tried);
            spent = rlimit_count(solver);
            if (result == z3::unsat) {
                core_names.clear();
                z3::expr_vector core = solver.unsat_core();
                for (unsigned i = 0; i < core.size(); ++i) core_names += " " + core[i].to_string();
                return z3::unsat;
            }
            if (result == z3::unknown) {
                last_trouble = solver.reason_unknown();
                return z3::unknown;
            }
            if (spent - start >= budget) {
                last_trouble = "the rlimit is spent";
                return z3::unknown;
            }
            model = solver.get_model();

            bool apart = false;
            for (int id : routed_) {
                // parts of the net in this model
                std::map<int, int> parent;
                std::function<int(int)> root = [&](int a) {
                    auto found = parent.find(a);
                    if (found == parent.end()) return parent[a] = a;
                    return found->second == a ? a : found->second = root(found->second);
                };
                std::vector<int> chosen;
                for (int u : uses_of_net_[id]) {
                    if (!legal[u] || !model.eval(used[u], true).is_true()) continue;
                    const Element& element = elements_[uses_[u].element];
                    if (element.from < 0) continue;
                    chosen.push_back(u);
                    parent[root(element.from)] = root(element.to);
                }
                for (int node : required_[id]) root(node);
                std::map<int, std::vector<int>> parts;
                for (auto& [node, up] : parent) parts[root(node)].push_back(node);
                if (parts.size() <= 1) continue;
                apart = true;
                for (auto& [key, members] : parts) {
                    std::set<int> inside(members.begin(), members.end());
                    bool holds_terminal = std::any_of(required_[id].begin(), required_[id].end(), [&](int n) { return inside.count(n) > 0; });
                    z3::expr_vector clause(context);
                    for (int u : uses_of_net_[id]) {
                        if (!legal[u]) continue;
                        const Element& element = elements_[uses_[u].element];
                        if (element.from < 0) continue;
                        if (inside.count(element.from) != inside.count(element.to)) clause.push_back(used[u]);
                    }
                    if (!holds_terminal) {
                        // a part with no terminal is left out or joined
                        for (int u : chosen)
                            if (inside.count(elements_[uses_[u].element].from)) {
                                clause.push_back(!used[u]);
                                break;
                            }
                    }
                    clause.push_back(!routed_net(id));
                    solver.add(z3::mk_or(clause));
                }
            }
            if (limits_.trace) {
                std::cerr << "  solve " << round << " rlimit " << spent << " cost " << cost_of(model, nullptr) << " apart:";
                for (int id : routed_) {
                    int count = 0;
                    for (int u : uses_of_net_[id]) count += legal[u] && model.eval(used[u], true).is_true();
                    std::cerr << " " << nets_[id] << "/" << count;
                }
                std::cerr << "\n";
            }
            if (apart) {
                last_trouble = "nets still fall apart";
                continue;
            }

            // an island under its least area that cannot be lengthened is cut off from this set of
            // uses: one of them goes, or the net adds wiring at one of the island's nodes
            drawn = fixed_;
            for (std::size_t u = 0; u < uses_.size(); ++u) {
                if (!legal[u] || !model.eval(used[u], true).is_true()) continue;
                for (Piece piece : elements_[uses_[u].element].pieces) {
                    piece.net = uses_[u].net;
                    piece.origin = static_cast<int>(u);
                    drawn.push_back(piece);
                }
            }
            fill_notches(drawn);
            std::set<int> fault;
            Mask fault_mask = Metal1;
            if (grow_small_islands(drawn, fault, fault_mask)) return z3::sat;
            const int id = uses_[*fault.begin()].net;
            auto on_layer = [&](int node) { return fault_mask == Metal1 ? node < m2_base_ : node >= m2_base_ && node < first_virtual_; };
            std::set<int> nodes;
            for (int u : fault) {
                const Element& element = elements_[uses_[u].element];
                for (int node : {element.from, element.to})
                    if (node >= 0 && on_layer(node)) nodes.insert(node);
            }
            z3::expr_vector clause(context);
            for (int u : fault) clause.push_back(!used[u]);
            for (int u : uses_of_net_[id]) {
                const Element& element = elements_[uses_[u].element];
                if (!legal[u] || fault.count(u) || element.from < 0 || model.eval(used[u], true).is_true()) continue;
                const bool wiring = fault_mask == Metal1 ? element.kind == Kind::Along || element.kind == Kind::Across
                                                         : element.kind == Kind::Column;
                if (wiring && (nodes.count(element.from) || nodes.count(element.to))) clause.push_back(used[u]);
            }
            clause.push_back(!routed_net(id));
            solver.add(z3::mk_or(clause));
            last_trouble = "a " + mask_name(fault_mask) + " island of " + nets_[id] + " under its least area";
        }
    };

    // SHAPES OF THE USED ELEMENTS
    const std::array<Layer, MaskCount> layers = {kit_.layer("Activ.drawing"), kit_.layer("GatPoly.drawing"),
                                                 kit_.layer("Cont.drawing"),  kit_.layer("Metal1.drawing"),
                                                 kit_.layer("Via1.drawing"),  kit_.layer("Metal2.drawing")};
    auto finish = [&]() {
        RoutedCell routed;
        routed.candidates = uses_.size();
        routed.conflicts = clashes;
        routed.rounds = round + 1;
        routed.stale_phases = stale;
        routed.cost = cost_of(model, &routed.net_cost);
        for (std::size_t u = 0; u < uses_.size(); ++u) {
            if (!legal[u] || !model.eval(used[u], true).is_true()) continue;
            const Element& element = elements_[uses_[u].element];
            const int id = uses_[u].net;
            routed.elements[nets_[id]] += 1;
            routed.used.push_back(element_key(static_cast<int>(u)));
            if (element.kind == Kind::PinPad)
                routed.pins[nets_[id]] = {layers[Metal1], kit_.layer("Metal1.pin"), kit_.layer("Metal1.text"), element.pieces.front().box};
        }
        std::sort(routed.used.begin(), routed.used.end());
        for (auto& [id, box] : carry_box_)
            routed.pins[nets_[id]] = {layers[Metal2], kit_.layer("Metal2.pin"), kit_.layer("Metal2.text"), box};
        std::vector<Piece> pieces = drawn;
        fill_notches(pieces);
        for (const Piece& piece : pieces) routed.shapes.push_back({layers[piece.mask], piece.box, piece.net >= 0 ? nets_[piece.net] : ""});
        routed.rlimit_used = spent;
        return routed;
    };

    // ONE ROUTING, UNDER THE COMMITTED BOUND WHERE ONE IS GIVEN
    z3::expr_vector none(context);
    z3::expr_vector bounded(context);
    if (plan_.bounded) {
        if (plan_.bound < 0 || plan_.bound > std::numeric_limits<int>::max())
            fail(circuit_.name + ": wiring bound " + std::to_string(plan_.bound) + " aF is out of range");
        bounded.push_back(bound_literal(plan_.bound));
    }
    // The committed routing's choices go in first as assumptions, so the model checks every rule,
    // the connections and the bound on them in one short solve. Where the model refuses them, or
    // a phase line is stale, the solver searches from them as its first values; a search at the
    // hybrid adder's bound ran out of a 400 M rlimit after eight minutes.
    z3::check_result result = z3::unknown;
    std::string committed_text;
    if (!plan_.phases.empty() && stale == 0) {
        z3::expr_vector held(context);
        for (unsigned i = 0; i < bounded.size(); ++i) held.push_back(bounded[i]);
        for (std::size_t u = 0; u < uses_.size(); ++u)
            if (legal[u]) held.push_back(start[u] ? used[u] : !used[u]);
        result = connect(held, limits_.rlimit, std::numeric_limits<unsigned>::max(), rounds);
        if (result != z3::sat) committed_text = "; the committed routing was refused (" + (result == z3::unsat ? std::string("unsat") : last_trouble) + ")";
    }
    if (result != z3::sat) result = connect(bounded, limits_.rlimit - std::min(spent, limits_.rlimit - 1), std::numeric_limits<unsigned>::max(), rounds);
    const std::string bound_text = (plan_.bounded ? " with wiring at most " + std::to_string(plan_.bound) + " aF" : "") + committed_text;
    if (result == z3::unsat)
        fail(circuit_.name + ": no routing" + tried + bound_text + ": unsat after " + std::to_string(round) +
             " connection rounds; these nets cannot all be routed:" + core_names);
    if (result == z3::unknown) fail(circuit_.name + ": routing undecided" + tried + bound_text + ": " + last_trouble);
    RoutedCell best = finish();
    if (!descent_) return best;

    // DESCENT
    // Every set of a few nets is freed in turn, the rest held to the best routing, and the solver
    // is asked for a cost below the best. The sets come in order of the nets' shares of the first
    // routing's cost, and a pass over all of them without a gain ends the descent.
    DescentReport& report = *report_;
    report.first_cost = best.cost;
    uint64_t total = spent;
    std::vector<int> ranked = routed_;
    std::stable_sort(ranked.begin(), ranked.end(), [&](int a, int b) { return best.net_cost[nets_[a]] > best.net_cost[nets_[b]]; });
    const int group_size = std::max(1, std::min(descent_->nets, static_cast<int>(ranked.size())));
    std::vector<std::vector<int>> groups;
    std::vector<int> pick(group_size);
    std::iota(pick.begin(), pick.end(), 0);
    for (;;) {
        std::vector<int> group;
        for (int k : pick) group.push_back(ranked[k]);
        groups.push_back(group);
        int k = group_size - 1;
        while (k >= 0 && pick[k] == static_cast<int>(ranked.size()) - group_size + k) --k;
        if (k < 0) break;
        ++pick[k];
        for (int m = k + 1; m < group_size; ++m) pick[m] = pick[m - 1] + 1;
    }
    std::size_t group = 0, idle = 0;
    int64_t step = std::max<int64_t>(1, best.cost / 100);
    for (;; ++report.rounds) {
        if (report.rounds == descent_->rounds) {
            report.stopped = "the round count";
            break;
        }
        if (total >= descent_->total_rlimit) {
            report.stopped = "the total rlimit";
            break;
        }
        if (idle >= groups.size()) {
            report.stopped = "a pass over every set of nets without a gain";
            break;
        }
        const std::set<int> free(groups[group].begin(), groups[group].end());
        z3::model held = model;
        z3::expr_vector extra(context);
        for (std::size_t u = 0; u < uses_.size(); ++u) {
            if (!legal[u] || free.count(uses_[u].net)) continue;
            extra.push_back(held.eval(used[u], true).is_true() ? used[u] : !used[u]);
        }
        const int64_t target = best.cost - step;
        extra.push_back(bound_literal(target));
        const unsigned before = spent;
        const auto round_start = std::chrono::steady_clock::now();
        z3::check_result again = connect(extra, static_cast<unsigned>(std::min<uint64_t>(descent_->round_rlimit, descent_->total_rlimit - total)),
                                         descent_->round_conflicts, descent_->round_solves);
        total += spent - before;
        std::string names;
        for (int id : free) names += " " + nets_[id];
        std::string outcome;
        if (again == z3::sat) {
            RoutedCell candidate = finish();
            const int64_t previous = best.cost;
            best = cheaper(best, candidate);
            if (best.cost < previous) {
                ++report.gains;
                idle = 0;
                outcome = "cost " + std::to_string(best.cost);
                report.rlimit_used = total;
                if (descent_->on_gain) descent_->on_gain(best, report);
            } else {
                model = held;
                outcome = "no gain";
            }
        } else {
            model = held;
            if (step > 1) {
                step = 1;
                outcome = std::string(again == z3::unsat ? "unsat" : "undecided") + ", asking 1 aF less";
            } else {
                outcome = again == z3::unsat ? "unsat" : "undecided (" + last_trouble + ")";
                group = (group + 1) % groups.size();
                ++idle;
                step = std::max<int64_t>(1, best.cost / 100);
            }
        }
        std::cerr << "slicegen: " << circuit_.name << " descent round " << report.rounds << " nets" << names << " at most "
                  << target << " aF: " << outcome << ", rlimit " << (spent - before) << ", "
                  << std::chrono::duration<double>(std::chrono::steady_clock::now() - round_start).count() << " s" << std::endl;
    }
    report.rlimit_used = total;
    best.rlimit_used = static_cast<unsigned>(std::min<uint64_t>(total, std::numeric_limits<unsigned>::max()));
    return best;
}

RoutedCell Router::run()
{
    vss_ = net("VSS");
    vdd_ = net("VDD");
    load_rules();
    draw_devices();
    build_graph();
    return solve();
}

}  // namespace

std::vector<Coord> signal_tracks(const SliceTemplate& slice, const Kit& kit)
{
    const Coord via_end = kit.rule("V1.a") / 2 + kit.rule("V1.c1");  // V1.c1: Metal1 endcap past a Via1
    const Coord rail = slice.rail_width / 2;
    std::vector<Coord> tracks;
    for (int k = 0; k < slice.horizontal_count; ++k) {
        const Coord y = slice.horizontal_track(k);
        if (y - via_end - rail >= kit.rule("M1.b") && slice.height - rail - (y + via_end) >= kit.rule("M1.b")) tracks.push_back(y);
    }
    if (tracks.empty()) fail(slice.path + ": no Metal1 track clears the rails");
    return tracks;
}

std::vector<Coord> carry_via_tracks(const SliceTemplate& slice, const Kit& kit)
{
    const Coord reach = slice.carry_length / 2 - kit.rule("M2.c1") - kit.rule("V1.a") / 2;  // M2.c1: Metal2 endcap past a Via1
    std::vector<Coord> tracks;
    for (Coord y : signal_tracks(slice, kit))
        if (std::abs(y - slice.carry_centre) <= reach) tracks.push_back(y);
    return tracks;
}

double sidewall_coupling(const MetalCapacitance& metal, Coord gap, Coord facing)
{
    const double separation = std::max(gap / 1000.0 + metal.offset, 0.01);
    return metal.sidewall / separation * (facing / 1000.0);
}

RoutedCell route_cell(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice,
                      const Kit& kit, const SolverLimits& limits, const WiringPlan& plan)
{
    Router router(circuit, placement, sites, slice, kit, limits, plan);
    return router.run();
}

RoutedCell descend_wiring(const Subckt& circuit, const Placement& placement, int sites, const SliceTemplate& slice,
                          const Kit& kit, const SolverLimits& limits, const WiringPlan& plan, const DescentLimits& descent,
                          DescentReport& report)
{
    Router router(circuit, placement, sites, slice, kit, limits, plan, &descent, &report);
    return router.run();
}

const RoutedCell& cheaper(const RoutedCell& first, const RoutedCell& second)
{
    return second.cost < first.cost ? second : first;
}

}  // namespace slice
