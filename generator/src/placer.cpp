#include "placer.hpp"

#include <z3++.h>

#include "error.hpp"

namespace slice {

std::vector<Coord> contact_offsets(const Kit& kit, Coord device_width)
{
    const Coord contact = kit.rule("Cnt.a"), space = kit.rule("Cnt.b"), enclosure = kit.rule("Cnt.c");
    Coord room = device_width - 2 * enclosure;
    if (room < contact) fail("a device " + std::to_string(device_width) + " nm wide has no room for a contact (Cnt.a, Cnt.c)");
    int count = static_cast<int>((room + space) / (contact + space));
    Coord pitch = contact + space;
    Coord span = count * contact + (count - 1) * space;
    Coord first = floor_to((device_width - span) / 2, kit.grid()) + contact / 2;
    std::vector<Coord> offsets;
    for (int i = 0; i < count; ++i) offsets.push_back(first + i * pitch);
    return offsets;
}

namespace {

bool is_rail(const std::string& net) { return net == "VDD" || net == "VSS"; }

}  // namespace

RowPlacement place_row(const RowProblem& problem, const SliceTemplate& slice, const Kit& kit,
                       const SolverLimits& limits)
{
    const int columns = problem.gates + 1;
    if (static_cast<int>(problem.nmos_nets.size()) != columns || static_cast<int>(problem.pmos_nets.size()) != columns)
        fail(problem.cell + ": the recipe gives nets for " + std::to_string(problem.nmos_nets.size()) + " columns, the row has " +
             std::to_string(columns));

    const Coord grid = kit.grid();
    const Coord width = problem.sites * slice.site_width;
    const Coord length = slice.gate_length;
    const Coord contact = kit.rule("Cnt.a");
    const Coord half = contact / 2;
    const Coord metal_end = kit.rule("M1.c1");
    const Coord metal_space = kit.rule("M1.b");

    std::vector<Coord> nmos_offsets = contact_offsets(kit, problem.nmos_width);
    std::vector<Coord> pmos_offsets = contact_offsets(kit, problem.pmos_width);

    z3::context context;
    z3::optimize solver(context);
    z3::params params(context);
    params.set("rlimit", limits.rlimit);
    params.set("random_seed", limits.seed);
    solver.set(params);

    auto value = [&](Coord number) { return context.int_val(static_cast<int64_t>(number)); };
    auto on_grid = [&](const z3::expr& x) { solver.add(x % value(grid) == 0); };

    // VARIABLES
    std::vector<z3::expr> contact_x, gate_x;
    for (int i = 0; i < columns; ++i) {
        contact_x.push_back(context.int_const(("contact_" + std::to_string(i)).c_str()));
        on_grid(contact_x.back());
    }
    for (int i = 0; i < problem.gates; ++i) {
        gate_x.push_back(context.int_const(("gate_" + std::to_string(i)).c_str()));
        on_grid(gate_x.back());
    }
    z3::expr nmos_bottom = context.int_const("nmos_bottom");
    z3::expr pmos_bottom = context.int_const("pmos_bottom");
    on_grid(nmos_bottom);
    on_grid(pmos_bottom);
    z3::expr nmos_top = nmos_bottom + value(problem.nmos_width);
    z3::expr pmos_top = pmos_bottom + value(problem.pmos_width);

    // Activ runs exactly Cnt.c past the outer contacts
    z3::expr activ_left = contact_x.front() - value(half + kit.rule("Cnt.c"));
    z3::expr activ_right = contact_x.back() + value(half + kit.rule("Cnt.c"));

    // SIDE KEEP-OUTS
    solver.add(activ_left >= value(slice.keepout_activ));
    solver.add(activ_right <= value(width - slice.keepout_activ));
    for (auto& x : gate_x) {
        solver.add(x - value(length / 2) >= value(slice.keepout_gatpoly));
        solver.add(x + value(length / 2) <= value(width - slice.keepout_gatpoly));
    }
    for (auto& x : contact_x) {
        solver.add(x - value(half) >= value(slice.keepout_metal1));
        solver.add(x + value(half) <= value(width - slice.keepout_metal1));
    }

    // GATES AND CONTACTS ALONG THE ROW
    for (int i = 0; i < problem.gates; ++i) {
        // Cnt.f: contact on Activ to gate
        solver.add(contact_x[i] + value(half + kit.rule("Cnt.f") + length / 2) <= gate_x[i]);
        solver.add(gate_x[i] + value(length / 2 + kit.rule("Cnt.f") + half) <= contact_x[i + 1]);
    }
    for (int i = 0; i + 1 < columns; ++i)
        solver.add(contact_x[i + 1] - contact_x[i] >= value(contact + metal_space));  // M1.b between columns
    // Act.c: source and drain extension past the outer gates
    solver.add(gate_x.front() - value(length / 2) - activ_left >= value(kit.rule("Act.c")));
    solver.add(activ_right - gate_x.back() - value(length / 2) >= value(kit.rule("Act.c")));

    // BANDS, WELLS AND IMPLANTS
    solver.add(nmos_bottom >= value(slice.nmos_band.low) && nmos_top <= value(slice.nmos_band.high));
    solver.add(pmos_bottom >= value(slice.pmos_band.low) && pmos_top <= value(slice.pmos_band.high));
    solver.add(value(slice.psd.low) - nmos_top >= value(kit.rule("pSD.j")));    // pSD.j: pSD to nMOS gate
    solver.add(pmos_bottom - value(slice.psd.low) >= value(kit.rule("pSD.i")));  // pSD.i: pSD around pMOS gate
    solver.add(value(slice.psd.high) - pmos_top >= value(kit.rule("pSD.i")));
    solver.add(pmos_bottom - value(slice.nwell.low) >= value(kit.rule("NW.c")));  // NW.c: NWell around pMOS Activ
    solver.add(value(slice.nwell.low) - nmos_top >= value(kit.rule("NW.d")));    // NW.d: NWell to nMOS Activ

    // POLY AND ITS CONTACTS BETWEEN THE BANDS
    for (const Box& poly : problem.fixed_poly) {
        solver.add(nmos_top + value(kit.rule("Gat.d")) <= value(poly.y0));  // Gat.d: GatPoly to Activ
        solver.add(value(poly.y1 + kit.rule("Gat.d")) <= pmos_bottom);
    }
    for (const Box& cut : problem.poly_contacts) {
        solver.add(nmos_top + value(kit.rule("Cnt.e")) <= value(cut.y0));  // Cnt.e: Cont on GatPoly to Activ
        solver.add(value(cut.y1 + kit.rule("Cnt.e")) <= pmos_bottom);
    }

    // METAL1 OF EACH COLUMN AGAINST FIXED PADS
    // A column's strap runs from its contacts to the rail, or from the nMOS contacts to the pMOS ones
    z3::expr nmos_metal_low = nmos_bottom + value(nmos_offsets.front() - half - metal_end);
    z3::expr nmos_metal_high = nmos_bottom + value(nmos_offsets.back() + half + metal_end);
    z3::expr pmos_metal_low = pmos_bottom + value(pmos_offsets.front() - half - metal_end);
    z3::expr pmos_metal_high = pmos_bottom + value(pmos_offsets.back() + half + metal_end);
    for (int i = 0; i < columns; ++i) {
        struct Strap {
            z3::expr low, high;
            std::string net;
        };
        std::vector<Strap> straps;
        const std::string& nmos_net = problem.nmos_nets[i];
        const std::string& pmos_net = problem.pmos_nets[i];
        if (nmos_net == pmos_net && !is_rail(nmos_net)) {
            straps.push_back({nmos_metal_low, pmos_metal_high, nmos_net});
        } else {
            straps.push_back({nmos_net == "VSS" ? value(0) : nmos_metal_low, nmos_metal_high, nmos_net});
            straps.push_back({pmos_metal_low, pmos_net == "VDD" ? value(slice.height) : pmos_metal_high, pmos_net});
        }
        for (const auto& strap : straps)
            for (const auto& pad : problem.fixed_metal) {
                if (pad.net == strap.net) continue;
                // M1.b: apart in y, or apart in x
                z3::expr apart_y = strap.high + value(metal_space) <= value(pad.box.y0) ||
                                   value(pad.box.y1 + metal_space) <= strap.low;
                z3::expr apart_x = contact_x[i] + value(half + metal_space) <= value(pad.box.x0) ||
                                   value(pad.box.x1 + metal_space) <= contact_x[i] - value(half);
                solver.add(apart_y || apart_x);
            }
    }

    // PACKED TO THE LEFT AND TO THE BAND BOTTOMS
    z3::expr cost = nmos_bottom + pmos_bottom;
    for (auto& x : contact_x) cost = cost + x;
    for (auto& x : gate_x) cost = cost + x;
    solver.minimize(cost);

    z3::check_result result;
    try {
        result = solver.check();
    } catch (const z3::exception& error) {
        fail(problem.cell + ": z3 failed at " + std::to_string(problem.sites) + " sites: " + error.msg());
    }
    const std::string tried = " at " + std::to_string(problem.sites) + " sites (rlimit " + std::to_string(limits.rlimit) +
                              ", seed " + std::to_string(limits.seed) + ")";
    if (result == z3::unsat) fail(problem.cell + ": no placement" + tried + ": unsat");
    if (result == z3::unknown) fail(problem.cell + ": placement undecided" + tried + ": " + std::string(Z3_optimize_get_reason_unknown(context, solver)));

    z3::model model = solver.get_model();
    auto read = [&](const z3::expr& x) { return static_cast<Coord>(model.eval(x, true).get_numeral_int64()); };
    RowPlacement placement;
    for (auto& x : contact_x) placement.contact_x.push_back(read(x));
    for (auto& x : gate_x) placement.gate_x.push_back(read(x));
    placement.activ_left = read(activ_left);
    placement.activ_right = read(activ_right);
    placement.nmos_bottom = read(nmos_bottom);
    placement.pmos_bottom = read(pmos_bottom);
    placement.nmos_contacts = static_cast<int>(nmos_offsets.size());
    placement.pmos_contacts = static_cast<int>(pmos_offsets.size());
    return placement;
}

}  // namespace slice
