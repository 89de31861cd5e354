#include "cell.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace em12t {

namespace {

struct Chain {
    Row row;
    std::vector<int> devices;  // in column order
};

struct Contact {
    Row row;
    Coord x;
    std::string net;
    Coord width;
    bool end;                                     // at a diffusion's end, where licon.5a leaves licon.5c to the tracks
};

bool isRail(const std::string &net) { return net == "VGND" || net == "VPWR"; }

// Nets that must be reached outside one shared junction need a contact there.
int appearances(const Subcircuit &circuit, const std::string &net) {
    int count = 0;
    for (const Device &device : circuit.devices)
        count += (device.drain == net) + (device.source == net) + (device.gate == net);
    return count;
}

std::vector<Chain> chains(const Subcircuit &circuit, const Placement &placement, Row row) {
    std::vector<int> order;
    for (size_t d = 0; d < circuit.devices.size(); ++d)
        if (circuit.devices[d].row == row) order.push_back(static_cast<int>(d));
    std::sort(order.begin(), order.end(), [&](int a, int b) { return placement.column[a] < placement.column[b]; });
    std::vector<Chain> result;
    for (int d : order) {
        if (!result.empty() && placement.column[d] == placement.column[result.back().devices.back()] + 1)
            result.back().devices.push_back(d);
        else
            result.push_back({row, {d}});
    }
    return result;
}

void add(std::vector<Shape> &shapes, const std::string &layer, const Rect &rect, const std::string &net = "") {
    shapes.push_back({layer, net, rect});
}

// A rail of the given thickness centred on the VGND (low) or VPWR edge.
Rect rail(const Template &tech, Coord width, bool low, Coord thickness) {
    Coord y = low ? 0 : tech.rowHeight;
    return {0, y - thickness / 2, width, y + thickness / 2};
}

// met1 rails with their pins, labels and one mcon per site down to the li1 rails.
void drawRails(const Template &tech, Cell &cell) {
    for (bool low : {true, false}) {
        const std::string net = low ? "VGND" : "VPWR";
        Rect metal = rail(tech, cell.width, low, tech.railWidth);
        Coord y = low ? 0 : cell.height;
        add(cell.shapes, "met1", metal, net);
        add(cell.shapes, "met1_pin", metal, net);
        cell.labels.push_back({"met1_label", net, cell.width / 2, y});
        for (int site = 0; site < cell.sites; ++site)
            add(cell.shapes, "mcon", centred(tech.gateX(site), y, tech.rules.mconSize, tech.rules.mconSize), net);
    }
}

Cell startCell(const Template &tech, const Subcircuit &circuit, const Placement &placement) {
    Cell cell;
    cell.name = circuit.name;
    cell.sites = placement.sites;
    cell.width = tech.siteWidth * placement.sites;
    cell.height = tech.rowHeight;
    cell.ports = circuit.ports;
    cell.placement = placement;
    return cell;
}

Router railRouter(const Template &tech, Coord width, const std::vector<Coord> &lines) {
    Router router(tech, width, lines);
    router.addFixed("VGND", rail(tech, width, true, tech.liRailWidth));
    router.addFixed("VPWR", rail(tech, width, false, tech.liRailWidth));
    router.addMetal("VGND", rail(tech, width, true, tech.railWidth));
    router.addMetal("VPWR", rail(tech, width, false, tech.railWidth));
    return router;
}

bool keepsLiSpacing(const Router &router, const std::string &stage, std::string &why, std::string &net) {
    auto clashes = router.conflicts();
    if (clashes.empty()) return true;
    why = stage + " li1 of " + clashes.front().first + " and " + clashes.front().second + " breaks li.3";
    net = clashes.front().first;
    return false;
}

// Gate centre to the centre of its diffusion contact, and that centre to the diffusion's end
Coord contactOffset(const Rules &rules) { return rules.polyWidth / 2 + rules.liconGateSpace + rules.liconSize / 2; }
Coord diffusionEnd(const Rules &rules) { return rules.liconSize / 2 + rules.liconDiffEnclosure; }

// One diffusion per chain and the junctions to contact. A junction between two gates is contacted
// halfway between them, on the 5 nm grid.
std::vector<Contact> drawDiffusion(const Template &tech, const Subcircuit &circuit, const Placement &placement, Cell &cell) {
    const Rules &rules = tech.rules;
    const auto &devices = circuit.devices;
    const auto &x = placement.columnX;
    const Coord offset = contactOffset(rules), end = diffusionEnd(rules);
    std::vector<Contact> contacts;
    for (Row row : {Row::N, Row::P}) {
        for (const Chain &chain : chains(circuit, placement, row)) {
            int first = placement.column[chain.devices.front()], last = placement.column[chain.devices.back()];
            Coord chainWidth = devices[chain.devices.front()].width;
            Rect diff{x[first] - offset - end, 0, x[last] + offset + end, 0};
            if (row == Row::N) {
                diff.y0 = tech.ndiffBottom;
                diff.y1 = tech.ndiffBottom + chainWidth;
            } else {
                diff.y0 = tech.pdiffTop - chainWidth;
                diff.y1 = tech.pdiffTop;
            }
            add(cell.shapes, "diff", diff);
            for (int position = first; position <= last + 1; ++position) {
                int left = position > first ? chain.devices[position - first - 1] : -1;
                int right = position <= last ? chain.devices[position - first] : -1;
                std::string net = right >= 0 ? placement.leftNet(devices[right], right) : placement.rightNet(devices[left], left);
                int here = (left >= 0) + (right >= 0);
                if (!isRail(net) && !circuit.isPort(net) && appearances(circuit, net) <= here) continue;
                Coord at = left < 0 ? x[position] - offset
                         : right < 0 ? x[position - 1] + offset
                                     : (x[position - 1] + x[position]) / 2 / 5 * 5;
                contacts.push_back({row, at, net, chainWidth, here == 1});
            }
        }
    }
    return contacts;
}

// Licons and their li1 strips
bool drawContacts(const Template &tech, const std::vector<Contact> &contacts, Cell &cell, Router &router, std::string &why) {
    const Rules &rules = tech.rules;
    const Coord half = rules.liconSize / 2, liHalf = rules.liWidth / 2;
    for (const Contact &contact : contacts) {
        Coord x = contact.x;
        Coord enclosure = contact.end ? rules.liconDiffEnclosureEnd : rules.liconDiffEnclosure;
        std::vector<int> tracks;
        if (contact.row == Row::N) {
            // N licons sit half a licon below their track so that the li.5 end stays off the next track.
            Coord top = tech.ndiffBottom + contact.width;
            for (int t = tech.firstSignalTrack; t < tech.lowBandTrack; ++t)
                if (tech.trackY(t) + enclosure <= top && tech.trackY(t) - rules.liconSize - enclosure >= tech.ndiffBottom)
                    tracks.push_back(t);
        } else {
            Coord bottom = tech.pdiffTop - contact.width;
            for (int t = tech.highBandTrack + 1; t <= tech.lastSignalTrack; ++t)
                if (tech.trackY(t) - enclosure >= bottom && tech.trackY(t) + rules.liconSize + enclosure <= tech.pdiffTop)
                    tracks.push_back(t);
        }
        if (tracks.empty()) {
            why = "diffusion of width " + std::to_string(um(contact.width)) + " holds no contact";
            return false;
        }
        const Coord shift = contact.row == Row::N ? -half : half;
        for (int t : tracks) add(cell.shapes, "licon", centred(x, tech.trackY(t) + shift, rules.liconSize, rules.liconSize), contact.net);

        Rect strip{x - liHalf, 0, x + liHalf, 0};
        if (contact.row == Row::N) {
            strip.y0 = contact.net == "VGND" ? -tech.liRailWidth / 2
                                              : tech.trackY(tracks.front()) - rules.liconSize - rules.liLiconEnclosureEnd;
            strip.y1 = tech.trackY(tracks.back()) + liHalf;
        } else {
            strip.y0 = tech.trackY(tracks.front()) - liHalf;
            strip.y1 = contact.net == "VPWR" ? cell.height + tech.liRailWidth / 2
                                              : tech.trackY(tracks.back()) + rules.liconSize + rules.liLiconEnclosureEnd;
        }
        router.addFixed(contact.net, strip);
    }
    return true;
}

// Poly, gate contacts and input pin reservations; true when any gate contact is drawn
// A column whose N and P gates differ is cut: each device gets its own poly and contact. A cut
// column's li1 pads stand upright, because a neighbour 0.48 um away has its pad on one of their tracks.
bool drawGates(const Template &tech, const Subcircuit &circuit, const Placement &placement, Cell &cell, Router &router) {
    const Rules &rules = tech.rules;
    const Coord half = rules.liconSize / 2, liHalf = rules.liWidth / 2;
    const auto &devices = circuit.devices;
    std::map<int, std::vector<int>> byColumn;
    for (size_t d = 0; d < devices.size(); ++d) byColumn[placement.column[d]].push_back(static_cast<int>(d));
    std::set<std::string> reserved;
    bool anyGateContact = false;
    for (const auto &[column, members] : byColumn) {
        std::vector<std::vector<int>> polys;
        for (int d : members) {
            auto same = std::find_if(polys.begin(), polys.end(), [&](const std::vector<int> &poly) { return devices[poly.front()].gate == devices[d].gate; });
            if (same == polys.end()) polys.push_back({d});
            else same->push_back(d);
        }
        Coord x = placement.columnX[column];
        for (const std::vector<int> &poly : polys) {
            bool hasN = false, hasP = false;
            for (int d : poly) (devices[d].row == Row::N ? hasN : hasP) = true;
            const std::string &gate = devices[poly.front()].gate;
            int track = placement.gateTrack[poly.front()];
            Coord y = tech.trackY(track);
            Rect head = centred(x, y, rules.liconSize + 2 * rules.liconPolyEnclosure, rules.liconSize + 2 * rules.liconPolyEnclosureEnd);
            Coord bottom = hasN ? tech.ndiffBottom - rules.polyEndcap : head.y0;
            Coord top = hasP ? tech.pdiffTop + rules.polyEndcap : head.y1;
            add(cell.shapes, "poly", {x - rules.polyWidth / 2, bottom, x + rules.polyWidth / 2, top}, gate);
            add(cell.shapes, "poly", head, gate);
            add(cell.shapes, "licon", centred(x, y, rules.liconSize, rules.liconSize), gate);
            anyGateContact = true;

            Coord padHalf = half + rules.liLiconEnclosureEnd;
            if (polys.size() == 1) router.addFixed(gate, {x - padHalf, y - liHalf, x + padHalf, y + liHalf});
            else router.addFixed(gate, {x - liHalf, y - padHalf, x + liHalf, y + padHalf});
            if (polys.size() == 1 && circuit.isPort(gate) && !reserved.count(gate)) {
                int line = router.lineAt(x);
                Rect pin = router.edgeRect({line, tech.lowBandTrack}, {line, tech.highBandTrack});
                if (router.legal(gate, pin)) {
                    router.addFixed(gate, pin);
                    reserved.insert(gate);
                }
            }
        }
    }
    return anyGateContact;
}

// Each input's li1 reaches over the band to a met2 track beside its gate, and the mcon landings
// there are kept clear of other nets' jumpers while the cell is routed, so that a pin boxed in by
// its neighbours' pads keeps its access (R29).
void reserveAccess(const Template &tech, const Subcircuit &circuit, const Placement &placement, Router &router) {
    std::set<std::string> reserved;
    for (size_t d = 0; d < circuit.devices.size(); ++d) {
        const std::string &gate = circuit.devices[d].gate;
        int column = placement.column[d];
        if (!circuit.isPort(gate) || reserved.count(gate) || isCutColumn(circuit, placement.column, column)) continue;
        Coord x = placement.columnX[column];
        int line = router.lineAt(x);
        if (router.onMetTwo(line)) continue;
        Coord left = (x - tech.met2Offset) / tech.met2Pitch * tech.met2Pitch + tech.met2Offset;
        std::vector<Coord> sides = {left, left + tech.met2Pitch};
        if (x - left > left + tech.met2Pitch - x) std::swap(sides[0], sides[1]);
        for (Coord side : sides) {
            int target = router.lineAt(side);
            if (target < 0) continue;
            Rect reach = hull(router.edgeRect({line, tech.lowBandTrack}, {line, tech.highBandTrack}),
                              router.edgeRect({target, tech.lowBandTrack}, {target, tech.highBandTrack}));
            if (!router.legal(gate, reach)) continue;
            router.addFixed(gate, reach);
            for (int t = tech.lowBandTrack; t <= tech.highBandTrack; ++t) router.addKeepout(gate, router.mconLanding({target, t}));
            reserved.insert(gate);
            break;
        }
    }
}

// Nets in name order; trunked nets route last in each pass.
std::optional<std::vector<std::string>> route(const Template &tech, const Placement &placement, int jumperCost, Router &router,
                                              std::string &why, std::string &net) {
    std::set<std::string> netSet;
    for (const Shape &shape : router.shapes()) netSet.insert(shape.net);
    std::vector<std::string> order(netSet.begin(), netSet.end());
    std::stable_sort(order.begin(), order.end(), [&](const std::string &a, const std::string &b) {
        return placement.trunk.count(a) < placement.trunk.count(b);
    });
    if (!router.routeNets(order, placement.trunk, jumperCost, tech.routingPasses, why)) {
        net = router.failedNet();
        return std::nullopt;
    }
    for (const std::string &net : order) router.fillGaps(net);
    return order;
}

// Pin growth, directions and access points
bool addPins(const Template &tech, const Subcircuit &circuit, const std::vector<std::string> &order, Router &router,
             Cell &cell, std::string &why, std::string &failedNet) {
    std::vector<std::string> signalPins;
    for (const std::string &port : circuit.ports)
        if (!isSupply(port)) signalPins.push_back(port);
    router.clearKeepouts();
    router.growPins(signalPins, 2 * tech.trackPitch);
    for (const std::string &net : order) router.fillGaps(net);
    // Where li1 cannot reach a third met2 track, a landing on the pin lets a via1 reach it (R29).
    for (const std::string &pin : signalPins)
        while (static_cast<int>(router.accessPoints(pin).size()) < tech.pinMinPoints && router.addPinLanding(pin)) {
        }
    if (!keepsLiSpacing(router, "routed", why, failedNet)) return false;

    for (const std::string &port : circuit.ports) {
        Pin pin;
        pin.name = port;
        if (port == "VGND" || port == "VNB") pin.direction = Direction::Ground;
        else if (port == "VPWR" || port == "VPB") pin.direction = Direction::Power;
        else {
            // A transmission gate's input reaches a drain too, so a pin on any gate is an input.
            bool gates = false;
            for (const Device &device : circuit.devices) gates = gates || device.gate == port;
            pin.direction = gates ? Direction::Input : Direction::Output;
            pin.mcon = router.mconPoints(port);
            pin.via1 = router.via1Points(port);
            pin.access = router.accessPoints(port);

            // The label sits on an mcon point where there is one, else on any grid node of the pin's li1.
            std::vector<Node> nodes = pin.mcon.empty() ? router.liNodes(port) : pin.mcon;
            if (nodes.empty()) {
                why = "pin " + port + " is not on the li1 grid";
                failedNet = port;
                return false;
            }
            pin.label = nodes[nodes.size() / 2];
            if (static_cast<int>(pin.access.size()) < tech.pinMinPoints) {
                why = "pin " + port + " has " + std::to_string(pin.access.size()) + " access points";
                failedNet = port;
                return false;
            }
        }
        cell.pins.push_back(pin);
    }
    return true;
}

void drawLi(const std::vector<std::string> &order, const Router &router, Cell &cell) {
    for (const std::string &net : order)
        for (const Rect &rect : mergeRects(router.netRects(net))) add(cell.shapes, "li1", rect, net);
    for (const Jumper &jumper : router.jumpers()) {
        for (const Rect &rect : jumper.metal()) add(cell.shapes, "met1", rect, jumper.net);
        add(cell.shapes, "mcon", jumper.viaFrom, jumper.net);
        add(cell.shapes, "mcon", jumper.viaTo, jumper.net);
    }
    for (const Jumper &landing : router.landings()) {
        add(cell.shapes, "met1", landing.bar, landing.net);
        add(cell.shapes, "mcon", landing.viaFrom, landing.net);
    }
}

void drawWellsAndImplants(const Template &tech, bool anyGateContact, Cell &cell) {
    const Rules &rules = tech.rules;
    const Coord width = cell.width, height = cell.height, half = rules.liconSize / 2;
    if (anyGateContact) {
        Coord low = tech.trackY(tech.lowBandTrack) - half - rules.npcLiconEnclosure;
        Coord high = tech.trackY(tech.highBandTrack) + half + rules.npcLiconEnclosure;
        add(cell.shapes, "npc", {0, low, width, high});
    }
    add(cell.shapes, "nsdm", {0, -tech.implantOverhang, width, tech.implantEdge});
    add(cell.shapes, "psdm", {0, tech.implantEdge, width, height + tech.implantOverhang});
    add(cell.shapes, "nwell", {-tech.nwellOverhang, tech.nwellBottom, width + tech.nwellOverhang, height + tech.nwellOverhang}, "VPB");
    add(cell.shapes, "boundary", {0, 0, width, height});
}

void drawLabels(const Template &tech, const Subcircuit &circuit, Cell &cell) {
    const Rules &rules = tech.rules;
    const Coord width = cell.width, height = cell.height;
    for (const Pin &pin : cell.pins) {
        if (pin.direction == Direction::Input || pin.direction == Direction::Output) {
            const Node &node = pin.label;
            Coord x = cell.gridX.at(node.half), y = tech.trackY(node.track);
            cell.labels.push_back({"li1_label", pin.name, x, y});
            add(cell.shapes, "li1_pin", centred(x, y, rules.mconSize, rules.mconSize), pin.name);
        }
    }
    if (circuit.isPort("VPB")) {
        cell.labels.push_back({"nwell_label", "VPB", width / 2, height});
        add(cell.shapes, "nwell_pin", centred(width / 2, height, rules.liWidth, rules.liWidth), "VPB");
    }
    if (circuit.isPort("VNB")) {
        cell.labels.push_back({"pwell_label", "VNB", width / 2, 0});
        add(cell.shapes, "pwell_pin", centred(width / 2, 0, rules.liWidth, rules.liWidth), "VNB");
    }
}

}  // namespace

