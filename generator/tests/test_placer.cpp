#include <cstdio>
#include <functional>
#include <set>
#include <string>

#include <gtest/gtest.h>

#include "cells.hpp"
#include "cdl.hpp"
#include "error.hpp"
#include "kit.hpp"
#include "placer.hpp"
#include "router.hpp"
#include "slice_template.hpp"
#include "widths.hpp"

namespace {

const std::string root = PROJECT_ROOT;

struct Fixture {
    slice::SliceTemplate slice = slice::SliceTemplate::load(root + "/template/slice.toml");
    slice::Kit kit = slice::Kit::load(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "", slice.kit_name,
                                      slice.rule_tables, slice.layer_map, slice.extraction);
    slice::Subckt read(const std::string& path) { return slice::read_cdl(root + "/" + path, slice.nmos_model, slice.pmos_model); }
};

std::string message_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const slice::Error& error) {
        return error.what();
    }
    return "";
}

// PLACER

TEST(Placer, PitchesComeFromKitRules)
{
    Fixture fixture;
    auto pitch = slice::RowPitch::from(fixture.kit, fixture.slice);
    EXPECT_EQ(pitch.gate_to_contact, 65 + 110 + 80);       // half gate, Cnt.f, half Cnt.a
    EXPECT_EQ(pitch.contacted, 510);
    EXPECT_EQ(pitch.uncontacted, 65 + 180 + 150);          // Gat.b to a neighbour's gate pad
    EXPECT_EQ(pitch.broken, 2 * 255 + 2 * 150 + 210);      // Act.b between the strips
}

TEST(Placer, InverterTakesOneAlignedColumn)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/INV_X1.cdl");
    auto placed = slice::place_devices(circuit, 3, fixture.slice, fixture.kit, {});
    ASSERT_EQ(placed.gate_x.size(), 1u);
    ASSERT_TRUE(placed.nmos[0].device && placed.pmos[0].device);
    bool aligned = placed.nmos[0].right == placed.pmos[0].right || placed.nmos[0].left == placed.pmos[0].left;
    EXPECT_TRUE(aligned) << "Y sits on different sides of the gate in the two bands";
    EXPECT_EQ(placed.nmos_bottom, fixture.slice.nmos_band.low);
    EXPECT_EQ(placed.pmos_top, fixture.slice.pmos_band.high);
    EXPECT_EQ(placed.gate_x[0] % 5, 0);
}

// Known optimum: two columns, the nMOS share their bare middle node and the pMOS share Y or VDD
TEST(Placer, Nand2SharesBothBands)
{
    Fixture fixture;
    auto circuit = fixture.read("tests/cases/generator/nand2.cdl");
    auto placed = slice::place_devices(circuit, 5, fixture.slice, fixture.kit, {});
    ASSERT_EQ(placed.gate_x.size(), 2u);
    EXPECT_EQ(placed.nmos[0].right, placed.nmos[1].left);
    EXPECT_EQ(placed.nmos[0].right, "N1");
    EXPECT_EQ(placed.pmos[0].right, placed.pmos[1].left);
    EXPECT_EQ(placed.nmos[0].device->gate, placed.pmos[0].device->gate);
    EXPECT_GE(placed.gate_x[1] - placed.gate_x[0], 510);  // contacted pMOS share sets the least pitch
    EXPECT_TRUE(slice::is_internal_node(circuit, "N1"));
    EXPECT_FALSE(slice::is_internal_node(circuit, "Y"));
}

TEST(Placer, SameSeedGivesSamePlacement)
{
    Fixture fixture;
    auto circuit = fixture.read("tests/cases/generator/nand2.cdl");
    auto first = slice::place_devices(circuit, 5, fixture.slice, fixture.kit, {});
    auto second = slice::place_devices(circuit, 5, fixture.slice, fixture.kit, {});
    EXPECT_EQ(first.gate_x, second.gate_x);
    for (std::size_t j = 0; j < first.nmos.size(); ++j) {
        EXPECT_EQ(first.nmos[j].device, second.nmos[j].device);
        EXPECT_EQ(first.nmos[j].left, second.nmos[j].left);
    }
}

TEST(Placer, WidthOneSiteTooSmallIsUnsat)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/INV_X1.cdl");
    std::string message = message_of([&] { slice::place_devices(circuit, 2, fixture.slice, fixture.kit, {1, 400000000}); });
    EXPECT_NE(message.find("INV_X1"), std::string::npos) << message;
    EXPECT_NE(message.find("2 sites"), std::string::npos) << message;
    EXPECT_NE(message.find("rlimit 400000000"), std::string::npos) << message;
    EXPECT_NE(message.find("unsat"), std::string::npos) << message;
}

