#include "writer.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace em12t {

namespace {

std::string fixed(Coord value) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << um(value);
    return text.str();
}

std::string rectLine(const Rect &rect) {
    return "        RECT " + fixed(rect.x0) + " " + fixed(rect.y0) + " " + fixed(rect.x1) + " " + fixed(rect.y1) + " ;\n";
}

const char *directionName(Direction direction) {
    switch (direction) {
        case Direction::Input: return "INPUT";
        case Direction::Output: return "OUTPUT";
        default: return "INOUT";
    }
}

}  // namespace

std::string planJson(const Template &tech, const Cell &cell) {
    using nlohmann::ordered_json;
    ordered_json plan;
    plan["generated_by"] = "em12t-cellgen";
    plan["cell"] = cell.name;
    plan["kit"] = tech.kit;
    plan["units"] = "nm";
    plan["width"] = cell.width;
    plan["height"] = cell.height;
    plan["sites"] = cell.sites;
    plan["tap"] = cell.tap;
    plan["fill"] = cell.fill;
    plan["ports"] = cell.ports;
    if (cell.placement) {
        const Placement &placement = *cell.placement;
        ordered_json devices = ordered_json::array();
        for (size_t d = 0; d < placement.column.size(); ++d)
            devices.push_back({{"index", d}, {"column", placement.column[d]}, {"flipped", static_cast<bool>(placement.flipped[d])},
                               {"gate_track", placement.gateTrack[d]}});
        plan["placement"]["devices"] = devices;
        ordered_json columns = ordered_json::array();
        const std::vector<int> occupied = occupiedColumns(placement.column);
        for (size_t r = 0; r < occupied.size(); ++r)
            columns.push_back({{"column", occupied[r]}, {"x", placement.columnX.at(occupied[r])},
                               {"spares_before", std::count(placement.spares.begin(), placement.spares.end(), static_cast<int>(r))}});
        plan["placement"]["columns"] = columns;
        plan["placement"]["spares_after"] = std::count(placement.spares.begin(), placement.spares.end(), static_cast<int>(occupied.size()));
        ordered_json trunks = ordered_json::object();
        for (const auto &[net, track] : placement.trunk) trunks[net] = track;
        plan["placement"]["trunks"] = trunks;
        const StageReport &report = placement.report;
        plan["solver"] = {{"last_column", placement.lastColumn}, {"sites", placement.sites},
                          {"euler_bound", report.eulerBound}, {"least_width", report.leastWidth},
                          {"crossing_density", placement.crossingDensity}, {"total_span", placement.totalSpan},
                          {"tracks_used", placement.tracksUsed}, {"wire_length", placement.wireLength},
                          {"width_checks", report.widthChecks}, {"width_rlimit_used", report.widthRlimit},
                          {"width_rlimit", tech.widthRlimit}, {"objective_checks", report.objectiveChecks},
                          {"objective_rlimit_used", report.objectiveRlimit}, {"objective_rlimit", tech.objectiveRlimit},
                          {"objectives_undecided", report.undecided}, {"track_rlimit_used", report.trackRlimit},
                          {"track_rlimit", tech.trackRlimit}, {"seed", tech.solverSeed},
                          {"attempts", cell.attempts}, {"widened", cell.widened}, {"spares", cell.spares},
                          {"compacted_width", placement.width}, {"jumper_cost", cell.jumperCost}};
    }
    ordered_json pins = ordered_json::array();
    for (const Pin &pin : cell.pins) {
        auto points = [&](const std::vector<Node> &nodes) {
            ordered_json list = ordered_json::array();
            for (const Node &node : nodes)
                list.push_back({cell.gridX.empty() ? tech.halfColumnX(node.half) : cell.gridX.at(node.half), tech.trackY(node.track)});
            return list;
        };
        pins.push_back({{"name", pin.name}, {"direction", directionName(pin.direction)}, {"access", points(pin.access)},
                        {"mcon", points(pin.mcon)}, {"via1", points(pin.via1)}});
    }
    plan["pins"] = pins;
    ordered_json layers = ordered_json::object();
    for (const auto &[name, pair] : tech.layers) layers[name] = {pair.first, pair.second};
    plan["layers"] = layers;
    ordered_json shapes = ordered_json::array();
    for (const Shape &shape : cell.shapes)
        shapes.push_back({{"layer", shape.layer}, {"net", shape.net}, {"rect", {shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1}}});
    plan["shapes"] = shapes;
    ordered_json labels = ordered_json::array();
    for (const Label &label : cell.labels)
        labels.push_back({{"layer", label.layer}, {"text", label.text}, {"x", label.x}, {"y", label.y}});
    plan["labels"] = labels;
    return plan.dump(1) + "\n";
}