std::optional<Cell> drawLogicCell(const Template &tech, const Subcircuit &circuit, const Placement &placement,
                                  std::string &why, std::string &failedNet) {
    Cell cell = startCell(tech, circuit, placement);
    std::vector<Contact> contacts = drawDiffusion(tech, circuit, placement, cell);
    std::vector<Coord> lines;
    for (const Contact &contact : contacts) lines.push_back(contact.x);
    for (Coord x : placement.columnX)
        if (x > 0) lines.push_back(x);
    Router router = railRouter(tech, cell.width, lines);
    cell.gridX = router.lines();

    if (!drawContacts(tech, contacts, cell, router, why)) return std::nullopt;
    bool anyGateContact = drawGates(tech, circuit, placement, cell, router);
    if (!keepsLiSpacing(router, "fixed", why, failedNet)) return std::nullopt;

    // The dearest jumper that routes with full pin access keeps met1 to the fewest joins. Access is
    // reserved only where the cell routes without full access otherwise.
    std::optional<std::vector<std::string>> order;
    const Cell unrouted = cell;
    for (bool reserve : {false, true}) {
        Router fixed = router;
        if (reserve) reserveAccess(tech, circuit, placement, fixed);
        for (int jumperCost : tech.jumperCosts) {
            Router trial = fixed;
            cell = unrouted;
            std::string failure;
            order = route(tech, placement, jumperCost, trial, failure, failedNet);
            if (order && addPins(tech, circuit, *order, trial, cell, failure, failedNet)) {
                cell.jumperCost = trial.jumpers().empty() ? 0 : jumperCost;
                router = trial;
                break;
            }
            why = failure + " (jumper cost " + std::to_string(jumperCost) + (reserve ? ", access reserved)" : ")");
            order.reset();
        }
        if (order) break;
    }
    if (!order) return std::nullopt;

    drawLi(*order, router, cell);
    drawRails(tech, cell);
    drawWellsAndImplants(tech, anyGateContact, cell);
    drawLabels(tech, circuit, cell);
    return cell;
}

