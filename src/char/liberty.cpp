#include "char.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace em12t::character {

namespace {

std::string format(double value) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(6) << value;
    return out.str();
}

// Leakage spans from picowatts to femtowatts, so it keeps six significant digits.
std::string significant(double value) {
    std::ostringstream out;
    out << std::setprecision(6) << value;
    return out.str();
}

std::string row(const std::vector<double> &values) {
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + format(value);
    return text;
}

void table(std::ostringstream &out, const std::string &group, const std::string &name, const Table &values,
           const Settings &settings, const std::string &indent) {
    out << indent << group << " (\"" << name << "\") {\n"
        << indent << "    index_1 (\"" << row(settings.slews) << "\");\n"
        << indent << "    index_2 (\"" << row(settings.loads) << "\");\n"
        << indent << "    values (";
    for (size_t slew = 0; slew < values.size(); ++slew)
        out << (slew ? ", \\\n" + indent + "            " : "") << "\"" << row(values[slew]) << "\"";
    out << ");\n" << indent << "}\n";
}

const char *sense(const Arc &arc) {
    return arc.positive ? "positive_unate" : "negative_unate";
}

}  // namespace

std::string liberty(const std::vector<Characterised> &cells, const Corner &corner, const Settings &settings,
                    const std::string &library) {
    std::ostringstream out;
    out << "/* Written by em12t-char from the extracted netlists; do not edit. */\n"
        << "library (\"" << library << "\") {\n"
        << "    technology (\"cmos\");\n"
        << "    delay_model : \"table_lookup\";\n"
        << "    time_unit : \"1ns\";\n"
        << "    voltage_unit : \"1V\";\n"
        << "    current_unit : \"1mA\";\n"
        << "    pulling_resistance_unit : \"1kohm\";\n"
        << "    leakage_power_unit : \"1nW\";\n"
        << "    capacitive_load_unit (1, \"pf\");\n"
        << "    nom_process : 1;\n"
        << "    nom_temperature : " << corner.temp << ";\n"
        << "    nom_voltage : " << corner.vdd << ";\n"
        << "    operating_conditions (\"" << corner.name << "\") {\n"
        << "        process : 1;\n"
        << "        temperature : " << corner.temp << ";\n"
        << "        voltage : " << corner.vdd << ";\n"
        << "    }\n"
        << "    default_operating_conditions : \"" << corner.name << "\";\n"
        << "    voltage_map (\"VPWR\", " << corner.vdd << ");\n"
        << "    voltage_map (\"VPB\", " << corner.vdd << ");\n"
        << "    voltage_map (\"VGND\", 0);\n"
        << "    voltage_map (\"VNB\", 0);\n";
    int delay = static_cast<int>(std::lround(settings.delay_point * 100));
    int low = static_cast<int>(std::lround(settings.slew_low * 100));
    int high = static_cast<int>(std::lround(settings.slew_high * 100));
    for (const char *edge : {"rise", "fall"})
        out << "    input_threshold_pct_" << edge << " : " << delay << ";\n"
            << "    output_threshold_pct_" << edge << " : " << delay << ";\n"
            << "    slew_lower_threshold_pct_" << edge << " : " << low << ";\n"
            << "    slew_upper_threshold_pct_" << edge << " : " << high << ";\n";
    out << "    slew_derate_from_library : 1;\n"
        << "    default_max_transition : " << format(settings.slews.back()) << ";\n"
        << "    lu_table_template (\"delay_7x7\") {\n"
        << "        variable_1 : input_net_transition;\n"
        << "        variable_2 : total_output_net_capacitance;\n"
        << "        index_1 (\"" << row(settings.slews) << "\");\n"
        << "        index_2 (\"" << row(settings.loads) << "\");\n"
        << "    }\n"
        << "    power_lut_template (\"energy_7x7\") {\n"
        << "        variable_1 : input_transition_time;\n"
        << "        variable_2 : total_output_net_capacitance;\n"
        << "        index_1 (\"" << row(settings.slews) << "\");\n"
        << "        index_2 (\"" << row(settings.loads) << "\");\n"
        << "    }\n";

    auto sorted = cells;
    std::sort(sorted.begin(), sorted.end(), [](const auto &a, const auto &b) { return a.cell.name < b.cell.name; });
    for (const auto &entry : sorted) {
        const auto &cell = entry.cell;
        out << "    cell (\"" << cell.name << "\") {\n"
            << "        area : " << format(cell.area) << ";\n"
            << "        cell_leakage_power : " << significant(worst_leakage(entry.leakage).nW) << ";\n";
        // A cell with no inputs has one state, which cell_leakage_power holds.
        for (const auto &state : cell.inputs.empty() ? std::vector<Leakage>{} : entry.leakage)
            out << "        leakage_power () {\n"
                << "            when : \"" << when(state.inputs) << "\";\n"
                << "            value : " << significant(state.nW) << ";\n"
                << "        }\n";
        out << "        pg_pin (\"VGND\") {\n            pg_type : primary_ground;\n            voltage_name : \"VGND\";\n        }\n"
            << "        pg_pin (\"VNB\") {\n            pg_type : pwell;\n            physical_connection : device_layer;\n"
               "            voltage_name : \"VNB\";\n        }\n"
            << "        pg_pin (\"VPB\") {\n            pg_type : nwell;\n            physical_connection : device_layer;\n"
               "            voltage_name : \"VPB\";\n        }\n"
            << "        pg_pin (\"VPWR\") {\n            pg_type : primary_power;\n            voltage_name : \"VPWR\";\n        }\n";
        for (const auto &pin : cell.inputs) {
            auto [rise, fall] = entry.capacitance.at(pin);
            out << "        pin (\"" << pin << "\") {\n"
                << "            direction : input;\n"
                << "            related_power_pin : \"VPWR\";\n"
                << "            related_ground_pin : \"VGND\";\n"
                << "            capacitance : " << format(std::max(rise, fall)) << ";\n"
                << "            rise_capacitance : " << format(rise) << ";\n"
                << "            fall_capacitance : " << format(fall) << ";\n"
                << "        }\n";
        }
        for (const auto &[output, function] : cell.outputs) {
            out << "        pin (\"" << output << "\") {\n"
                << "            direction : output;\n"
                << "            function : \"" << function.text() << "\";\n"
                << "            related_power_pin : \"VPWR\";\n"
                << "            related_ground_pin : \"VGND\";\n"
                << "            max_capacitance : " << format(settings.loads.back()) << ";\n";
            for (const auto &arc : entry.arcs) {
                if (arc.output != output)
                    continue;
                out << "            internal_power () {\n"
                    << "                related_pin : \"" << arc.pin << "\";\n";
                if (arc.conditional)
                    out << "                when : \"" << when(arc.sides) << "\";\n";
                table(out, "rise_power", "energy_7x7", arc.rise_energy, settings, "                ");
                table(out, "fall_power", "energy_7x7", arc.fall_energy, settings, "                ");
                out << "            }\n";
            }
            for (const auto &arc : entry.arcs) {
                if (arc.output != output)
                    continue;
                out << "            timing () {\n"
                    << "                related_pin : \"" << arc.pin << "\";\n"
                    << "                timing_sense : " << sense(arc) << ";\n"
                    << "                timing_type : combinational;\n";
                if (arc.conditional)
                    out << "                when : \"" << when(arc.sides) << "\";\n"
                        << "                sdf_cond : \"" << when(arc.sides) << "\";\n";
                table(out, "cell_rise", "delay_7x7", arc.rise_delay, settings, "                ");
                table(out, "rise_transition", "delay_7x7", arc.rise_slew, settings, "                ");
                table(out, "cell_fall", "delay_7x7", arc.fall_delay, settings, "                ");
                table(out, "fall_transition", "delay_7x7", arc.fall_slew, settings, "                ");
                out << "            }\n";
            }
            out << "        }\n";
        }
        out << "    }\n";
    }
    out << "}\n";
    return out.str();
}

