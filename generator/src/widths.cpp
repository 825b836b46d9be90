#include "widths.hpp"

#include <toml++/toml.hpp>

#include "error.hpp"

namespace slice {

std::map<std::string, int> read_widths(const std::string& path)
{
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail_at(path, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }

    const toml::table* widths = table["widths"].as_table();
    if (!widths) fail(path + ": missing table [widths]");

    std::map<std::string, int> result;
    for (const auto& [key, node] : *widths) {
        int line = static_cast<int>(node.source().begin.line);
        auto sites = node.value<int64_t>();
        if (!node.is_integer() || !sites) fail_at(path, line, std::string(key.str()) + ": width must be a whole number of sites");
        if (*sites < 1 || *sites > 1000) fail_at(path, line, std::string(key.str()) + ": width " + std::to_string(*sites) + " sites is out of range");
        result[std::string(key.str())] = static_cast<int>(*sites);
    }
    return result;
}

}  // namespace slice
