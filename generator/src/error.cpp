#include "error.hpp"

#include <filesystem>
#include <fstream>
#include <iterator>

namespace slice {

void fail(const std::string& message) { throw Error(message); }

void fail_at(const std::string& file, int line, const std::string& message)
{
    throw Error(file + ":" + std::to_string(line) + ": " + message);
}

void write_whole_file(const std::string& path, const std::string& bytes)
{
    namespace fs = std::filesystem;
    fs::path target(path);
    if (target.has_parent_path()) fs::create_directories(target.parent_path());

    // An unchanged file keeps its time, so make redoes nothing that is built from it.
    {
        std::ifstream in(target, std::ios::binary);
        if (in && std::string(std::istreambuf_iterator<char>(in), {}) == bytes) return;
    }

    fs::path partial = target;
    partial += ".partial";
    {
        std::ofstream out(partial, std::ios::binary | std::ios::trunc);
        if (!out) fail(partial.string() + ": cannot write");
        out << bytes;
        if (!out) {
            out.close();
            fs::remove(partial);
            fail(partial.string() + ": write failed");
        }
    }
    fs::rename(partial, target);
}

}  // namespace slice