std::optional<Cell> drawLogicCell(const Template &tech, const Subcircuit &circuit, const Placement &placement,
                                  std::string &why) {
    std::string net;
    return drawLogicCell(tech, circuit, placement, why, net);
}

Cell drawTapCell(const Template &tech, const std::string &name) {
    const Rules &rules = tech.rules;
    Cell cell;
    cell.name = name;
    cell.tap = true;
    cell.sites = 1;
    cell.width = tech.siteWidth;
    cell.height = tech.rowHeight;
    cell.ports = {"VGND", "VPWR"};
    const Coord width = cell.width, height = cell.height, x = width / 2;
    const Coord half = rules.liconSize / 2;

    // The ptap sits just above the nsdm band that neighbours carry at the VGND edge, the ntap
    // just below their psdm band at VPWR, so that the edges match every abutting cell.
    const Coord band = tech.implantOverhang;
    const Coord forArea = static_cast<Coord>(std::ceil(rules.tapArea * 1e6 / static_cast<double>(rules.tapWidth) / 10.0)) * 10;
    const Coord tapHeight = std::max(rules.liconSize + 2 * rules.liconTapEnclosureEnd, forArea);
    Rect ptap = centred(x, 0, rules.tapWidth, tapHeight);
    ptap.y0 = band + rules.implantDiffEnclosure;
    ptap.y1 = ptap.y0 + tapHeight;
    Rect ntap = centred(x, 0, rules.tapWidth, tapHeight);
    ntap.y1 = height - band - rules.implantDiffEnclosure;
    ntap.y0 = ntap.y1 - tapHeight;
    Coord pCentre = (ptap.y0 + ptap.y1) / 2, nCentre = (ntap.y0 + ntap.y1) / 2;

    add(cell.shapes, "tap", ptap, "VGND");
    add(cell.shapes, "tap", ntap, "VPWR");
    add(cell.shapes, "licon", centred(x, pCentre, rules.liconSize, rules.liconSize), "VGND");
    add(cell.shapes, "licon", centred(x, nCentre, rules.liconSize, rules.liconSize), "VPWR");
    add(cell.shapes, "li1", rail(tech, width, true, tech.liRailWidth), "VGND");
    add(cell.shapes, "li1", {x - rules.liWidth / 2, tech.liRailWidth / 2, x + rules.liWidth / 2, pCentre + half + rules.liLiconEnclosureEnd}, "VGND");
    add(cell.shapes, "li1", rail(tech, width, false, tech.liRailWidth), "VPWR");
    add(cell.shapes, "li1", {x - rules.liWidth / 2, nCentre - half - rules.liLiconEnclosureEnd, x + rules.liWidth / 2, height - tech.liRailWidth / 2}, "VPWR");
    drawRails(tech, cell);

    // IMPLANTS AND WELL
    add(cell.shapes, "nsdm", {0, -band, width, band});
    add(cell.shapes, "psdm", {0, band, width, ptap.y1 + rules.implantDiffEnclosure});
    add(cell.shapes, "nsdm", {0, ntap.y0 - rules.implantDiffEnclosure, width, height - band});
    add(cell.shapes, "psdm", {0, height - band, width, height + band});
    add(cell.shapes, "nwell", {-tech.nwellOverhang, tech.nwellBottom, width + tech.nwellOverhang, height + tech.nwellOverhang}, "VPWR");
    add(cell.shapes, "boundary", {0, 0, width, height});

    cell.pins = {{"VGND", Direction::Ground, {}}, {"VPWR", Direction::Power, {}}};
    return cell;
}

