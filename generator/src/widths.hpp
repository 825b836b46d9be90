#pragma once

#include <map>
#include <string>

namespace slice {

// Committed cell widths in sites, by cell name
std::map<std::string, int> read_widths(const std::string& path);

}  // namespace slice
