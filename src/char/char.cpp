#include "char.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <numeric>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace em12t::character {

namespace {

const std::vector<std::string> raised = {"VPWR", "VPB"};
const std::vector<std::string> grounded = {"VGND", "VNB"};

bool among(const std::vector<std::string> &list, const std::string &name) {
    return std::find(list.begin(), list.end(), name) != list.end();
}

double number(const toml::node_view<const toml::node> &node, const std::string &where) {
    if (auto value = node.value<double>())
        return *value;
    throw std::runtime_error(where + ": expected a number");
}

std::vector<double> numbers(const toml::node_view<const toml::node> &node, const std::string &where) {
    auto array = node.as_array();
    if (!array || array->empty())
        throw std::runtime_error(where + ": expected a list of numbers");
    std::vector<double> values;
    for (const auto &element : *array) {
        auto value = element.value<double>();
        if (!value)
            throw std::runtime_error(where + ": expected a list of numbers");
        values.push_back(*value);
    }
    return values;
}

std::string expand(std::string text) {
    auto at = text.find("$PDK_ROOT");
    if (at != std::string::npos) {
        const char *root = std::getenv("PDK_ROOT");
        if (!root)
            throw std::runtime_error("PDK_ROOT is not set");
        text.replace(at, 9, root);
    }
    return text;
}

std::string seconds(double ns) {
    std::ostringstream out;
    out << std::setprecision(6) << ns * 1e-9;
    return out.str();
}

}  // namespace

// SETTINGS
Settings read_settings(const std::string &path) {
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        throw std::runtime_error(path + ": " + std::string(error.description()));
    }
    const toml::table &root = table;
    Settings settings;
    auto tables = root["tables"];
    settings.slews = numbers(tables["slews"], "tables.slews");
    settings.loads = numbers(tables["loads"], "tables.loads");
    auto points = numbers(tables["slew_points"], "tables.slew_points");
    if (points.size() != 2 || !(points[0] < points[1]))
        throw std::runtime_error("tables.slew_points: expected two rising fractions");
    settings.slew_low = points[0];
    settings.slew_high = points[1];
    settings.delay_point = number(tables["delay_point"], "tables.delay_point");
    auto pin = numbers(tables["pin"], "tables.pin");
    auto specify = numbers(tables["specify"], "tables.specify");
    if (pin.size() != 2 || specify.size() != 2)
        throw std::runtime_error("tables.pin and tables.specify: expected a slew index and a load index");
    settings.pin_slew = static_cast<int>(pin[0]);
    settings.pin_load = static_cast<int>(pin[1]);
    settings.specify_slew = static_cast<int>(specify[0]);
    settings.specify_load = static_cast<int>(specify[1]);
    for (int index : {settings.pin_slew, settings.specify_slew})
        if (index < 0 || index >= static_cast<int>(settings.slews.size()))
            throw std::runtime_error("tables: slew index out of range");
    for (int index : {settings.pin_load, settings.specify_load})
        if (index < 0 || index >= static_cast<int>(settings.loads.size()))
            throw std::runtime_error("tables: load index out of range");

    auto run = root["run"];
    settings.settle_ns = number(run["settle_ns"], "run.settle_ns");
    settings.settle_kohm = number(run["settle_kohm"], "run.settle_kohm");
    settings.steps_per_window = static_cast<int>(number(run["steps_per_window"], "run.steps_per_window"));
    settings.least_step_ns = number(run["least_step_ns"], "run.least_step_ns");
    settings.max_step_ns = number(run["max_step_ns"], "run.max_step_ns");
    auto models = run["models"].value<std::string>();
    if (!models)
        throw std::runtime_error("run.models: expected a path");
    settings.models = *models;
    if (auto options = run["options"].as_array())
        for (const auto &option : *options)
            settings.options.push_back(option.value<std::string>().value_or(""));

    auto corners = root["corner"].as_array();
    if (!corners || corners->empty())
        throw std::runtime_error("no [[corner]]");
    for (const auto &entry : *corners) {
        const auto &corner = *entry.as_table();
        Corner parsed;
        parsed.name = corner["name"].value<std::string>().value_or("");
        parsed.process = corner["process"].value<std::string>().value_or("");
        parsed.vdd = corner["vdd"].value<double>().value_or(0);
        parsed.temp = corner["temp"].value<double>().value_or(-300);
        if (parsed.name.empty() || parsed.process.empty() || !(parsed.vdd > 0) || parsed.temp < -273)
            throw std::runtime_error("[[corner]]: needs name, process, vdd and temp");
        settings.corners.push_back(parsed);
    }

    auto cells = root["cell"].as_table();
    if (!cells)
        throw std::runtime_error("no [cell.NAME]");
    for (const auto &[name, entry] : *cells) {
        auto outputs = entry.as_table() ? (*entry.as_table())["outputs"].as_table() : nullptr;
        if (!outputs || outputs->empty())
            throw std::runtime_error("cell " + std::string(name.str()) + ": no outputs");
        auto &list = settings.functions[std::string(name.str())];
        for (const auto &[output, function] : *outputs) {
            auto text = function.value<std::string>();
            if (!text)
                throw std::runtime_error("cell " + std::string(name.str()) + ": output " + std::string(output.str()) +
                                         " needs a function");
            list.emplace_back(std::string(output.str()), *text);
        }
    }
    return settings;
}

