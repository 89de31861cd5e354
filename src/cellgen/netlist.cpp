#include "netlist.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <sstream>

namespace em12t {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> words(const std::string &line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    for (std::string word; stream >> word;) result.push_back(word);
    return result;
}

// Accepts plain um values and the SPICE suffixes u and n.
double parseLength(const std::string &value, const std::string &where) {
    std::string text = lower(value);
    double scale = 1.0;
    if (!text.empty() && text.back() == 'u') text.pop_back();
    else if (!text.empty() && text.back() == 'n') { text.pop_back(); scale = 1e-3; }
    size_t used = 0;
    double number = 0;
    try {
        number = std::stod(text, &used);
    } catch (const std::exception &) {
        throw NetlistError(where + ": cannot read length '" + value + "'");
    }
    if (used != text.size() || number <= 0) throw NetlistError(where + ": cannot read length '" + value + "'");
    return number * scale;
}

int parseFingers(const std::string &value, const std::string &where) {
    int count = 0;
    if (!value.empty() && std::all_of(value.begin(), value.end(), [](unsigned char c) { return std::isdigit(c); })) {
        try {
            count = std::stoi(value);
        } catch (const std::out_of_range &) {
        }
    }
    if (count < 1) throw NetlistError(where + ": nf must be a whole number of at least 1, not '" + value + "'");
    return count;
}

std::string microns(Coord value) {
    std::ostringstream text;
    text << um(value);
    return text.str();
}

}  // namespace

bool Subcircuit::isPort(const std::string &net) const {
    return std::find(ports.begin(), ports.end(), net) != ports.end();
}

Subcircuit parseNetlist(const std::string &text, const std::string &nfetModel, const std::string &pfetModel,
                        const std::string &origin) {
    // JOIN CONTINUATION LINES
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream stream(text);
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::string trimmed = line.substr(0, line.find('$'));
        auto first = trimmed.find_first_not_of(" \t");
        if (first == std::string::npos || trimmed[first] == '*') continue;
        if (trimmed[first] == '+') {
            if (lines.empty()) throw NetlistError(origin + ":" + std::to_string(number) + ": continuation with no line before it");
            lines.back().second += " " + trimmed.substr(first + 1);
        } else {
            lines.push_back({number, trimmed});
        }
    }

    Subcircuit circuit;
    bool open = false, closed = false;
    for (const auto &[line, content] : lines) {
        std::string where = origin + ":" + std::to_string(line);
        auto tokens = words(content);
        std::string head = lower(tokens[0]);
        if (head == ".subckt") {
            if (open || closed) throw NetlistError(where + ": only one .subckt is read");
            if (tokens.size() < 2) throw NetlistError(where + ": .subckt without a name");
            circuit.name = tokens[1];
            circuit.ports.assign(tokens.begin() + 2, tokens.end());
            open = true;
        } else if (head == ".ends") {
            if (!open) throw NetlistError(where + ": .ends without .subckt");
            open = false;
            closed = true;
        } else if (head == ".end") {
            break;
        } else if (head[0] == '.') {
            throw NetlistError(where + ": unexpected control line '" + tokens[0] + "'");
        } else if (head[0] == 'x' || head[0] == 'm') {
            if (!open) throw NetlistError(where + ": device outside .subckt");
            std::vector<std::string> nodes;
            std::map<std::string, std::string> parameters;
            for (size_t i = 1; i < tokens.size(); ++i) {
                auto equals = tokens[i].find('=');
                if (equals == std::string::npos) {
                    if (!parameters.empty()) throw NetlistError(where + ": node after parameters");
                    nodes.push_back(tokens[i]);
                } else {
                    parameters[lower(tokens[i].substr(0, equals))] = tokens[i].substr(equals + 1);
                }
            }
            if (nodes.size() != 5) throw NetlistError(where + ": a device needs drain gate source body model");
            Device device;
            device.name = tokens[0];
            const std::string &model = nodes[4];
            if (model == nfetModel) device.row = Row::N;
            else if (model == pfetModel) device.row = Row::P;
            else throw NetlistError(where + ": unknown model '" + model + "'");
            device.drain = nodes[0];
            device.gate = nodes[1];
            device.source = nodes[2];
            device.body = nodes[3];
            for (const auto &[key, value] : parameters) {
                if (key == "w") device.width = nm(parseLength(value, where));
                else if (key == "l") device.length = nm(parseLength(value, where));
                else if (key == "nf") device.fingers = parseFingers(value, where);
                else throw NetlistError(where + ": unsupported parameter '" + key + "'");
            }
            if (device.width <= 0 || device.length <= 0) throw NetlistError(where + ": w and l are required");
            circuit.devices.push_back(device);
        } else {
            throw NetlistError(where + ": cannot read '" + tokens[0] + "'");
        }
    }
    if (open) throw NetlistError(origin + ": .subckt without .ends");
    if (!closed) throw NetlistError(origin + ": no .subckt found");
    if (circuit.ports.empty()) throw NetlistError(origin + ": .subckt " + circuit.name + " has no ports");
    return circuit;
}

Subcircuit foldFingers(const Subcircuit &circuit) {
    auto stated = [&](const Device &device) {
        return circuit.name + ": " + device.name + " w=" + microns(device.width) + " nf=" + std::to_string(device.fingers);
    };

    // ROW WIDTHS
    std::map<Row, Coord> rowWidth;
    for (const Device &device : circuit.devices) {
        if (device.width % device.fingers != 0)
            throw NetlistError(stated(device) + " does not split into " + std::to_string(device.fingers) +
                               " fingers of whole nanometres");
        Coord finger = device.width / device.fingers;
        auto known = rowWidth.find(device.row);
        if (known == rowWidth.end() || finger < known->second) rowWidth[device.row] = finger;
    }

    // FINGERS
    Subcircuit folded = circuit;
    folded.devices.clear();
    for (const Device &device : circuit.devices) {
        Coord width = rowWidth.at(device.row);
        std::string row = device.row == Row::N ? "N" : "P";
        std::string ofRow = " fingers of the " + row + " row's width " + microns(width) + " um";
        if (device.width % width != 0) throw NetlistError(stated(device) + " is not a whole number of" + ofRow);
        Coord count = device.width / width;
        if (count != device.fingers)
            throw NetlistError(stated(device) + " is " + std::to_string(count) + ofRow + "; state nf=" + std::to_string(count));
        for (int f = 1; f <= device.fingers; ++f) {
            Device finger = device;
            if (device.fingers > 1) finger.name += ".f" + std::to_string(f);
            finger.width = width;
            finger.fingers = 1;
            folded.devices.push_back(finger);
        }
    }
    return folded;
}

Subcircuit readNetlist(const std::string &path, const std::string &nfetModel, const std::string &pfetModel) {
    std::ifstream file(path);
    if (!file) throw NetlistError("cannot open netlist " + path);
    std::stringstream buffer;
    buffer << file.rdbuf();
    return parseNetlist(buffer.str(), nfetModel, pfetModel, path);
}

}  // namespace em12t
