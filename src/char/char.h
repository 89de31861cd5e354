#pragma once

#include "expression.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace em12t::character {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

struct Settings {
    std::vector<double> slews;      // ns, between the slew points
    std::vector<double> loads;      // pF
    double slew_low = 0.2, slew_high = 0.8, delay_point = 0.5;
    int pin_slew = 0, pin_load = 0; // table indices of the pin capacitance
    int specify_slew = 0, specify_load = 0;
    double settle_ns = 1, settle_kohm = 60;
    int steps_per_window = 400;     // least number of steps after each input edge
    double least_step_ns = 0.002;   // the largest step is never held below this, however fast the ramp
    double max_step_ns = 0.02;
    std::string models;
    std::vector<std::string> options;   // .option lines for every deck
    std::vector<Corner> corners;
    std::map<std::string, std::vector<std::pair<std::string, std::string>>> functions;  // cell -> outputs
};

Settings read_settings(const std::string &path);

struct Cell {
    std::string name;
    std::vector<std::string> ports;         // the extracted netlist's order
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, Expression>> outputs;
    double area = 0;                        // um2
    size_t devices = 0;                     // lines of the netlist that start with X or M
};

// The cell as the netlist and the settings give it.
Cell read_cell(const std::string &netlist, const std::string &name, const Settings &settings);

// One input switching under one state of the others, and the outputs that follow it.
struct State {
    std::string pin;
    std::map<std::string, bool> sides;
    std::vector<std::pair<std::string, bool>> toggled;  // output, rises with the input
};

std::vector<State> side_states(const Cell &cell);
std::string when(const std::map<std::string, bool> &sides);

// One table point's transient, in ns: the input edge starts at start and lasts ramp, and the run
// stops at stop with steps of at most step.
struct Transient {
    double start, ramp, stop, step;
};

Transient transient(const Settings &settings, size_t slew, size_t load);

// A deck for one cell at one corner; the measure names its reader expects.
struct Deck {
    std::string text;
    std::vector<std::string> names;
};

Deck write_deck(const Cell &cell, const Corner &corner, const Settings &settings, const std::string &netlist);
std::map<std::string, double> read_measures(const std::string &output, const std::vector<std::string> &names);

// Tables indexed [slew][load].
using Table = std::vector<std::vector<double>>;

struct Arc {
    std::string output, pin;
    std::map<std::string, bool> sides;
    bool positive = true;
    bool conditional = false;   // written with its when
    Table rise_delay, fall_delay, rise_slew, fall_slew, rise_energy, fall_energy;
};

struct Leakage {
    std::map<std::string, bool> inputs;
    double nW = 0;
};

struct Characterised {
    Cell cell;
    Corner corner;
    std::vector<Arc> arcs;
    std::map<std::string, std::pair<double, double>> capacitance;   // pin -> rise, fall (pF)
    std::vector<Leakage> leakage;
};

Characterised gather(const Cell &cell, const Corner &corner, const Settings &settings,
                     const std::map<std::string, double> &measures);

const Leakage &worst_leakage(const std::vector<Leakage> &states);

std::string liberty(const std::vector<Characterised> &cells, const Corner &corner, const Settings &settings,
                    const std::string &library);
std::string verilog(const std::string &functional, const Characterised &cell, const Settings &settings);

}  // namespace em12t::character
