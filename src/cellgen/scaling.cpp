#include <chrono>
#include <iomanip>
#include <iostream>
#include <string>
#include <vector>

#include "netlist.h"
#include "placer.h"
#include "template.h"

namespace {

int usage() {
    std::cerr << "usage: em12t-scaling [--tech FILE] CIRCUIT.spice ...\n";
    return 2;
}

}  // namespace

int main(int argc, char **argv) {
    std::string techPath = "tech/em12t.toml";
    std::vector<std::string> schematics;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--tech" && i + 1 < argc) techPath = argv[++i];
        else if (!argument.empty() && argument[0] == '-') return usage();
        else schematics.push_back(argument);
    }
    if (schematics.empty()) return usage();

    try {
        em12t::Template tech = em12t::loadTemplate(techPath);
        std::cout << "rlimits: width " << tech.widthRlimit << ", objectives " << tech.objectiveRlimit << ", track "
                  << tech.trackRlimit << "; seed " << tech.solverSeed << "\n";
        std::cout << std::left << std::setw(14) << "circuit" << std::right << std::setw(8) << "devices" << std::setw(6)
                  << "euler" << std::setw(6) << "least" << std::setw(12) << "proof" << std::setw(8) << "checks"
                  << std::setw(8) << "density" << std::setw(6) << "span" << std::setw(11) << "width rl" << std::setw(14)
                  << "objective rl" << std::setw(11) << "track rl" << std::setw(9) << "wall ms" << std::setw(12) << "placements" << "  objectives\n";
        for (const std::string &path : schematics) {
            em12t::Subcircuit circuit = em12t::foldFingers(em12t::readNetlist(path, tech.nfet, tech.pfet));
            auto start = std::chrono::steady_clock::now();
            std::string why;
            auto placement = em12t::place(tech, circuit, {}, why);
            auto wall = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count();
            if (!placement) {
                std::cerr << "em12t-scaling: " << circuit.name << ": " << why << "\n";
                return 1;
            }
            const em12t::StageReport &report = placement->report;
            // Placements at the least width, mirror images apart, counted up to a fixed number
            const int countLimit = 500;
            int placements = static_cast<int>(em12t::enumeratePlacements(tech, circuit, report.leastWidth, countLimit).size());
            std::string counted = std::to_string(placements) + (placements == countLimit ? "+" : "");
            std::string proof = report.provenBelow ? "unsat at " + std::to_string(report.leastWidth - 1) : "bound met";
            std::cout << std::left << std::setw(14) << circuit.name << std::right << std::setw(8) << circuit.devices.size()
                      << std::setw(6) << report.eulerBound << std::setw(6) << report.leastWidth << std::setw(12) << proof
                      << std::setw(8) << report.widthChecks + report.objectiveChecks << std::setw(8)
                      << placement->crossingDensity << std::setw(6) << placement->totalSpan << std::setw(11)
                      << report.widthRlimit << std::setw(14) << report.objectiveRlimit << std::setw(11) << report.trackRlimit
                      << std::setw(9) << std::fixed << std::setprecision(0) << wall << std::setw(12) << counted << "  "
                      << (report.undecided.empty() ? "least" : "open at " + report.undecided) << std::endl;
        }
    } catch (const std::exception &error) {
        std::cerr << "em12t-scaling: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
