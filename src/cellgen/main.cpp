#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "cell.h"
#include "netlist.h"
#include "template.h"
#include "writer.h"

namespace {

int usage() {
    std::cerr << "usage: em12t-cellgen [--tech FILE] [--out DIR] [--site] [--tap NAME] [--fill NAME:SITES]... [CELL.spice ...]\n";
    return 2;
}

}  // namespace

int main(int argc, char **argv) {
    std::string techPath = "tech/em12t.toml", out = "build", tapName;
    bool site = false;
    std::vector<std::string> schematics;
    std::vector<std::pair<std::string, int>> fills;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--tech" && i + 1 < argc) techPath = argv[++i];
        else if (argument == "--out" && i + 1 < argc) out = argv[++i];
        else if (argument == "--tap" && i + 1 < argc) tapName = argv[++i];
        else if (argument == "--site") site = true;
        else if (argument == "--fill" && i + 1 < argc) {
            std::string value = argv[++i];
            auto colon = value.find(':');
            if (colon == std::string::npos || colon == 0) return usage();
            char *end = nullptr;
            long sites = std::strtol(value.c_str() + colon + 1, &end, 10);
            if (*end != '\0' || sites < 1 || end == value.c_str() + colon + 1) return usage();
            fills.emplace_back(value.substr(0, colon), static_cast<int>(sites));
        }
        else if (!argument.empty() && argument[0] == '-') return usage();
        else schematics.push_back(argument);
    }
    if (!site && tapName.empty() && fills.empty() && schematics.empty()) return usage();

    try {
        em12t::Template tech = em12t::loadTemplate(techPath);

        // GENERATE EVERYTHING BEFORE WRITING ANYTHING
        std::vector<std::pair<std::string, std::string>> files;
        if (site) files.push_back({out + "/lef/" + tech.site + ".lef", em12t::siteLef(tech)});
        std::vector<em12t::Cell> cells;
        if (!tapName.empty()) cells.push_back(em12t::drawTapCell(tech, tapName));
        for (const auto &[name, sites] : fills) cells.push_back(em12t::drawFillCell(tech, name, sites));
        for (const std::string &path : schematics) {
            em12t::Subcircuit circuit = em12t::readNetlist(path, tech.nfet, tech.pfet);
            cells.push_back(em12t::generateCell(tech, circuit));
        }
        for (const em12t::Cell &cell : cells) {
            files.push_back({out + "/cells/" + cell.name + ".json", em12t::planJson(tech, cell)});
            files.push_back({out + "/lef/" + cell.name + ".lef", em12t::cellLef(tech, cell)});
        }
        for (const auto &[path, content] : files) em12t::writeFile(path, content);

        // SUMMARY
        for (const em12t::Cell &cell : cells) {
            std::cout << cell.name << ": " << cell.sites << " sites (" << em12t::um(cell.width) << " um)";
            if (cell.placement) {
                const em12t::Placement &placement = *cell.placement;
                std::cout << ", density " << placement.crossingDensity << ", span " << placement.totalSpan << ", tracks used "
                          << placement.tracksUsed << ", wire length " << placement.wireLength << ", rlimit used "
                          << placement.report.widthRlimit << " + " << placement.report.objectiveRlimit << " + "
                          << placement.report.trackRlimit << ", placements " << cell.attempts << ", widened " << cell.widened;
                if (!placement.report.undecided.empty()) std::cout << ", undecided: " << placement.report.undecided;
            }
            for (const em12t::Pin &pin : cell.pins)
                if (!pin.access.empty()) std::cout << ", " << pin.name << " " << pin.access.size() << " points";
            std::cout << "\n";
        }
    } catch (const std::exception &error) {
        std::cerr << "em12t-cellgen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
