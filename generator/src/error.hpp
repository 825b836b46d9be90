#pragma once

#include <stdexcept>
#include <string>

namespace slice {

// Bad input or an unsolvable cell; the message names the file and line, or the cell
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

[[noreturn]] void fail(const std::string& message);
[[noreturn]] void fail_at(const std::string& file, int line, const std::string& message);

}  // namespace slice
