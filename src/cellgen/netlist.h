#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.h"

namespace em12t {

struct NetlistError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Row { N, P };

struct Device {
    std::string name;
    Row row = Row::N;
    std::string drain, gate, source, body;
    Coord width = 0, length = 0;                  // width is the total over the fingers
    int fingers = 1;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;

    bool isPort(const std::string &net) const;
};

// Reads one .subckt of nfet and pfet lines. Anything it cannot read is an error.
Subcircuit readNetlist(const std::string &path, const std::string &nfetModel, const std::string &pfetModel);
Subcircuit parseNetlist(const std::string &text, const std::string &nfetModel, const std::string &pfetModel,
                        const std::string &origin = "netlist");

// Splits every device into fingers of its row's width, the least finger width in the row, named
// NAME.f1, NAME.f2 and so on in netlist order. Throws when a device is not a whole number of
// fingers of that width or states another nf.
Subcircuit foldFingers(const Subcircuit &circuit);

}  // namespace em12t