// CELL
Cell read_cell(const std::string &netlist, const std::string &name, const Settings &settings) {
    std::ifstream in(netlist);
    if (!in)
        throw std::runtime_error(netlist + ": cannot read");
    Cell cell;
    cell.name = name;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, subckt;
        words >> first;
        std::transform(first.begin(), first.end(), first.begin(), ::tolower);
        if (first != ".subckt")
            continue;
        words >> subckt;
        if (subckt != name)
            continue;
        for (std::string port; words >> port;)
            cell.ports.push_back(port);
        while (std::getline(in, line) && line.rfind(".ends", 0) != 0)
            cell.devices += !line.empty() && (line[0] == 'X' || line[0] == 'x' || line[0] == 'M' || line[0] == 'm');
        break;
    }
    if (cell.ports.empty())
        throw std::runtime_error(netlist + ": no .subckt " + name);

    auto functions = settings.functions.find(name);
    if (functions == settings.functions.end())
        throw std::runtime_error(name + ": no function in the settings");
    for (const auto &[output, text] : functions->second) {
        if (!among(cell.ports, output))
            throw std::runtime_error(name + ": output " + output + " is not a port");
        cell.outputs.emplace_back(output, Expression(text));
    }
    for (const auto &port : cell.ports) {
        bool output = std::any_of(cell.outputs.begin(), cell.outputs.end(),
                                  [&](const auto &entry) { return entry.first == port; });
        if (!output && !among(raised, port) && !among(grounded, port))
            cell.inputs.push_back(port);
    }
    for (const auto &[output, function] : cell.outputs)
        for (const auto &used : function.names())
            if (!among(cell.inputs, used))
                throw std::runtime_error(name + ": " + output + " = " + function.text() + " reads " + used +
                                         ", which is not an input");
    return cell;
}

// SIDE STATES
std::vector<State> side_states(const Cell &cell) {
    std::vector<State> states;
    for (const auto &pin : cell.inputs) {
        std::vector<std::string> others;
        for (const auto &input : cell.inputs)
            if (input != pin)
                others.push_back(input);
        size_t found = states.size();
        for (unsigned bits = 0; bits < (1u << others.size()); ++bits) {
            State state{pin, {}, {}};
            for (size_t index = 0; index < others.size(); ++index)
                state.sides[others[index]] = (bits >> (others.size() - 1 - index)) & 1u;
            for (const auto &[output, function] : cell.outputs) {
                auto values = state.sides;
                values[pin] = false;
                bool low = function.evaluate(values);
                values[pin] = true;
                bool high = function.evaluate(values);
                if (low != high)
                    state.toggled.emplace_back(output, high);
            }
            if (!state.toggled.empty())
                states.push_back(state);
        }
        if (states.size() == found)
            throw std::runtime_error(cell.name + ": input " + pin + " changes no output");
    }
    return states;
}

