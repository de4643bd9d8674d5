#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct NetlistError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Subcircuit {
    double device_um2 = 0;
    std::vector<std::pair<std::string, std::string>> instances;
};

const std::set<std::string> kit_devices = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh", "rsil",
};

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double parse_length(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw NetlistError(where + ": '" + text + "' is not a number");
    }
    std::string suffix = text.substr(used);
    static const std::map<std::string, double> scales = {
        {"", 1}, {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
    };
    auto scale = scales.find(suffix);
    if (scale == scales.end() || !std::isfinite(value) || value <= 0)
        throw NetlistError(where + ": '" + text + "' is not a positive number");
    return value * scale->second;
}

// spice lines with continuations joined, comments dropped and the source line kept
std::vector<std::pair<std::string, std::string>> logical_lines(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw NetlistError(path + ": cannot be read");
    std::vector<std::pair<std::string, std::string>> lines;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::size_t comment = line.find('$');
        if (comment != std::string::npos)
            line.erase(comment);
        line = lower(line);
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line.erase(0, first);
        if (line[0] == '+') {
            if (lines.empty())
                throw NetlistError(path + ":" + std::to_string(number) + ": continuation with no line before it");
            lines.back().second += " " + line.substr(1);
            continue;
        }
        lines.emplace_back(path + ":" + std::to_string(number), line);
    }
    return lines;
}

void read_netlist(const std::string& path, std::map<std::string, Subcircuit>& cells)
{
    std::string current;
    for (const auto& [where, line] : logical_lines(path)) {
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word)
            words.push_back(word);

        if (words[0] == ".subckt") {
            if (!current.empty())
                throw NetlistError(where + ": .subckt inside " + current);
            if (words.size() < 2 || cells.count(words[1]))
                throw NetlistError(where + ": subcircuit with no name or defined twice");
            current = words[1];
            cells[current];
            continue;
        }
        if (words[0] == ".ends") {
            if (current.empty())
                throw NetlistError(where + ": .ends outside a subcircuit");
            current.clear();
            continue;
        }
        if (current.empty())
            throw NetlistError(where + ": '" + words[0] + "' outside a subcircuit");

        // plain r, c and l are wire loads or the coil's stand-in network, and carry no area here
        char kind = words[0][0];
        if (kind == 'r' || kind == 'c' || kind == 'l')
            continue;
        if (kind != 'x')
            throw NetlistError(where + ": element '" + words[0] + "' is not an instance");

        std::map<std::string, std::string> parameters;
        std::size_t model_index = 0;
        for (std::size_t i = 1; i < words.size(); ++i) {
            std::size_t equals = words[i].find('=');
            if (equals == std::string::npos) {
                if (!parameters.empty())
                    throw NetlistError(where + ": node '" + words[i] + "' after a parameter");
                model_index = i;
            } else {
                parameters[words[i].substr(0, equals)] = words[i].substr(equals + 1);
            }
        }
        if (model_index < 2)
            throw NetlistError(where + ": instance with no nodes or no model");
        const std::string& model = words[model_index];

        if (kit_devices.count(model)) {
            if (!parameters.count("w") || !parameters.count("l"))
                throw NetlistError(where + ": " + model + " without w and l");
            double count = parameters.count("m") ? parse_length(parameters["m"], where) : 1;
            if (count != std::floor(count))
                throw NetlistError(where + ": m is not a whole number");
            cells[current].device_um2 +=
                count * parse_length(parameters["w"], where) * parse_length(parameters["l"], where) * 1e12;
        } else {
            // ngspice can drop m on a subcircuit of our own, so it is refused rather than counted
            if (parameters.count("m"))
                throw NetlistError(where + ": m on subcircuit " + model);
            cells[current].instances.emplace_back(model, where);
        }
    }
    if (!current.empty())
        throw NetlistError(path + ": subcircuit " + current + " has no .ends");
}

double device_area(const std::string& name, const std::map<std::string, Subcircuit>& cells,
                   std::set<std::string>& open)
{
    auto cell = cells.find(name);
    if (cell == cells.end())
        throw NetlistError("subcircuit " + name + " is not defined");
    if (!open.insert(name).second)
        throw NetlistError("subcircuit " + name + " instantiates itself");
    double total = cell->second.device_um2;
    for (const auto& [child, where] : cell->second.instances) {
        if (!cells.count(child))
            throw NetlistError(where + ": subcircuit " + child + " is not defined");
        total += device_area(child, cells, open);
    }
    open.erase(name);
    return total;
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> paths;
    std::vector<std::string> names;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--cell" && i + 1 < argc) {
            names.push_back(lower(argv[++i]));
        } else if (!arg.empty() && arg[0] == '-') {
            std::cerr << "usage: dpc_device_area [--cell NAME]... NETLIST...\n";
            return 2;
        } else {
            paths.push_back(arg);
        }
    }
    if (paths.empty()) {
        std::cerr << "usage: dpc_device_area [--cell NAME]... NETLIST...\n";
        return 2;
    }

    try {
        std::map<std::string, Subcircuit> cells;
        for (const auto& path : paths)
            read_netlist(path, cells);
        if (names.empty())
            for (const auto& cell : cells)
                names.push_back(cell.first);

        std::ostringstream text;
        text << std::fixed << std::setprecision(1);
        for (const auto& name : names) {
            std::set<std::string> open;
            text << name << " " << device_area(name, cells, open) << "\n";
        }
        std::cout << text.str();
    } catch (const NetlistError& error) {
        std::cerr << "dpc_device_area: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