Cell drawFillCell(const Template &tech, const std::string &name, int sites) {
    if (sites < 1) throw std::runtime_error(name + ": a filler needs at least one site");
    const Rules &rules = tech.rules;
    Cell cell;
    cell.name = name;
    cell.fill = true;
    cell.sites = sites;
    cell.width = tech.siteWidth * sites;
    cell.height = tech.rowHeight;
    cell.ports = {"VGND", "VNB", "VPB", "VPWR"};
    add(cell.shapes, "li1", rail(tech, cell.width, true, tech.liRailWidth), "VGND");
    add(cell.shapes, "li1", rail(tech, cell.width, false, tech.liRailWidth), "VPWR");
    drawRails(tech, cell);
    drawWellsAndImplants(tech, false, cell);
    cell.labels.push_back({"nwell_label", "VPB", cell.width / 2, cell.height});
    add(cell.shapes, "nwell_pin", centred(cell.width / 2, cell.height, rules.liWidth, rules.liWidth), "VPB");
    cell.labels.push_back({"pwell_label", "VNB", cell.width / 2, 0});
    add(cell.shapes, "pwell_pin", centred(cell.width / 2, 0, rules.liWidth, rules.liWidth), "VNB");
    cell.pins = {{"VGND", Direction::Ground, {}}, {"VNB", Direction::Ground, {}},
                 {"VPB", Direction::Power, {}}, {"VPWR", Direction::Power, {}}};
    return cell;
}

Cell generateCell(const Template &tech, const Subcircuit &schematic) {
    const Subcircuit circuit = foldFingers(schematic);
    for (const Device &device : circuit.devices) {
        Coord limit = device.row == Row::N ? tech.ndiffMaxWidth : tech.pdiffMaxWidth;
        if (device.width > limit)
            throw std::runtime_error(circuit.name + ": " + device.name + " is wider than the template's diffusion (" +
                                     std::to_string(um(limit)) + " um); fold it with nf in the schematic");
        if (device.length != tech.gateLength)
            throw std::runtime_error(circuit.name + ": " + device.name + " has a length other than the template's");
    }

    PlacementLog log;
    std::optional<Cell> cell;
    placeUntilAccepted(tech, circuit, [&](const Placement &placement, std::string &why, std::string &net) {
        cell = drawLogicCell(tech, circuit, placement, why, net);
        return cell.has_value();
    }, log);
    cell->widened = log.widened;
    cell->spares = log.spares;
    cell->attempts = log.attempts;
    return *cell;
}

}  // namespace em12t
