#include <filesystem>
#include <fstream>
#include <string>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <unistd.h>

#include "cdl.hpp"
#include "error.hpp"
#include "kit.hpp"
#include "slice_template.hpp"
#include "widths.hpp"

namespace {

const std::string root = PROJECT_ROOT;
const std::string cases = root + "/tests/cases/generator/";

std::string kit_root()
{
    const char* value = std::getenv("PDK_ROOT");
    return value ? value : "";
}

// Message of the slice::Error that the call throws, or a failure when it returns
template <typename Call>
std::string error_of(Call call)
{
    try {
        call();
    } catch (const slice::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was raised";
    return "";
}

// TEMPLATE
TEST(Template, LoadsCommittedTemplate)
{
    auto slice = slice::SliceTemplate::load(root + "/template/slice.toml");
    EXPECT_EQ(slice.height, 4200);
    EXPECT_EQ(slice.site_width, 480);
    EXPECT_EQ(slice.pmos_band.high, 3720);
}

TEST(Template, MissingKeyNamesFileAndKey)
{
    std::string message = error_of([] { slice::SliceTemplate::load(cases + "template_missing_key.toml"); });
    EXPECT_NE(message.find("template_missing_key.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("pitch"), std::string::npos) << message;
}

TEST(Template, GarbledLineNamesFileAndLine)
{
    std::string message = error_of([] { slice::SliceTemplate::load(cases + "template_garbled.toml"); });
    EXPECT_NE(message.find("template_garbled.toml:5"), std::string::npos) << message;
}

TEST(Template, MissingFileFails)
{
    std::string message = error_of([] { slice::SliceTemplate::load(cases + "no_such_template.toml"); });
    EXPECT_NE(message.find("no_such_template.toml"), std::string::npos) << message;
}

// KIT
TEST(Kit, UnknownKitIsNamed)
{
    std::string message = error_of([] {
        slice::Kit::load(kit_root(), "nokit", {"libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"},
                         "libs.tech/klayout/tech/sg13g2.lyp");
    });
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

TEST(Kit, RulesAndLayersComeFromKitFiles)
{
    auto slice = slice::SliceTemplate::load(root + "/template/slice.toml");
    auto kit = slice::Kit::load(kit_root(), slice.kit_name, slice.rule_tables, slice.layer_map);
    EXPECT_EQ(kit.rule("Cnt.a"), 160);
    EXPECT_EQ(kit.rule("Cnt.f"), 110);
    EXPECT_EQ(kit.grid(), 5);
    EXPECT_EQ(kit.layer("Metal1.drawing").number, 8);
    EXPECT_EQ(kit.layer("prBoundary.boundary").datatype, 4);
    EXPECT_EQ(kit.rule("M2.a"), 200);
    EXPECT_EQ(kit.rule("M2.c1"), 50);  // only in the second table
}

// The default style's values, not those of the lrlc variant further down the file
TEST(Kit, ExtractionRulesOfTheDefaultStyle)
{
    auto slice = slice::SliceTemplate::load(root + "/template/slice.toml");
    auto kit = slice::Kit::load(kit_root(), slice.kit_name, slice.rule_tables, slice.layer_map, slice.extraction);
    EXPECT_DOUBLE_EQ(kit.wiring().metal1.sidewall, 28.735);
    EXPECT_DOUBLE_EQ(kit.wiring().metal1.offset, -0.057);
    EXPECT_DOUBLE_EQ(kit.wiring().metal1.area, 35.015);
    EXPECT_DOUBLE_EQ(kit.wiring().metal1.perimeter, 39.585);
    EXPECT_DOUBLE_EQ(kit.wiring().metal2.sidewall, 40.981);
    EXPECT_DOUBLE_EQ(kit.wiring().metal2.area, 18.180);
}

TEST(Kit, ExtractionRulesTwiceForOneVariantNameLine)
{
    std::string message = error_of([] { slice::read_wiring_capacitance(cases + "extract_twice.tech"); });
    EXPECT_NE(message.find("extract_twice.tech:9"), std::string::npos) << message;
}

TEST(Kit, ExtractionRulesWithoutMetal2Fail)
{
    std::string message = error_of([] { slice::read_wiring_capacitance(cases + "extract_no_metal2.tech"); });
    EXPECT_NE(message.find("allm2"), std::string::npos) << message;
}

TEST(Kit, NoExtractionRulesStopsTheCost)
{
    auto slice = slice::SliceTemplate::load(root + "/template/slice.toml");
    auto kit = slice::Kit::load(kit_root(), slice.kit_name, slice.rule_tables, slice.layer_map);
    std::string message = error_of([&] { kit.wiring(); });
    EXPECT_NE(message.find("no extraction rules"), std::string::npos) << message;
}

TEST(Kit, MissingRuleNamesRuleAndTable)
{
    // the kit's own table with Cnt.f taken out, written to a scratch folder
    auto slice = slice::SliceTemplate::load(root + "/template/slice.toml");
    std::string kit_dir = kit_root() + "/" + slice.kit_name + "/";
    std::ifstream in(kit_dir + slice.rule_tables.front());
    auto table = nlohmann::json::parse(in);
    ASSERT_TRUE(table["drc_rules"].contains("Cnt_f"));
    table["drc_rules"].erase("Cnt_f");
    auto scratch = std::filesystem::temp_directory_path() / ("slicegen_rules_" + std::to_string(::getpid()));
    std::filesystem::create_directories(scratch);
    std::string path = (scratch / "rule_table_without_cnt_f.json").string();
    std::ofstream(path) << table.dump();

    auto kit = slice::Kit::load_files("ihp-sg13g2", {path}, kit_dir + slice.layer_map);
    EXPECT_EQ(kit.rule("Cnt.a"), 160);
    std::string message = error_of([&] { kit.rule("Cnt.f"); });
    EXPECT_NE(message.find("Cnt.f"), std::string::npos) << message;
    EXPECT_NE(message.find("rule_table_without_cnt_f.json"), std::string::npos) << message;
    std::filesystem::remove_all(scratch);
}

// CDL
TEST(Cdl, ReadsInverter)
{
    auto cell = slice::read_cdl(root + "/cells/INV_X1.cdl", "sg13_lv_nmos", "sg13_lv_pmos");
    ASSERT_EQ(cell.ports.size(), 4u);
    EXPECT_EQ(cell.ports[0].name, "A");
    EXPECT_EQ(cell.ports[1].direction, 'O');
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_EQ(cell.devices[0].width, 500);
    EXPECT_EQ(cell.devices[1].length, 130);
}

TEST(Cdl, GarbledDeviceLineNamesFileAndLine)
{
    std::string message = error_of([] { slice::read_cdl(cases + "garbled_device.cdl", "sg13_lv_nmos", "sg13_lv_pmos"); });
    EXPECT_NE(message.find("garbled_device.cdl:4"), std::string::npos) << message;
}

TEST(Cdl, MultiplierIsRefused)
{
    std::string message = error_of([] { slice::read_cdl(cases + "multiplier.cdl", "sg13_lv_nmos", "sg13_lv_pmos"); });
    EXPECT_NE(message.find("multiplier.cdl:4"), std::string::npos) << message;
}

TEST(Cdl, MissingFileFails)
{
    std::string message = error_of([] { slice::read_cdl(cases + "no_such_cell.cdl", "sg13_lv_nmos", "sg13_lv_pmos"); });
    EXPECT_NE(message.find("no_such_cell.cdl"), std::string::npos) << message;
}

// WIDTHS
TEST(Widths, ReadsCommittedWidths)
{
    auto widths = slice::read_widths(root + "/cells/widths.toml");
    EXPECT_EQ(widths.at("INV_X1").sites, 3);
    EXPECT_EQ(widths.at("TAP").sites, 2);
    EXPECT_EQ(widths.at("TAP").placement, 2);
    EXPECT_LE(widths.at("FA_HYB22_X1").placement, widths.at("FA_HYB22_X1").sites);
}

TEST(Widths, PlacementWiderThanCellNamesLine)
{
    std::string message = error_of([] { slice::read_widths(cases + "widths_placement_wide.toml"); });
    EXPECT_NE(message.find("widths_placement_wide.toml:3"), std::string::npos) << message;
    EXPECT_NE(message.find("exceeds"), std::string::npos) << message;
}

// WIRING FILE
TEST(Wiring, WrittenFileReadsBack)
{
    std::string path = testing::TempDir() + "/wiring_written.toml";
    slice::WiringRecord record;
    record.cell = "INV_X1";
    record.bound = 548;
    record.rlimit = 1200;
    record.sites = 3;
    record.placement = 3;
    record.attempt = 1;
    record.placement_hash = "0123456789abcdef";
    record.note = "a note";
    record.phases = {"A along 10 20 30 40", "Y pin_pad -5 0 5 10"};
    slice::write_wiring(path, {record});
    auto wiring = slice::read_wiring(path);
    ASSERT_EQ(wiring.count("INV_X1"), 1u);
    EXPECT_EQ(wiring.at("INV_X1").bound, 548);
    EXPECT_EQ(wiring.at("INV_X1").attempt, 1);
    EXPECT_EQ(wiring.at("INV_X1").placement_hash, "0123456789abcdef");
    EXPECT_EQ(wiring.at("INV_X1").phases, record.phases);
    EXPECT_EQ(wiring.at("INV_X1").note, "a note");
    std::remove(path.c_str());
}

// a run that routes one cell writes every other cell back as it read it, note included
TEST(Wiring, RewrittenFileKeepsEveryNote)
{
    std::string path = testing::TempDir() + "/wiring_rewritten.toml";
    slice::WiringRecord first, second;
    for (slice::WiringRecord* record : {&first, &second}) {
        record->bound = 548;
        record->rlimit = 1200;
        record->sites = 3;
        record->placement = 3;
        record->attempt = 1;
        record->placement_hash = "0123456789abcdef";
        record->phases = {"A along 10 20 30 40"};
    }
    first.cell = "BUF_X2";
    first.note = "BUF_X2: least cost 548 aF";
    second.cell = "INV_X1";
    slice::write_wiring(path, {first, second});
    std::ifstream before_file(path);
    std::string before((std::istreambuf_iterator<char>(before_file)), std::istreambuf_iterator<char>());

    auto wiring = slice::read_wiring(path);
    EXPECT_EQ(wiring.at("BUF_X2").note, first.note);
    EXPECT_EQ(wiring.at("INV_X1").note, "");
    slice::write_wiring(path, {wiring.at("BUF_X2"), wiring.at("INV_X1")});
    std::ifstream after_file(path);
    std::string after((std::istreambuf_iterator<char>(after_file)), std::istreambuf_iterator<char>());
    EXPECT_EQ(after, before);
    std::remove(path.c_str());
}

TEST(Wiring, GarbledPhaseNamesFileAndLine)
{
    std::string message = error_of([] { slice::read_wiring(cases + "wiring_garbled_phase.toml"); });
    EXPECT_NE(message.find("wiring_garbled_phase.toml:10"), std::string::npos) << message;
}

TEST(Wiring, MissingBoundNamesFileAndLine)
{
    std::string message = error_of([] { slice::read_wiring(cases + "wiring_no_bound.toml"); });
    EXPECT_NE(message.find("wiring_no_bound.toml:1"), std::string::npos) << message;
    EXPECT_NE(message.find("bound"), std::string::npos) << message;
}

TEST(Wiring, MissingFileFails)
{
    std::string message = error_of([] { slice::read_wiring(cases + "no_such_wiring.toml"); });
    EXPECT_NE(message.find("no_such_wiring.toml"), std::string::npos) << message;
}

TEST(Widths, FractionalWidthNamesLine)
{
    std::string message = error_of([] { slice::read_widths(cases + "widths_fractional.toml"); });
    EXPECT_NE(message.find("widths_fractional.toml:3"), std::string::npos) << message;
}

}  // namespace