TEST(Placer, ExhaustedRlimitIsUndecided)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/INV_X1.cdl");
    std::string message = message_of([&] { slice::place_devices(circuit, 3, fixture.slice, fixture.kit, {1, 1}); });
    EXPECT_NE(message.find("undecided"), std::string::npos) << message;
    EXPECT_NE(message.find("rlimit 1,"), std::string::npos) << message;
}

// The mirror adder's nMOS and pMOS networks have one shape, so a good order puts the same gate
// over both bands in every column; the carry outputs come near the carry pins on the left
TEST(Placer, MirrorAdderGatesAlignInEveryColumn)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/FA_MIR28_X1.cdl");
    auto placed = slice::place_devices(circuit, 26, fixture.slice, fixture.kit, {});
    ASSERT_EQ(placed.gate_x.size(), 14u);
    int co_column = -1;
    for (std::size_t j = 0; j < placed.gate_x.size(); ++j) {
        ASSERT_TRUE(placed.nmos[j].device && placed.pmos[j].device) << "column " << j;
        EXPECT_EQ(placed.nmos[j].device->gate, placed.pmos[j].device->gate) << "column " << j;
        if (placed.nmos[j].left == "CO" || placed.nmos[j].right == "CO") co_column = static_cast<int>(j);
    }
    EXPECT_GE(co_column, 0);
    EXPECT_LE(co_column, 1) << "CO's inverter stands far from the carry pins";
}

// NAND2 packs within 4 sites (two edges and the contacted gap of Y between the pMOS:
// 2 x 515 + 510 = 1540 nm); the odd-degree bound of 3 sites leaves that contact out
TEST(Placer, PlacementWidthBelowTheBoundIsUnsat)
{
    Fixture fixture;
    auto circuit = fixture.read("tests/cases/generator/nand2.cdl");
    EXPECT_NO_THROW(slice::place_devices(circuit, 5, 4, fixture.slice, fixture.kit, {}));
    std::string message = message_of([&] { slice::place_devices(circuit, 5, 3, fixture.slice, fixture.kit, {}); });
    EXPECT_NE(message.find("packed within 3"), std::string::npos) << message;
    EXPECT_NE(message.find("unsat"), std::string::npos) << message;
}

// Spare width goes to the gaps beside a column whose bands take different gates, and to gaps
// across a contact or a break; a bare gap between aligned columns keeps Gat.b's pitch
TEST(Placer, SpareGoesBesideSplitColumns)
{
    Fixture fixture;
    auto circuit = fixture.read("tests/cases/generator/spread.cdl");
    const auto pitch = slice::RowPitch::from(fixture.kit, fixture.slice);
    auto placed = slice::place_devices(circuit, 10, 5, fixture.slice, fixture.kit, {});
    const std::size_t columns = placed.gate_x.size();
    ASSERT_EQ(columns, 4u);
    auto split = [&](std::size_t j) { return placed.nmos[j].device->gate != placed.pmos[j].device->gate; };
    int widened_for_split = 0, bare = 0;
    for (std::size_t j = 0; j + 1 < columns; ++j) {
        slice::Coord packed = pitch.uncontacted;
        for (auto* band : {&placed.nmos, &placed.pmos}) {
            const slice::Slot& a = (*band)[j];
            const slice::Slot& b = (*band)[j + 1];
            if (a.right != b.left) packed = std::max(packed, pitch.broken);
            else if (!slice::is_internal_node(circuit, a.right)) packed = std::max(packed, pitch.contacted);
        }
        const slice::Coord gap = placed.gate_x[j + 1] - placed.gate_x[j];
        if (split(j) || split(j + 1) || packed > pitch.uncontacted) {
            EXPECT_GT(gap, packed) << "gap " << j;
            widened_for_split += packed == pitch.uncontacted;
        } else {
            EXPECT_EQ(gap, packed) << "gap " << j;
            ++bare;
        }
    }
    EXPECT_GE(widened_for_split, 1) << slice::describe(placed);
    EXPECT_GE(bare, 1) << slice::describe(placed);
}

// ROUTER

TEST(Router, InverterRoutesBothSignalNets)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/INV_X1.cdl");
    auto placed = slice::place_devices(circuit, 3, fixture.slice, fixture.kit, {});
    auto routed = slice::route_cell(circuit, placed, 3, fixture.slice, fixture.kit, {});
    EXPECT_EQ(routed.elements.size(), 2u);
    EXPECT_GE(routed.rounds, 1);
    ASSERT_EQ(routed.pins.size(), 2u);
    for (auto& [name, access] : routed.pins) {
        EXPECT_EQ(access.layer.name, "Metal1.drawing") << name;
        EXPECT_GE(access.box.width(), 190 + 2 * 10) << name;   // V1.a and V1.c
        EXPECT_GE(access.box.height(), 190 + 2 * 50) << name;  // V1.a and V1.c1
        EXPECT_EQ((access.box.x0 + access.box.x1) / 2 % 480, 240) << name << " is off the Metal2 columns";
    }
}