std::string when(const std::map<std::string, bool> &sides) {
    std::string text;
    for (const auto &[pin, high] : sides)
        text += (text.empty() ? "" : "&") + std::string(high ? "" : "!") + pin;
    return text;
}

// DECK
Transient transient(const Settings &settings, size_t slew, size_t load) {
    Transient run;
    run.start = 0.05;
    run.ramp = settings.slews.at(slew) / (settings.slew_high - settings.slew_low);
    double settle = settings.settle_ns + settings.settle_kohm * settings.loads.at(load);
    run.stop = run.start + run.ramp + settle;
    run.step = std::min({settings.max_step_ns, (run.ramp + settle) / settings.steps_per_window,
                         std::max(run.ramp / 2, settings.least_step_ns)});
    return run;
}

namespace {

std::string point(size_t state, size_t slew, size_t load) {
    return "s" + std::to_string(state) + "t" + std::to_string(slew) + "c" + std::to_string(load);
}

}  // namespace

Deck write_deck(const Cell &cell, const Corner &corner, const Settings &settings, const std::string &netlist) {
    std::ostringstream out;
    Deck deck;
    out << "em12t-char " << cell.name << " at " << corner.name << "\n"
        << ".lib " << expand(settings.models) << " " << corner.process << "\n"
        << ".include " << netlist << "\n"
        << ".temp " << corner.temp << "\n"
        << ".option noinit\n";
    for (const auto &option : settings.options)
        out << ".option " << option << "\n";
    out << "Vsupply supply 0 " << corner.vdd << "\n";
    for (const auto &pin : cell.inputs)
        out << "Vin_" << pin << " in_" << pin << " 0 pulse(0 0 0 1p 1p 1n 2n)\n";
    out << "Xcell";
    for (const auto &port : cell.ports) {
        if (among(raised, port))
            out << " supply";
        else if (among(grounded, port))
            out << " 0";
        else if (among(cell.inputs, port))
            out << " in_" << port;
        else
            out << " out_" << port;
    }
    out << " " << cell.name << "\n";
    for (const auto &[output, function] : cell.outputs)
        out << "Cload_" << output << " out_" << output << " 0 1f\n";

    auto echo = [&](const std::string &name, const std::string &vector) {
        out << "echo \"M " << name << " $&" << vector << "\"\n";
        deck.names.push_back(name);
    };
    auto still = [&](const std::string &pin, bool high) {
        double level = high ? corner.vdd : 0;
        out << "alter @vin_" << pin << "[pulse] = [ " << level << " " << level << " 0 1e-12 1e-12 1e-09 2e-09 ]\n";
    };

    out << ".control\nsave i(vsupply)";
    for (const auto &pin : cell.inputs)
        out << " v(in_" << pin << ") i(vin_" << pin << ")";
    for (const auto &[output, function] : cell.outputs)
        out << " v(out_" << output << ")";
    out << "\n";
    double low = settings.slew_low * corner.vdd, high = settings.slew_high * corner.vdd;
    double middle = settings.delay_point * corner.vdd;
    auto states = side_states(cell);
    for (size_t number = 0; number < states.size(); ++number) {
        const auto &state = states[number];
        for (size_t slew = 0; slew < settings.slews.size(); ++slew) {
            for (size_t load = 0; load < settings.loads.size(); ++load) {
                std::string id = point(number, slew, load);
                auto [start, ramp, stop, step] = transient(settings, slew, load);
                std::string window = "from=" + seconds(start) + " to=" + seconds(stop);
                // Each edge starts from the operating point before it, as a table point is read:
                // at the slow corner a heavy load still creeps towards the rail long after the edge.
                for (int edge = 1; edge <= 2; ++edge) {
                    double first = edge == 1 ? 0 : corner.vdd, last = corner.vdd - first;
                    for (const auto &[pin, level] : state.sides)
                        still(pin, level);
                    out << "alter @vin_" << state.pin << "[pulse] = [ " << first << " " << last << " " << seconds(start)
                        << " " << seconds(ramp) << " " << seconds(ramp) << " " << seconds(4 * stop) << " "
                        << seconds(10 * stop) << " ]\n";
                    for (const auto &[output, function] : cell.outputs)
                        out << "alter cload_" << output << " = " << settings.loads[load] * 1e-12 << "\n";
                    out << "tran " << seconds(step / 10) << " " << seconds(stop) << " 0 " << seconds(step) << "\n";
                    std::string tag = std::to_string(edge);
                    for (size_t index = 0; index < state.toggled.size(); ++index) {
                        bool rises = state.toggled[index].second == (edge == 1);
                        std::string direction = rises ? "rise" : "fall";
                        std::string name = id + "o" + std::to_string(index);
                        std::string node = "v(out_" + state.toggled[index].first + ")";
                        out << "meas tran " << name << "m" << tag << " when " << node << "=" << middle << " " << direction
                            << "=LAST " << window << "\n"
                            << "meas tran " << name << "l" << tag << " when " << node << "=" << (rises ? low : high) << " "
                            << direction << "=LAST " << window << "\n"
                            << "meas tran " << name << "h" << tag << " when " << node << "=" << (rises ? high : low) << " "
                            << direction << "=LAST " << window << "\n";
                        for (const char *part : {"m", "l", "h"})
                            echo(name + part + tag, name + part + tag);
                    }
                    out << "meas tran " << id << "q" << tag << " integ i(vsupply) " << window << "\n"
                        << "meas tran " << id << "p" << tag << " integ i(vin_" << state.pin << ") " << window << "\n";
                    echo(id + "q" + tag, id + "q" + tag);
                    echo(id + "p" + tag, id + "p" + tag);
                    out << "destroy all\n";
                }
            }
        }
    }
    for (unsigned bits = 0; bits < (1u << cell.inputs.size()); ++bits) {
        for (size_t index = 0; index < cell.inputs.size(); ++index)
            still(cell.inputs[index], (bits >> (cell.inputs.size() - 1 - index)) & 1u);
        out << "op\nlet leak = -i(vsupply)\n";
        echo("v" + std::to_string(bits), "leak");
        out << "destroy all\n";
    }
    out << "quit 0\n.endc\n.end\n";
    deck.text = out.str();
    return deck;
}