std::string cellLef(const Template &tech, const Cell &cell) {
    std::ostringstream lef;
    lef << "# Generated by em12t-cellgen from tech/em12t.toml" << (cell.tap || cell.fill ? "" : " and cells/" + cell.name + ".spice")
        << "; make views copies it to lef/.\n";
    lef << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    lef << "MACRO " << cell.name << "\n";
    lef << "  CLASS " << (cell.tap ? "CORE WELLTAP" : cell.fill ? "CORE SPACER" : "CORE") << " ;\n";
    lef << "  FOREIGN " << cell.name << " ;\n";
    lef << "  ORIGIN 0.000 0.000 ;\n";
    lef << "  SIZE " << fixed(cell.width) << " BY " << fixed(cell.height) << " ;\n";
    lef << "  SYMMETRY X Y ;\n";
    lef << "  SITE " << tech.site << " ;\n";

    std::map<std::string, const Pin *> pinByName;
    for (const Pin &pin : cell.pins) pinByName[pin.name] = &pin;
    std::set<std::string> pinNets;
    // Every mcon is written, so that a block router keeps ct.2 from the cell's own contacts.
    auto cuts = [&](const std::string &net) {
        std::vector<Rect> rects;
        for (const Shape &shape : cell.shapes)
            if (shape.layer == "mcon" && shape.net == net) rects.push_back(shape.rect);
        if (rects.empty()) return;
        lef << "      LAYER mcon ;\n";
        for (const Rect &rect : rects) lef << rectLine(rect);
    };
    for (const auto &[name, pin] : pinByName) {
        lef << "  PIN " << name << "\n";
        lef << "    DIRECTION " << directionName(pin->direction) << " ;\n";
        const char *use = pin->direction == Direction::Power ? "POWER" : pin->direction == Direction::Ground ? "GROUND" : "SIGNAL";
        lef << "    USE " << use << " ;\n";
        if (name == "VGND" || name == "VPWR") lef << "    SHAPE ABUTMENT ;\n";
        lef << "    PORT\n";
        if (name == "VGND" || name == "VPWR") {
            lef << "      LAYER met1 ;\n";
            for (const Shape &shape : cell.shapes)
                if (shape.layer == "met1" && shape.net == name) lef << rectLine(shape.rect);
            cuts(name);
        } else if (name == "VPB") {
            lef << "      LAYER nwell ;\n";
            for (const Shape &shape : cell.shapes)
                if (shape.layer == "nwell") lef << rectLine(shape.rect);
        } else if (name == "VNB") {
            lef << "      LAYER pwell ;\n";
            lef << rectLine({0, 0, cell.width, tech.nwellBottom});
        } else {
            lef << "      LAYER li1 ;\n";
            for (const Shape &shape : cell.shapes)
                if (shape.layer == "li1" && shape.net == name) lef << rectLine(shape.rect);
            std::vector<Rect> jumpers;
            for (const Shape &shape : cell.shapes)
                if (shape.layer == "met1" && shape.net == name) jumpers.push_back(shape.rect);
            if (!jumpers.empty()) {
                lef << "      LAYER met1 ;\n";
                for (const Rect &rect : mergeRects(jumpers)) lef << rectLine(rect);
            }
            cuts(name);
            pinNets.insert(name);
        }
        lef << "    END\n";
        lef << "  END " << name << "\n";
    }

    // Supply li1 and inner nets are obstructions, as in the kit's own abstracts.
    std::map<std::string, std::vector<Rect>> obstructions;
    for (const Shape &shape : cell.shapes) {
        bool inner = !pinNets.count(shape.net) && shape.net != "VGND" && shape.net != "VPWR";
        if (shape.layer == "li1" && !pinNets.count(shape.net)) obstructions["li1"].push_back(shape.rect);
        if (shape.layer == "met1" && inner) obstructions["met1"].push_back(shape.rect);
        if (shape.layer == "mcon" && inner) obstructions["mcon"].push_back(shape.rect);
    }
    if (!obstructions.empty()) {
        lef << "  OBS\n";
        for (const auto &[layer, rects] : obstructions) {
            lef << "      LAYER " << layer << " ;\n";
            for (const Rect &rect : layer == "mcon" ? rects : mergeRects(rects)) lef << rectLine(rect);
        }
        lef << "  END\n";
    }
    lef << "END " << cell.name << "\n\nEND LIBRARY\n";
    return lef.str();
}

std::string siteLef(const Template &tech) {
    std::ostringstream lef;
    lef << "# Generated by em12t-cellgen from tech/em12t.toml; make views copies it to lef/.\n";
    lef << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    lef << "SITE " << tech.site << "\n";
    lef << "  CLASS CORE ;\n";
    lef << "  SYMMETRY Y ;\n";
    lef << "  SIZE " << fixed(tech.siteWidth) << " BY " << fixed(tech.rowHeight) << " ;\n";
    lef << "END " << tech.site << "\n\nEND LIBRARY\n";
    return lef.str();
}

void writeFile(const std::string &path, const std::string &content) {
    std::filesystem::path target(path);
    if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
    std::string temporary = path + ".partial";
    {
        std::ofstream file(temporary, std::ios::binary);
        if (!file) throw std::runtime_error("cannot write " + temporary);
        file << content;
        if (!file) throw std::runtime_error("cannot write " + temporary);
    }
    std::filesystem::rename(temporary, target);
}

}  // namespace em12t
