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

// Writes a file whole through a partial file renamed at the end, so a failed write leaves nothing
void write_whole_file(const std::string& path, const std::string& bytes);

}  // namespace slice
