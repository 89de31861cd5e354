#include "placer.h"

#include <algorithm>
#include <set>

#include <z3++.h>

namespace em12t {

bool isSupply(const std::string &net) {
    return net == "VGND" || net == "VPWR" || net == "VNB" || net == "VPB";
}

namespace {

z3::expr absolute(const z3::expr &value) { return z3::ite(value >= 0, value, -value); }

}  // namespace

std::optional<Placement> place(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request,
                               std::string &why) {
    const auto &devices = circuit.devices;
    const int count = static_cast<int>(devices.size());
    if (count == 0) {
        why = "no devices";
        return std::nullopt;
    }

    // NET NUMBERS
    std::map<std::string, int> netIndex;
    std::vector<std::string> netNames;
    auto index = [&](const std::string &net) {
        auto found = netIndex.find(net);
        if (found != netIndex.end()) return found->second;
        netIndex[net] = static_cast<int>(netNames.size());
        netNames.push_back(net);
        return netIndex[net];
    };
    for (const Device &device : devices) {
        index(device.drain);
        index(device.gate);
        index(device.source);
    }

    z3::set_param("smt.random_seed", static_cast<int>(tech.solverSeed));
    z3::set_param("sat.random_seed", static_cast<int>(tech.solverSeed));
    z3::context context;
    z3::optimize optimize(context);
    z3::params parameters(context);
    parameters.set("rlimit", tech.solverRlimit);
    optimize.set(parameters);

    int perRow[2] = {0, 0};
    for (const Device &device : devices) ++perRow[device.row == Row::P];
    const int span = (tech.diffBreakColumns + 1) * std::max(perRow[0], perRow[1]) + std::max(0, request.minLastColumn);

    // PLACEMENT VARIABLES
    std::vector<z3::expr> column, flipped, high;
    for (int d = 0; d < count; ++d) {
        column.push_back(context.int_const(("column_" + std::to_string(d)).c_str()));
        flipped.push_back(context.bool_const(("flipped_" + std::to_string(d)).c_str()));
        high.push_back(context.bool_const(("high_contact_" + std::to_string(d)).c_str()));
        optimize.add(column[d] >= 1 && column[d] <= span);
    }
    auto leftOf = [&](int d) {
        return z3::ite(flipped[d], context.int_val(index(devices[d].drain)), context.int_val(index(devices[d].source)));
    };
    auto rightOf = [&](int d) {
        return z3::ite(flipped[d], context.int_val(index(devices[d].source)), context.int_val(index(devices[d].drain)));
    };
    z3::expr lastColumn = context.int_const("last_column");
    z3::expr_vector reaches(context);
    for (int d = 0; d < count; ++d) {
        optimize.add(lastColumn >= column[d]);
        reaches.push_back(lastColumn == column[d]);
    }
    optimize.add(z3::mk_or(reaches));
    if (request.minLastColumn > 0) optimize.add(lastColumn >= request.minLastColumn);

    // ROWS: SHARED DIFFUSION OR A BREAK OF TWO EMPTY COLUMNS
    for (int d = 0; d < count; ++d) {
        for (int e = d + 1; e < count; ++e) {
            if (devices[d].row != devices[e].row) {
                // Straight poly only: a P and an N device share a column when their gates match.
                if (devices[d].gate != devices[e].gate) optimize.add(column[d] != column[e]);
                continue;
            }
            optimize.add(column[d] != column[e]);
            bool sameWidth = devices[d].width == devices[e].width;
            z3::expr dThenE = column[e] == column[d] + 1;
            z3::expr eThenD = column[d] == column[e] + 1;
            if (sameWidth) {
                optimize.add(z3::implies(dThenE, rightOf(d) == leftOf(e)));
                optimize.add(z3::implies(eThenD, rightOf(e) == leftOf(d)));
            } else {
                optimize.add(!dThenE && !eThenD);
            }
            // Two same-row devices a short gap apart need the columns between them filled.
            for (int gap = 2; gap <= tech.diffBreakColumns; ++gap) {
                for (auto [from, to] : {std::pair<int, int>{d, e}, std::pair<int, int>{e, d}}) {
                    z3::expr_vector filled(context);
                    for (int f = 0; f < count; ++f)
                        if (f != d && f != e && devices[f].row == devices[d].row)
                            filled.push_back(column[f] > column[from] && column[f] < column[to]);
                    z3::expr between = filled.empty() ? context.bool_val(false) : z3::mk_or(filled);
                    optimize.add(z3::implies(column[to] - column[from] == gap, between));
                }
            }
        }
    }

    // POLY CONTACTS: ONE PER COLUMN, STAGGERED BETWEEN NEIGHBOURS
    for (int d = 0; d < count; ++d) {
        for (int e = d + 1; e < count; ++e) {
            optimize.add(z3::implies(column[d] == column[e], high[d] == high[e]));
            optimize.add(z3::implies(column[e] - column[d] == 1 || column[d] - column[e] == 1, high[d] != high[e]));
        }
    }

    // FIXED VALUES FOR TESTS AND EXCLUDED PLACEMENTS
    for (const auto &[device, value] : request.fixedColumn) optimize.add(column.at(device) == value);
    for (const auto &[device, track] : request.fixedGateTrack) {
        if (track == tech.highBandTrack) optimize.add(high.at(device));
        else if (track == tech.lowBandTrack) optimize.add(!high.at(device));
        else {
            why = "gate contact track " + std::to_string(track) + " is not in the band";
            return std::nullopt;
        }
    }
    for (const auto &previous : request.excluded) {
        z3::expr_vector same(context);
        for (int d = 0; d < count && d < static_cast<int>(previous.size()); ++d) same.push_back(column[d] == previous[d]);
        optimize.add(!z3::mk_and(same));
    }

    // TRACK ASSIGNMENT: ONE TRUNK PER NET, NO TWO OVERLAPPING TRUNKS ON ONE TRACK
    const int big = 4 * span + 8;
    const int nTrack = tech.firstSignalTrack;
    const int pTrack = tech.lastSignalTrack - 1;
    std::vector<int> trunkNets;
    for (int n = 0; n < static_cast<int>(netNames.size()); ++n)
        if (!isSupply(netNames[n])) trunkNets.push_back(n);
    std::map<int, z3::expr> low, highEnd, trunk;
    z3::expr_vector lengths(context);
    for (int n : trunkNets) {
        std::string name = netNames[n];
        low.emplace(n, context.int_const(("low_" + name).c_str()));
        highEnd.emplace(n, context.int_const(("high_" + name).c_str()));
        trunk.emplace(n, context.int_const(("trunk_" + name).c_str()));
        optimize.add(trunk.at(n) >= tech.firstSignalTrack && trunk.at(n) <= tech.lastSignalTrack);
        optimize.add(low.at(n) >= 0 && highEnd.at(n) <= big && low.at(n) <= highEnd.at(n));
        z3::expr netValue = context.int_val(n);
        for (int d = 0; d < count; ++d) {
            int diffusionTrack = devices[d].row == Row::N ? nTrack : pTrack;
            z3::expr left = 2 * column[d], right = 2 * column[d] + 2, gate = 2 * column[d] + 1;
            z3::expr onLeft = leftOf(d) == netValue, onRight = rightOf(d) == netValue;
            optimize.add(z3::implies(onLeft, low.at(n) <= left && highEnd.at(n) >= left));
            optimize.add(z3::implies(onRight, low.at(n) <= right && highEnd.at(n) >= right));
            z3::expr stub = absolute(trunk.at(n) - diffusionTrack);
            lengths.push_back(z3::ite(onLeft, stub, context.int_val(0)));
            lengths.push_back(z3::ite(onRight, stub, context.int_val(0)));
            if (devices[d].gate == name) {
                optimize.add(low.at(n) <= gate && highEnd.at(n) >= gate);
                z3::expr contactTrack = z3::ite(high[d], context.int_val(tech.highBandTrack), context.int_val(tech.lowBandTrack));
                lengths.push_back(absolute(trunk.at(n) - contactTrack));
            }
        }
        lengths.push_back(highEnd.at(n) - low.at(n));
    }
    for (size_t i = 0; i < trunkNets.size(); ++i) {
        for (size_t j = i + 1; j < trunkNets.size(); ++j) {
            int n = trunkNets[i], m = trunkNets[j];
            z3::expr overlap = highEnd.at(n) > low.at(n) && highEnd.at(m) > low.at(m) &&
                               low.at(n) <= highEnd.at(m) + 1 && low.at(m) <= highEnd.at(n) + 1;
            optimize.add(z3::implies(overlap, trunk.at(n) != trunk.at(m)));
        }
    }
    z3::expr_vector used(context);
    for (int track = tech.firstSignalTrack; track <= tech.lastSignalTrack; ++track) {
        z3::expr_vector here(context);
        for (int n : trunkNets) here.push_back(highEnd.at(n) > low.at(n) && trunk.at(n) == track);
        used.push_back(z3::ite(here.empty() ? context.bool_val(false) : z3::mk_or(here), context.int_val(1), context.int_val(0)));
    }

    // OBJECTIVES IN ORDER
    auto widthHandle = optimize.minimize(lastColumn);
    auto tracksHandle = optimize.minimize(z3::sum(used));
    auto lengthHandle = optimize.minimize(lengths.empty() ? context.int_val(0) : z3::sum(lengths));

    z3::check_result result = optimize.check();
    Placement placement;
    auto statistics = optimize.statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            placement.rlimitUsed = statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<unsigned long long>(statistics.double_value(i));
    if (result == z3::unsat) {
        why = "no placement satisfies the template's rules";
        return std::nullopt;
    }
    if (result == z3::unknown) {
        why = "the solver stopped at its rlimit of " + std::to_string(tech.solverRlimit);
        return std::nullopt;
    }

    z3::model model = optimize.get_model();
    auto value = [&](const z3::expr &expression) { return model.eval(expression, true).get_numeral_int(); };
    for (int d = 0; d < count; ++d) {
        placement.column.push_back(value(column[d]));
        placement.flipped.push_back(model.eval(flipped[d], true).is_true());
        placement.gateTrack.push_back(model.eval(high[d], true).is_true() ? tech.highBandTrack : tech.lowBandTrack);
    }
    for (int n : trunkNets)
        if (value(highEnd.at(n)) > value(low.at(n))) placement.trunk[netNames[n]] = value(trunk.at(n));
    placement.lastColumn = value(lastColumn);
    placement.sites = placement.lastColumn + 2;
    placement.tracksUsed = value(optimize.upper(tracksHandle));
    placement.wireLength = value(optimize.upper(lengthHandle));
    (void)widthHandle;
    return placement;
}

}  // namespace em12t
