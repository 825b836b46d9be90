#include "slice_template.hpp"

#include <toml++/toml.hpp>

#include "error.hpp"
#include "kit.hpp"

namespace slice {

namespace {

class Reader {
public:
    Reader(const toml::table& table, const std::string& path) : table_(table), path_(path) {}

    const toml::node& node(const std::string& key) const
    {
        auto view = table_.at_path(key);
        if (!view) fail(path_ + ": missing key " + key);
        return *view.node();
    }
    int line(const std::string& key) const { return static_cast<int>(node(key).source().begin.line); }

    std::string text(const std::string& key) const
    {
        auto value = node(key).value<std::string>();
        if (!value) fail_at(path_, line(key), key + " must be a string");
        return *value;
    }
    double number(const std::string& key) const
    {
        auto value = node(key).value<double>();
        if (!value) fail_at(path_, line(key), key + " must be a number");
        return *value;
    }
    Coord length(const std::string& key) const
    {
        try {
            return to_nm(number(key), key);
        } catch (const Error& error) {
            fail_at(path_, line(key), error.what());
        }
    }
    int integer(const std::string& key) const
    {
        auto value = node(key).value<int64_t>();
        if (!value || !node(key).is_integer()) fail_at(path_, line(key), key + " must be an integer");
        return static_cast<int>(*value);
    }
    bool boolean(const std::string& key) const
    {
        auto value = node(key).value<bool>();
        if (!value) fail_at(path_, line(key), key + " must be true or false");
        return *value;
    }
    Span span(const std::string& key) const
    {
        const toml::array* array = node(key).as_array();
        if (!array || array->size() != 2) fail_at(path_, line(key), key + " must be [low, high]");
        auto low = (*array)[0].value<double>(), high = (*array)[1].value<double>();
        if (!low || !high) fail_at(path_, line(key), key + " must hold two numbers");
        Span result{to_nm(*low, key), to_nm(*high, key)};
        if (result.high <= result.low) fail_at(path_, line(key), key + " must rise from low to high");
        return result;
    }
    std::vector<std::string> strings(const std::string& key) const
    {
        const toml::array* array = node(key).as_array();
        if (!array || array->empty()) fail_at(path_, line(key), key + " must be a list of names");
        std::vector<std::string> result;
        for (const auto& item : *array) {
            auto value = item.value<std::string>();
            if (!value) fail_at(path_, line(key), key + " must hold strings");
            result.push_back(*value);
        }
        return result;
    }

private:
    const toml::table& table_;
    std::string path_;
};

}  // namespace

SliceTemplate SliceTemplate::load(const std::string& path)
{
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        if (!error.source().begin) fail(path + ": " + std::string(error.description()));
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }
    Reader in(table, path);
    SliceTemplate t;
    t.path = path;

    t.kit_name = in.text("kit.name");
    t.rule_tables = in.strings("kit.rule_table");
    t.layer_map = in.text("kit.layer_map");
    t.extraction = in.text("kit.extraction");
    t.nmos_model = in.text("kit.nmos");
    t.pmos_model = in.text("kit.pmos");
    t.gate_length = in.length("kit.gate_length");

    t.site_name = in.text("site.name");
    t.site_width = in.length("site.width");
    t.height = in.length("site.height");
    t.site_class = in.text("site.class");
    t.site_symmetry = in.text("site.symmetry");

    t.horizontal_layers = in.strings("tracks.horizontal.layers");
    t.horizontal_pitch = in.length("tracks.horizontal.pitch");
    t.horizontal_first = in.length("tracks.horizontal.first");
    t.horizontal_count = in.integer("tracks.horizontal.count");
    t.vertical_layers = in.strings("tracks.vertical.layers");
    t.vertical_pitch = in.length("tracks.vertical.pitch");
    t.vertical_first = in.length("tracks.vertical.first");

    t.rail_layer = in.text("rails.layer");
    t.rail_width = in.length("rails.width");

    t.nwell = {in.length("nwell.bottom"), in.length("nwell.top")};
    t.nwell_overhang = in.length("nwell.side_overhang");
    t.psd = {in.length("psd.bottom"), in.length("psd.top")};
    t.psd_overhang = in.length("psd.side_overhang");

    t.nmos_band = in.span("bands.nmos");
    t.pmos_band = in.span("bands.pmos");

    t.keepout_activ = in.length("keepout.activ");
    t.keepout_gatpoly = in.length("keepout.gatpoly");
    t.keepout_metal1 = in.length("keepout.metal1");
    t.keepout_metal2 = in.length("keepout.metal2");
    t.top_bottom_keepout = in.boolean("keepout.top_bottom_signal_metal");

    t.tap_sites = in.integer("tap.sites");
    t.ntap = in.span("tap.ntap");
    t.ptap = in.span("tap.ptap");
    t.ptap_psd = in.span("tap.ptap_psd");
    t.ptap_psd_overhang = in.length("tap.ptap_psd_overhang");
    t.tap_spacing_sites = in.integer("tap.spacing_sites");

    t.carry_layer = in.text("carry.layer");
    t.ci_site = in.integer("carry.ci_site");
    t.co_site = in.integer("carry.co_site");
    t.carry_width = in.length("carry.width");
    t.carry_length = in.length("carry.length");
    t.carry_centre = in.length("carry.centre");

    // CONSISTENCY
    if (2 * t.horizontal_first + (t.horizontal_count - 1) * t.horizontal_pitch != t.height)
        fail_at(path, in.line("tracks.horizontal.count"),
                "horizontal tracks are not symmetric in the site height");
    if (t.vertical_first * 2 != t.site_width)
        fail_at(path, in.line("tracks.vertical.first"), "vertical tracks must sit on site centres");
    if (t.nmos_band.high >= t.pmos_band.low)
        fail_at(path, in.line("bands.pmos"), "the pMOS band must lie above the nMOS band");
    return t;
}

}  // namespace slice