TEST(Router, ExhaustedRlimitIsUndecided)
{
    Fixture fixture;
    auto circuit = fixture.read("tests/cases/generator/nand2.cdl");
    auto placed = slice::place_devices(circuit, 5, fixture.slice, fixture.kit, {});
    std::string message = message_of([&] { slice::route_cell(circuit, placed, 5, fixture.slice, fixture.kit, {1, 1}); });
    EXPECT_NE(message.find("NAND2"), std::string::npos) << message;
    EXPECT_NE(message.find("undecided"), std::string::npos) << message;
}

// Too narrow for the mirror adder's channel: the router finds no routing for this placement and names the nets
TEST(Router, UnroutableWidthNamesTheNets)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/FA_MIR28_X1.cdl");
    auto placed = slice::place_devices(circuit, 22, fixture.slice, fixture.kit, {});
    std::string message = message_of([&] { slice::route_cell(circuit, placed, 22, fixture.slice, fixture.kit, {}); });
    EXPECT_NE(message.find("FA_MIR28_X1: no routing at 22 sites"), std::string::npos) << message;
    EXPECT_NE(message.find("unsat"), std::string::npos) << message;
    EXPECT_NE(message.find("|route "), std::string::npos) << message;
}

// Tracks 2 to 7 with the template's 2.40 um pins; 20 nm shorter, the Via1 on tracks 2 and 7 would
// come within M2.c1 of the pin's ends
TEST(Router, CarryViaTracksFollowThePinLength)
{
    Fixture fixture;
    EXPECT_EQ(slice::carry_via_tracks(fixture.slice, fixture.kit), (std::vector<slice::Coord>{1050, 1470, 1890, 2310, 2730, 3150}));
    slice::SliceTemplate shorter = fixture.slice;
    shorter.carry_length -= 20;
    EXPECT_EQ(slice::carry_via_tracks(shorter, fixture.kit), (std::vector<slice::Coord>{1470, 1890, 2310, 2730}));
}

// Two Metal1 wires on neighbouring tracks: 1 um facing across 0.26 um, 28.735 / (0.26 - 0.057) aF
TEST(Router, SidewallCouplingByHand)
{
    Fixture fixture;
    const auto& metal1 = fixture.kit.wiring().metal1;
    EXPECT_NEAR(slice::sidewall_coupling(metal1, 260, 1000), 141.55, 0.1);
    EXPECT_NEAR(slice::sidewall_coupling(metal1, 1000, 260), 7.91, 0.1);  // gap and facing length swapped
    EXPECT_NEAR(slice::sidewall_coupling(fixture.kit.wiring().metal2, 280, 1000), 165.92, 0.1);
}

TEST(Router, CheaperRoutingIsKeptInBothOrders)
{
    slice::RoutedCell low, high;
    low.cost = 1500;
    low.used = {"low"};
    high.cost = 1501;
    high.used = {"high"};
    EXPECT_EQ(slice::cheaper(low, high).used, low.used);
    EXPECT_EQ(slice::cheaper(high, low).used, low.used);
}

// INV_X1's least cost is found by asking for one aF less than each routing until the router
// proves that none exists; a bound one aF under it must stop the build, and the least cost routes
TEST(Router, BoundBelowTheLeastCostStopsTheBuild)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/INV_X1.cdl");
    auto placed = slice::place_devices(circuit, 3, fixture.slice, fixture.kit, {});
    slice::DescentLimits descent;
    slice::DescentReport report;
    auto best = slice::descend_wiring(circuit, placed, 3, fixture.slice, fixture.kit, {}, {}, descent, report);
    slice::WiringPlan plan;
    plan.bounded = true;
    std::string message;
    for (int step = 0; step < 50 && message.empty(); ++step) {
        plan.bound = best.cost - 1;
        message = message_of([&] { best = slice::route_cell(circuit, placed, 3, fixture.slice, fixture.kit, {}, plan); });
    }
    EXPECT_NE(message.find("no routing"), std::string::npos) << message;
    EXPECT_NE(message.find("with wiring at most " + std::to_string(best.cost - 1) + " aF"), std::string::npos) << message;
    plan.bound = best.cost;
    plan.phases = best.used;
    auto again = slice::route_cell(circuit, placed, 3, fixture.slice, fixture.kit, {}, plan);
    EXPECT_EQ(again.cost, best.cost);
    EXPECT_EQ(again.stale_phases, 0);
}

