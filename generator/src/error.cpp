#include "error.hpp"

namespace slice {

void fail(const std::string& message) { throw Error(message); }

void fail_at(const std::string& file, int line, const std::string& message)
{
    throw Error(file + ":" + std::to_string(line) + ": " + message);
}

}  // namespace slice
