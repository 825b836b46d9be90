#include <string>

#include <gtest/gtest.h>

#include "error.hpp"
#include "kit.hpp"
#include "placer.hpp"
#include "slice_template.hpp"

namespace {

const std::string root = PROJECT_ROOT;

struct Fixture {
    slice::SliceTemplate slice = slice::SliceTemplate::load(root + "/template/slice.toml");
    slice::Kit kit = slice::Kit::load(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "", slice.kit_name,
                                      slice.rule_tables, slice.layer_map);
};

slice::RowProblem inverter_row(int sites)
{
    slice::RowProblem problem;
    problem.cell = "ROW_TEST";
    problem.sites = sites;
    problem.gates = 1;
    problem.nmos_width = 500;
    problem.pmos_width = 740;
    problem.nmos_nets = {"VSS", "Y"};
    problem.pmos_nets = {"VDD", "Y"};
    return problem;
}

TEST(Placer, InverterRowMeetsEncodedRules)
{
    Fixture fixture;
    auto placed = slice::place_row(inverter_row(3), fixture.slice, fixture.kit, {});
    ASSERT_EQ(placed.gate_x.size(), 1u);
    const slice::Coord half_contact = 80, half_gate = 65;
    EXPECT_GE(placed.gate_x[0] - half_gate - (placed.contact_x[0] + half_contact), 110);  // Cnt.f
    EXPECT_GE(placed.contact_x[1] - half_contact - (placed.gate_x[0] + half_gate), 110);
    EXPECT_GE(placed.activ_left, 110);
    EXPECT_GE(placed.pmos_bottom - 2100, 300);  // pSD.i
    EXPECT_EQ(placed.gate_x[0] % 5, 0);
}

TEST(Placer, SameSeedGivesSamePlacement)
{
    Fixture fixture;
    auto first = slice::place_row(inverter_row(3), fixture.slice, fixture.kit, {});
    auto second = slice::place_row(inverter_row(3), fixture.slice, fixture.kit, {});
    EXPECT_EQ(first.contact_x, second.contact_x);
    EXPECT_EQ(first.gate_x, second.gate_x);
}

TEST(Placer, UnsatWidthNamesCellWidthAndRlimit)
{
    Fixture fixture;
    try {
        slice::place_row(inverter_row(1), fixture.slice, fixture.kit, {1, 2000000});
        FAIL() << "a one-site inverter row was placed";
    } catch (const slice::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("ROW_TEST"), std::string::npos) << message;
        EXPECT_NE(message.find("1 sites"), std::string::npos) << message;
        EXPECT_NE(message.find("rlimit 2000000"), std::string::npos) << message;
        EXPECT_NE(message.find("unsat"), std::string::npos) << message;
    }
}

TEST(Placer, ExhaustedRlimitStopsTheBuild)
{
    Fixture fixture;
    try {
        slice::place_row(inverter_row(3), fixture.slice, fixture.kit, {1, 1});
        FAIL() << "a solve with rlimit 1 returned a placement";
    } catch (const slice::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("undecided"), std::string::npos) << message;
        EXPECT_NE(message.find("rlimit 1,"), std::string::npos) << message;
    }
}

}  // namespace
