#pragma once

#include <string>

#include "geometry.hpp"

namespace slice {

// GDSII stream with one top cell, 1 nm database unit; written to a temporary file and renamed
void write_gds(const CellLayout& cell, const std::string& path);

}  // namespace slice