TEST(Router, RlimitOfOneUnderTheBoundIsUndecided)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/INV_X1.cdl");
    auto placed = slice::place_devices(circuit, 3, fixture.slice, fixture.kit, {});
    slice::WiringPlan plan;
    plan.bounded = true;
    plan.bound = 100000;
    std::string message = message_of([&] { slice::route_cell(circuit, placed, 3, fixture.slice, fixture.kit, {1, 1}, plan); });
    EXPECT_NE(message.find("routing undecided"), std::string::npos) << message;
    EXPECT_NE(message.find("with wiring at most 100000 aF"), std::string::npos) << message;
}

TEST(Cells, PlacementUnlikeTheCommittedOneStopsTheBuild)
{
    Fixture fixture;
    auto circuit = fixture.read("cells/INV_X1.cdl");
    slice::CellRequest request;
    request.sites = 3;
    request.placement = 3;
    request.attempt = 1;
    request.placement_hash = "0000000000000000";
    slice::SolveReport report;
    std::string message = message_of([&] { slice::build_cell(circuit, request, fixture.slice, fixture.kit, {}, report); });
    EXPECT_NE(message.find("differs from the one that make wiring routed"), std::string::npos) << message;
}

TEST(Cells, CarryPinsSitOnTheirColumns)
{
    Fixture fixture;
    auto circuit = fixture.read("tests/cases/generator/carry_inv.cdl");
    slice::SolveReport report;
    auto cell = slice::build_cell(circuit, 5, fixture.slice, fixture.kit, {}, report);
    std::set<std::string> carry;
    for (const auto& shape : cell.shapes) {
        if (shape.layer.name != "Metal2.pin") continue;
        carry.insert(shape.net);
        slice::Coord x = (shape.box.x0 + shape.box.x1) / 2;
        EXPECT_EQ(x, fixture.slice.vertical_track(shape.net == "CI" ? fixture.slice.ci_site : fixture.slice.co_site));
        EXPECT_EQ((shape.box.y0 + shape.box.y1) / 2, fixture.slice.carry_centre);
    }
    EXPECT_EQ(carry, (std::set<std::string>{"CI", "CO"}));
}

// WIDTH BOUND

// NAND2: each band is one strip; FA_MIR28_X1: VSS, NC1, S and CO are odd in the nMOS
// graph, so two strips and one break: 2 x 515 + 1020 + 12 x 395 = 6790 nm, 15 sites
TEST(Widths, OddDegreeBound)
{
    Fixture fixture;
    EXPECT_EQ(slice::least_sites(fixture.read("tests/cases/generator/nand2.cdl"), fixture.slice, fixture.kit), 3);
    EXPECT_EQ(slice::least_sites(fixture.read("cells/FA_MIR28_X1.cdl"), fixture.slice, fixture.kit), 15);
    EXPECT_EQ(slice::least_sites(fixture.read("cells/INV_X1.cdl"), fixture.slice, fixture.kit), 3);
}

TEST(Widths, WrittenFileReadsBack)
{
    std::string path = testing::TempDir() + "/widths_written.toml";
    slice::write_widths(path, {{"INV_X1", 3, "a note", 0}, {"TAP", 2, "", 0}, {"FA_HYB22_X1", 22, "", 19}});
    auto widths = slice::read_widths(path);
    EXPECT_EQ(widths.at("INV_X1").sites, 3);
    EXPECT_EQ(widths.at("TAP").sites, 2);
    EXPECT_EQ(widths.at("FA_HYB22_X1").sites, 22);
    EXPECT_EQ(widths.at("FA_HYB22_X1").placement, 19);
    EXPECT_EQ(widths.at("INV_X1").placement, 3);
    auto notes = slice::read_width_notes(path);
    EXPECT_EQ(notes.at("INV_X1"), "a note");
    EXPECT_EQ(notes.count("TAP"), 0u);
    std::remove(path.c_str());
}

TEST(Widths, MissingFileForNotesFails)
{
    EXPECT_THROW(slice::read_width_notes(testing::TempDir() + "/no_such_widths.toml"), slice::Error);
}

// WIDTHS FILE

TEST(Widths, GarbledLineNamesFileAndLine)
{
    std::string path = root + "/tests/cases/generator/widths_garbled.toml";
    std::string message = message_of([&] { slice::read_widths(path); });
    EXPECT_NE(message.find("widths_garbled.toml:3"), std::string::npos) << message;
}

}  // namespace