// VERILOG
std::string verilog(const std::string &functional, const Characterised &entry, const Settings &settings) {
    auto end = functional.rfind("endmodule");
    if (end == std::string::npos)
        throw std::runtime_error(entry.cell.name + ": the functional model has no endmodule");
    if (functional.find("specify") != std::string::npos)
        throw std::runtime_error(entry.cell.name + ": the functional model already has a specify block");
    std::ostringstream out;
    out << std::fixed << std::setprecision(4);
    if (entry.arcs.empty()) {
        std::string text = functional.substr(0, end);
        while (!text.empty() && text.back() == '\n')
            text.pop_back();
        return "// Written by em12t-char: the functional model, which has no timing arc; do not edit.\n"
               "`timescale 1ns / 1ps\n" + text + "\n\nendmodule\n";
    }
    out << "\n    // Delays in ns from the " << entry.corner.name << " tables at "
        << settings.slews[settings.specify_slew] << " ns and " << settings.loads[settings.specify_load] << " pF.\n"
        << "    specify\n";
    for (const auto &arc : entry.arcs) {
        double rise = arc.rise_delay[settings.specify_slew][settings.specify_load];
        double fall = arc.fall_delay[settings.specify_slew][settings.specify_load];
        std::string condition;
        if (arc.conditional) {
            for (const auto &[pin, high] : arc.sides)
                condition += (condition.empty() ? "" : " && ") + pin + " == 1'b" + (high ? "1" : "0");
            condition = "if (" + condition + ") ";
        }
        out << "        " << condition << "(" << arc.pin << (arc.positive ? " +=> " : " -=> ") << arc.output
            << ") = (" << rise << ", " << fall << ");\n";
    }
    out << "    endspecify\n";
    std::string text = functional.substr(0, end);
    while (!text.empty() && text.back() == '\n')
        text.pop_back();
    return "// Written by em12t-char: the functional model with delays; do not edit.\n`timescale 1ns / 1ps\n" + text +
           "\n" + out.str() +
           "\nendmodule\n";
}

}  // namespace em12t::character
