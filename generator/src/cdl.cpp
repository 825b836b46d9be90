#include "cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include "error.hpp"

namespace slice {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

}  // namespace

bool Subckt::has_port(const std::string& net) const
{
    return std::any_of(ports.begin(), ports.end(), [&](const Port& port) { return port.name == net; });
}

std::vector<const Device*> Subckt::devices_of(Channel channel) const
{
    std::vector<const Device*> result;
    for (const Device& device : devices)
        if (device.channel == channel) result.push_back(&device);
    return result;
}

Coord spice_length_nm(const std::string& text)
{
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
        {"u", 1e-6},  {"m", 1e-3},      {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
    std::string value = lower(text);
    std::size_t used = 0;
    double number = 0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        throw Error("'" + text + "' is not a number");
    }
    std::string suffix = value.substr(used);
    double scale = 1.0;
    if (!suffix.empty()) {
        bool known = false;
        for (const auto& [name, factor] : scales)
            if (suffix == name) {
                scale = factor;
                known = true;
                break;
            }
        if (!known) throw Error("'" + text + "' has an unknown scale suffix");
    }
    double nm = number * scale * 1e9;
    double rounded = std::round(nm);
    if (std::fabs(nm - rounded) > 1e-3 || rounded <= 0) throw Error("'" + text + "' is not a whole number of nanometres");
    return static_cast<Coord>(rounded);
}

Subckt read_cdl(const std::string& path, const std::string& nmos_model, const std::string& pmos_model)
{
    std::ifstream in(path);
    if (!in) fail(path + ": cannot read the cell's CDL");

    // Join continuation lines, keeping the first line number of each statement
    std::vector<std::pair<int, std::string>> statements;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        if (line[first] == '+') {
            if (statements.empty()) fail_at(path, number, "continuation line with nothing to continue");
            statements.back().second += " " + line.substr(first + 1);
        } else {
            statements.emplace_back(number, line.substr(first));
        }
    }

    Subckt cell;
    cell.file = path;
    bool inside = false, ended = false;
    std::map<std::string, char> directions;
    for (const auto& [at, text] : statements) {
        std::vector<std::string> words = split(text);
        std::string head = lower(words[0]);
        if (head == "*.pininfo") {
            for (std::size_t i = 1; i < words.size(); ++i) {
                auto colon = words[i].find(':');
                if (colon == std::string::npos || colon + 2 != words[i].size() ||
                    std::string("IOB").find(words[i].back()) == std::string::npos)
                    fail_at(path, at, "garbled *.PININFO entry '" + words[i] + "'");
                directions[words[i].substr(0, colon)] = words[i].back();
            }
            continue;
        }
        if (head[0] == '*') continue;
        if (head == ".subckt") {
            if (inside || ended) fail_at(path, at, "only one .SUBCKT is allowed in a cell's CDL");
            if (words.size() < 2) fail_at(path, at, ".SUBCKT without a name");
            cell.name = words[1];
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) fail_at(path, at, "parameters on .SUBCKT are not supported");
                cell.ports.push_back({words[i], 'B'});
            }
            inside = true;
            continue;
        }
        if (head == ".ends") {
            if (!inside) fail_at(path, at, ".ENDS without .SUBCKT");
            inside = false;
            ended = true;
            continue;
        }
        if (!inside) fail_at(path, at, "statement outside .SUBCKT: '" + text + "'");
        if (head[0] != 'm') fail_at(path, at, "only MOS devices are supported, not '" + words[0] + "'");
        if (words.size() < 6) fail_at(path, at, "MOS device needs drain, gate, source, bulk and a model");

        Device device;
        device.name = words[0];
        device.line = at;
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.bulk = words[4];
        device.model = words[5];
        if (device.model == nmos_model) device.channel = Channel::N;
        else if (device.model == pmos_model) device.channel = Channel::P;
        else fail_at(path, at, "model '" + device.model + "' is neither " + nmos_model + " nor " + pmos_model);
        for (std::size_t i = 6; i < words.size(); ++i) {
            auto equals = words[i].find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
                fail_at(path, at, "garbled parameter '" + words[i] + "'");
            std::string key = lower(words[i].substr(0, equals)), value = words[i].substr(equals + 1);
            try {
                if (key == "w") device.width = spice_length_nm(value);
                else if (key == "l") device.length = spice_length_nm(value);
                else if (key == "m" || key == "ng") {
                    if (value != "1") fail_at(path, at, key + "=" + value + " is not supported; repeat the device");
                } else fail_at(path, at, "unknown parameter '" + key + "'");
            } catch (const Error& error) {
                if (std::string(error.what()).rfind(path, 0) == 0) throw;
                fail_at(path, at, error.what());
            }
        }
        if (device.width == 0 || device.length == 0) fail_at(path, at, "device " + device.name + " needs w and l");
        for (const Device& other : cell.devices)
            if (lower(other.name) == lower(device.name)) fail_at(path, at, "device " + device.name + " appears twice");
        cell.devices.push_back(device);
    }
    if (inside) fail(path + ": .SUBCKT " + cell.name + " has no .ENDS");
    if (!ended) fail(path + ": no .SUBCKT found");

    for (Port& port : cell.ports) {
        auto found = directions.find(port.name);
        if (found != directions.end()) port.direction = found->second;
    }
    for (const auto& [name, direction] : directions)
        if (!cell.has_port(name)) fail(path + ": *.PININFO names " + name + ", which is no port");
    for (const Device& device : cell.devices) {
        const std::string& supply = device.channel == Channel::N ? "VSS" : "VDD";
        if (device.bulk != supply) fail_at(path, device.line, "bulk of " + device.name + " must be " + supply);
    }
    return cell;
}

}  // namespace slice