// NGSPICE OUTPUT
std::map<std::string, double> read_measures(const std::string &output, const std::vector<std::string> &names) {
    std::map<std::string, double> values;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("M ", 0) != 0)
            continue;
        std::istringstream words(line.substr(2));
        std::string name, text, extra;
        words >> name >> text;
        char *end = nullptr;
        double value = text.empty() ? NAN : std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || !std::isfinite(value) || (words >> extra))
            throw std::runtime_error("ngspice output: cannot read \"" + line + "\"");
        if (!values.emplace(name, value).second)
            throw std::runtime_error("ngspice output: " + name + " is given twice");
    }
    std::vector<std::string> missing;
    for (const auto &name : names)
        if (!values.count(name))
            missing.push_back(name);
    if (!missing.empty()) {
        std::string list;
        for (size_t index = 0; index < missing.size() && index < 5; ++index)
            list += (index ? ", " : "") + missing[index];
        throw std::runtime_error("ngspice output: no value for " + list +
                                 (missing.size() > 5 ? " and " + std::to_string(missing.size() - 5) + " more" : ""));
    }
    return values;
}

// TABLES
Characterised gather(const Cell &cell, const Corner &corner, const Settings &settings,
                     const std::map<std::string, double> &measures) {
    auto value = [&](const std::string &name) {
        auto found = measures.find(name);
        if (found == measures.end())
            throw std::runtime_error(cell.name + " at " + corner.name + ": no measure " + name);
        return found->second;
    };
    Characterised result{cell, corner, {}, {}, {}};
    for (unsigned bits = 0; bits < (1u << cell.inputs.size()); ++bits) {
        Leakage state;
        for (size_t index = 0; index < cell.inputs.size(); ++index)
            state.inputs[cell.inputs[index]] = (bits >> (cell.inputs.size() - 1 - index)) & 1u;
        state.nW = value("v" + std::to_string(bits)) * corner.vdd * 1e9;
        result.leakage.push_back(state);
    }
    double leakage_nW = 0;
    for (const auto &state : result.leakage)
        leakage_nW += state.nW / result.leakage.size();

    size_t slews = settings.slews.size(), loads = settings.loads.size();
    Table empty(slews, std::vector<double>(loads, 0));
    auto states = side_states(cell);
    std::map<std::string, int> per_arc;
    for (const auto &state : states)
        for (const auto &[output, rises] : state.toggled)
            ++per_arc[output + "/" + state.pin];

    std::map<std::string, std::pair<double, double>> charge;
    for (size_t number = 0; number < states.size(); ++number) {
        const auto &state = states[number];
        size_t first_arc = result.arcs.size();
        for (const auto &[output, rises] : state.toggled) {
            Arc arc{output, state.pin, state.sides, rises, per_arc[output + "/" + state.pin] > 1,
                    empty, empty, empty, empty, empty, empty};
            result.arcs.push_back(arc);
        }
        for (size_t slew = 0; slew < slews; ++slew) {
            for (size_t load = 0; load < loads; ++load) {
                std::string id = point(number, slew, load);
                auto [start, ramp, stop, step] = transient(settings, slew, load);
                double input_rise = (start + settings.delay_point * ramp) * 1e-9;
                double input_fall = input_rise;
                double window = (stop - start) * 1e-9;
                // Supply charge per edge, less leakage; shared evenly by the outputs the edge switches.
                double share = 1.0 / state.toggled.size();
                double drawn_rise = -value(id + "q1") * corner.vdd - leakage_nW * 1e-9 * window;
                double drawn_fall = -value(id + "q2") * corner.vdd - leakage_nW * 1e-9 * window;
                for (size_t index = 0; index < state.toggled.size(); ++index) {
                    auto &arc = result.arcs[first_arc + index];
                    std::string name = id + "o" + std::to_string(index);
                    double first = value(name + "m1") - input_rise, second = value(name + "m2") - input_fall;
                    double first_slew = std::fabs(value(name + "h1") - value(name + "l1"));
                    double second_slew = std::fabs(value(name + "h2") - value(name + "l2"));
                    // With a slow ramp and a light load a fast cell crosses before its input does, but
                    // never before the input starts to move.
                    double earliest = -settings.delay_point * ramp * 1e-9;
                    if (!(first > earliest && second > earliest))
                        throw std::runtime_error(cell.name + " at " + corner.name + ": " + arc.pin + " to " + arc.output +
                                                 " under " + when(arc.sides) + " has a delay of " + std::to_string(first * 1e12) +
                                                 " or " + std::to_string(second * 1e12) + " ps");
                    double load_energy = settings.loads[load] * 1e-12 * corner.vdd * corner.vdd;
                    double energy_first = drawn_rise * share - (arc.positive ? load_energy : 0);
                    double energy_second = drawn_fall * share - (arc.positive ? 0 : load_energy);
                    // Tables in ns and pJ.
                    (arc.positive ? arc.rise_delay : arc.fall_delay)[slew][load] = first * 1e9;
                    (arc.positive ? arc.fall_delay : arc.rise_delay)[slew][load] = second * 1e9;
                    (arc.positive ? arc.rise_slew : arc.fall_slew)[slew][load] = first_slew * 1e9;
                    (arc.positive ? arc.fall_slew : arc.rise_slew)[slew][load] = second_slew * 1e9;
                    (arc.positive ? arc.rise_energy : arc.fall_energy)[slew][load] = energy_first * 1e12;
                    (arc.positive ? arc.fall_energy : arc.rise_energy)[slew][load] = energy_second * 1e12;
                }
                if (static_cast<int>(slew) == settings.pin_slew && static_cast<int>(load) == settings.pin_load) {
                    auto &[rise, fall] = charge[state.pin];
                    rise = std::max(rise, -value(id + "p1") / corner.vdd * 1e12);
                    fall = std::max(fall, value(id + "p2") / corner.vdd * 1e12);
                }
            }
        }
    }
    result.capacitance = charge;
    return result;
}

const Leakage &worst_leakage(const std::vector<Leakage> &states) {
    if (states.empty())
        throw std::runtime_error("no leakage states");
    return *std::max_element(states.begin(), states.end(),
                             [](const Leakage &first, const Leakage &second) { return first.nW < second.nW; });
}

}  // namespace em12t::character
