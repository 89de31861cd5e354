#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "cell.h"
#include "misses.h"
#include "spacing.h"
#include "writer.h"

using namespace em12t;

namespace {

Template tech() { return loadTemplate(std::string(SOURCE_DIR) + "/tech/em12t.toml"); }

Cell generate(const Template &t, const std::string &name) {
    return generateCell(t, readNetlist(std::string(SOURCE_DIR) + "/cells/" + name + ".spice", t.nfet, t.pfet));
}

Subcircuit readCase(const Template &t, const std::string &name) {
    return readNetlist(std::string(SOURCE_DIR) + "/tests/cases/" + name + ".spice", t.nfet, t.pfet);
}

Cell generateCase(const Template &t, const std::string &name) { return generateCell(t, readCase(t, name)); }

const char *const logicCells[] = {"em12t_inv_1",   "em12t_and2_1",  "em12t_nand2_1", "em12t_nor2_1",
                                  "em12t_aoi21_1", "em12t_oai21_1", "em12t_buf_1",   "em12t_tie_1"};
const char *const foldedCases[] = {"inv_two_fingers", "inv_two_finger_pull_down", "and2_two_fingers"};
// Drawn by make cells; a test reads their plans rather than placing them again.
const char *const adders[] = {"em12t_fatg_1", "em12t_fa_1"};

std::string builtFile(const std::string &path) {
    std::ifstream file(std::string(SOURCE_DIR) + "/build/" + path);
    if (!file) throw std::runtime_error("build/" + path + " is missing; run make cells");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Shapes, size and pin access points of a plan that em12t-cellgen wrote
Cell builtCell(const Template &t, const std::string &name) {
    auto plan = nlohmann::json::parse(builtFile("cells/" + name + ".json"));
    Cell cell;
    cell.name = plan.at("cell");
    cell.width = plan.at("width");
    cell.height = plan.at("height");
    cell.sites = plan.at("sites");
    for (const auto &shape : plan.at("shapes")) {
        const auto &rect = shape.at("rect");
        cell.shapes.push_back({shape.at("layer"), shape.at("net"), {rect[0], rect[1], rect[2], rect[3]}});
    }
    for (const auto &entry : plan.at("pins")) {
        Pin pin;
        pin.name = entry.at("name");
        std::string direction = entry.at("direction");
        pin.direction = direction == "INPUT" ? Direction::Input : direction == "OUTPUT" ? Direction::Output : Direction::Power;
        for (const auto &point : entry.at("access"))
            pin.access.push_back({static_cast<int>(2 * point[0].get<Coord>() / t.siteWidth), 0});
        cell.pins.push_back(pin);
    }
    return cell;
}

// The committed cells, the folded test cases and the built adders, each with its name
std::vector<std::pair<std::string, Cell>> drawnCells(const Template &t) {
    std::vector<std::pair<std::string, Cell>> cells;
    for (const char *name : logicCells) cells.emplace_back(name, generate(t, name));
    for (const char *name : foldedCases) cells.emplace_back(name, generateCase(t, name));
    for (const char *name : adders) cells.emplace_back(name, builtCell(t, name));
    return cells;
}

// Shapes closer to a side than half their layer's spacing, so that two abutting cells would break it
std::vector<std::string> sideFaults(const Template &t, const Cell &cell) {
    std::vector<std::string> faults;
    for (const Shape &shape : cell.shapes) {
        Coord margin = -1;
        if (shape.layer == "diff") margin = t.rules.diffSpace / 2;
        else if (shape.layer == "poly") margin = t.rules.polySpace / 2;
        else if (shape.layer == "li1" && shape.rect.height() != t.liRailWidth) margin = t.rules.liSpace / 2;
        if (margin >= 0 && (shape.rect.x0 < margin || shape.rect.x1 > cell.width - margin))
            faults.push_back(shape.layer + " " + shape.net + " within " + std::to_string(margin) + " nm of a side");
    }
    return faults;
}

// Every fault the generator's own checks find: spacing on one layer, licon.11 and the sides
std::vector<std::string> geometryFaults(const Template &t, const Cell &cell) {
    std::vector<std::string> faults = spacingFaults(cell.shapes, kitSpacing(t));
    for (const std::string &fault : contactGateFaults(cell.shapes, t.rules)) faults.push_back(fault);
    for (const std::string &fault : sideFaults(t, cell)) faults.push_back(fault);
    return faults;
}

// A placement compacted again with the template's distances and drawn without the access bar, so
// that a geometry case is judged on its shapes alone
std::optional<Cell> redraw(Template t, const Subcircuit &circuit, Placement placement) {
    t.pinMinPoints = 0;
    compact(t, circuit, placement);
    std::string why;
    auto cell = drawLogicCell(t, circuit, placement, why);
    EXPECT_TRUE(cell) << circuit.name << ": " << why;
    return cell;
}

}  // namespace

// SPACING CHECK ITSELF
TEST(Spacing, JustUnderTheLimitFails) {
    std::vector<Shape> shapes = {{"li1", "A", {0, 0, 170, 170}}, {"li1", "B", {335, 0, 505, 170}}};
    EXPECT_EQ(spacingFaults(shapes, {{"li1", 170}}).size(), 1u);
}

TEST(Spacing, AtTheLimitPasses) {
    std::vector<Shape> shapes = {{"li1", "A", {0, 0, 170, 170}}, {"li1", "B", {340, 0, 510, 170}}};
    EXPECT_TRUE(spacingFaults(shapes, {{"li1", 170}}).empty());
}

TEST(Spacing, DiagonalIsEuclidian) {
    // 0.06 across and 0.17 up: 0.18 apart, although the x gap alone is far under li.3.
    std::vector<Shape> shapes = {{"li1", "A", {0, 0, 170, 170}}, {"li1", "B", {230, 340, 400, 510}}};
    EXPECT_TRUE(spacingFaults(shapes, {{"li1", 170}}).empty());
    shapes[1].rect = {230, 300, 400, 470};
    EXPECT_EQ(spacingFaults(shapes, {{"li1", 170}}).size(), 1u);
}

TEST(Spacing, TouchingNetsAreAShort) {
    std::vector<Shape> shapes = {{"li1", "A", {0, 0, 170, 170}}, {"li1", "B", {170, 0, 340, 170}}};
    auto faults = spacingFaults(shapes, {{"li1", 170}});
    ASSERT_EQ(faults.size(), 1u);
    EXPECT_EQ(faults[0].rfind("short", 0), 0u);
}

TEST(Spacing, OneNetNotchFails) {
    std::vector<Shape> shapes = {{"li1", "A", {0, 0, 170, 170}}, {"li1", "A", {230, 0, 400, 170}}};
    EXPECT_EQ(spacingFaults(shapes, {{"li1", 170}}).size(), 1u);
}

// Three slices of one staircase polygon: the top and bottom slices are 0.13 um apart, but the middle
// one fills the box between them.
TEST(Spacing, StaircaseOfOneNetPasses) {
    std::vector<Shape> shapes = {{"li1", "B", {145, 2125, 560, 2375}}, {"li1", "B", {145, 2375, 440, 2505}},
                                 {"li1", "B", {145, 2505, 315, 2805}}};
    EXPECT_TRUE(spacingFaults(shapes, {{"li1", 170}}).empty());
}

// Two arms on one base leave a 0.06 um slot that nothing of the net fills.
TEST(Spacing, SlotBetweenTwoArmsFails) {
    std::vector<Shape> shapes = {{"li1", "A", {0, 0, 400, 170}}, {"li1", "A", {0, 170, 170, 500}},
                                 {"li1", "A", {230, 170, 400, 500}}};
    EXPECT_EQ(spacingFaults(shapes, {{"li1", 170}}).size(), 1u);
}

TEST(Spacing, KissingCornersFail) {
    std::vector<Shape> shapes = {{"diff", "", {0, 0, 200, 200}}, {"diff", "", {200, 200, 400, 400}}};
    EXPECT_EQ(spacingFaults(shapes, {{"diff", 270}}).size(), 1u);
}

TEST(Spacing, OtherLayersAreNotCompared) {
    std::vector<Shape> shapes = {{"li1", "A", {0, 0, 170, 170}}, {"poly", "B", {200, 0, 350, 170}}};
    EXPECT_TRUE(spacingFaults(shapes, {{"li1", 170}, {"poly", 210}}).empty());
}

// GENERATED CELLS
TEST(Cells, EveryPairKeepsTheKitSpacing) {
    Template t = tech();
    for (const auto &[name, cell] : drawnCells(t)) {
        auto faults = spacingFaults(cell.shapes, kitSpacing(t));
        EXPECT_TRUE(faults.empty()) << name << ": " << (faults.empty() ? "" : faults.front());
    }
    Cell tap = drawTapCell(t, "em12t_tap_1");
    EXPECT_TRUE(spacingFaults(tap.shapes, kitSpacing(t)).empty());
}

TEST(Cells, ShapesKeepClearOfTheSides) {
    Template t = tech();
    for (const auto &[name, cell] : drawnCells(t)) {
        auto faults = sideFaults(t, cell);
        EXPECT_TRUE(faults.empty()) << name << ": " << (faults.empty() ? "" : faults.front());
    }
}

// The widths against the kit cell's, in sites: the kit's inv_1, nand2_1, nor2_1, buf_1 and
// conb_1 are 3, a21oi_1 and o21ai_1 4, and2_1 5 and fa_1 16.
TEST(Cells, WidthsAgainstTheKit) {
    Template t = tech();
    const std::vector<std::pair<std::string, int>> expected = {
        {"em12t_inv_1", 3}, {"em12t_nand2_1", 3}, {"em12t_nor2_1", 3}, {"em12t_buf_1", 3}, {"em12t_tie_1", 3},
        {"em12t_aoi21_1", 4}, {"em12t_oai21_1", 4}, {"em12t_and2_1", 5}};
    for (const auto &[name, most] : expected) {
        int sites = generate(t, name).sites;
        if (sites > most) {
            EXPECT_TRUE(listedMiss("Cells.WidthsAgainstTheKit", name + ":" + std::to_string(sites)))
                << name << " at " << sites << " sites, not listed in tests/misses";
            std::cout << "listed miss: " << name << " at " << sites << " sites against " << most << "\n";
        }
    }
    EXPECT_LE(builtCell(t, "em12t_fatg_1").sites, 14);
    EXPECT_LE(builtCell(t, "em12t_fa_1").sites, 17);
}

// R28: the 3-site NAND2 keeps 3 access points on every pin.
TEST(Cells, ThreeSiteNandKeepsItsAccess) {
    Template t = tech();
    Cell cell = generate(t, "em12t_nand2_1");
    EXPECT_EQ(cell.sites, 3);
    for (const Pin &pin : cell.pins)
        if (pin.direction == Direction::Input || pin.direction == Direction::Output)
            EXPECT_GE(static_cast<int>(pin.access.size()), 3) << pin.name;
}

// GATE PLACEMENT: each distance drawn as the template gives it passes the generator's checks, and
// the same placement drawn 5 nm closer fails them.
TEST(Cells, SharedContactDistanceHeld) {
    Template t = tech();
    Cell nand = generate(t, "em12t_nand2_1");
    Subcircuit circuit = foldFingers(readNetlist(std::string(SOURCE_DIR) + "/cells/em12t_nand2_1.spice", t.nfet, t.pfet));
    const Placement &placement = *nand.placement;
    EXPECT_EQ(placement.columnX[2] - placement.columnX[1], 430);
    auto held = redraw(t, circuit, placement);
    ASSERT_TRUE(held);
    auto faults = geometryFaults(t, *held);
    EXPECT_TRUE(faults.empty()) << faults.front();
    t.gates.shared -= 5;
    auto under = redraw(t, circuit, placement);
    ASSERT_TRUE(under);
    EXPECT_FALSE(contactGateFaults(under->shapes, t.rules).empty());
}

TEST(Cells, EdgeDistanceHeld) {
    Template t = tech();
    Cell inverter = generate(t, "em12t_inv_1");
    Subcircuit circuit = foldFingers(readNetlist(std::string(SOURCE_DIR) + "/cells/em12t_inv_1.spice", t.nfet, t.pfet));
    EXPECT_EQ(inverter.placement->columnX[1], 475);
    EXPECT_TRUE(geometryFaults(t, inverter).empty());
    t.gates.edge -= 5;
    auto under = redraw(t, circuit, *inverter.placement);
    ASSERT_TRUE(under);
    EXPECT_FALSE(sideFaults(t, *under).empty());
}

TEST(Cells, DiffusionBreakDistanceHeld) {
    Template t = tech();
    Subcircuit circuit = readCase(t, "unrelated_pair");
    std::string why;
    auto placement = place(t, circuit, {}, why);
    ASSERT_TRUE(placement) << why;
    auto held = redraw(t, circuit, *placement);
    ASSERT_TRUE(held);
    auto faults = geometryFaults(t, *held);
    EXPECT_TRUE(faults.empty()) << faults.front();
    t.gates.diffusionBreak -= 5;
    auto under = redraw(t, circuit, *placement);
    ASSERT_TRUE(under);
    faults = spacingFaults(under->shapes, kitSpacing(t));
    ASSERT_FALSE(faults.empty());
    EXPECT_NE(faults.front().find("diff"), std::string::npos) << faults.front();
}

// Two cut columns side by side, their N devices sharing VGND and their P devices VPWR: a placement
// that R2 keeps the width stage from choosing, so the test writes it out. Their heads on the low track
// are 0.48 um apart.
TEST(Cells, CutColumnDistanceHeld) {
    Template t = tech();
    Subcircuit circuit = readCase(t, "cut_column");
    Placement placement;
    placement.column = {1, 1, 2, 2};
    placement.flipped = {true, true, false, false};
    placement.gateTrack = {t.lowBandTrack, t.highBandTrack, t.lowBandTrack, t.highBandTrack};
    placement.lastColumn = 2;
    std::string why;
    ASSERT_TRUE(assignTracks(t, circuit, {}, placement, why)) << why;
    auto held = redraw(t, circuit, placement);
    ASSERT_TRUE(held);
    EXPECT_EQ(held->placement->columnX[2] - held->placement->columnX[1], 480);
    auto faults = geometryFaults(t, *held);
    EXPECT_TRUE(faults.empty()) << faults.front();
    t.gates.cut -= 5;
    auto under = redraw(t, circuit, placement);
    ASSERT_TRUE(under);
    faults = spacingFaults(under->shapes, kitSpacing(t));
    ASSERT_FALSE(faults.empty());
    EXPECT_NE(faults.front().find("poly"), std::string::npos) << faults.front();
}

TEST(Cells, EverySignalPinHasThreePoints) {
    Template t = tech();
    for (const auto &[name, cell] : drawnCells(t))
        for (const Pin &pin : cell.pins)
            if (pin.direction == Direction::Input || pin.direction == Direction::Output)
                EXPECT_GE(static_cast<int>(pin.access.size()), t.pinMinPoints) << name << " " << pin.name;
}

TEST(Cells, TwoRunsGiveTheSameLef) {
    Template t = tech();
    for (const char *name : logicCells) {
        std::string first = cellLef(t, generate(t, name)), second = cellLef(t, generate(t, name));
        EXPECT_EQ(first, second) << name;
        EXPECT_EQ(planJson(t, generate(t, name)), planJson(t, generate(t, name))) << name;
    }
}

// The adders take about a minute each, so the second run is the one make cells made.
TEST(Cells, AdderRunGivesTheBuiltLef) {
    Template t = tech();
    for (const char *name : adders) EXPECT_EQ(cellLef(t, generate(t, name)), builtFile("lef/" + std::string(name) + ".lef")) << name;
}

// FINGERS
TEST(Cells, TwoFingerStageAddsOneColumnOnOneDiffusion) {
    Template t = tech();
    Cell plain = generate(t, "em12t_inv_1"), folded = generateCase(t, "inv_two_fingers");
    EXPECT_EQ(folded.placement->lastColumn, plain.placement->lastColumn + 1);

    int nDiffusions = 0, pDiffusions = 0;
    for (const Shape &shape : folded.shapes)
        if (shape.layer == "diff") {
            nDiffusions += shape.rect.y0 == t.ndiffBottom;
            pDiffusions += shape.rect.y1 == t.pdiffTop;
        }
    EXPECT_EQ(nDiffusions, 1);
    EXPECT_EQ(pDiffusions, 1);

    // Y contacted between the fingers of each row
    Subcircuit circuit = foldFingers(readCase(t, "inv_two_fingers"));
    const Placement &placement = *folded.placement;
    for (int first : {0, 2}) {
        int left = first, right = first + 1;
        if (placement.column[left] > placement.column[right]) std::swap(left, right);
        ASSERT_EQ(placement.column[right], placement.column[left] + 1);
        EXPECT_EQ(placement.rightNet(circuit.devices[left], left), "Y");
        EXPECT_EQ(placement.leftNet(circuit.devices[right], right), "Y");
        Coord x = (placement.columnX[placement.column[left]] + placement.columnX[placement.column[right]]) / 2 / 5 * 5;
        bool nRow = circuit.devices[first].row == Row::N;
        int contacts = 0;
        for (const Shape &shape : folded.shapes) {
            bool onRow = nRow ? shape.rect.y1 <= t.implantEdge : shape.rect.y0 >= t.implantEdge;
            contacts += shape.layer == "licon" && shape.net == "Y" && shape.rect.x0 + shape.rect.x1 == 2 * x && onRow;
        }
        EXPECT_GT(contacts, 0) << circuit.devices[first].name;
    }
}

// The AND2's two-finger output stage should cost one column on one N diffusion, as the inverter's does.
TEST(Cells, And2TwoFingerOutputAddsOneColumn) {
    Template t = tech();
    Cell plain = generate(t, "em12t_and2_1"), folded = generateCase(t, "and2_two_fingers");
    int nDiffusions = 0;
    for (const Shape &shape : folded.shapes) nDiffusions += shape.layer == "diff" && shape.rect.y0 == t.ndiffBottom;
    int columns = folded.placement->lastColumn;
    if (columns != plain.placement->lastColumn + 1 || nDiffusions != 1) {
        EXPECT_TRUE(listedMiss("Cells.And2TwoFingerOutputAddsOneColumn", std::to_string(columns)))
            << columns << " columns and " << nDiffusions << " N diffusions, not listed in tests/misses";
        std::cout << "listed miss: folded AND2 at " << columns << " columns with " << nDiffusions << " N diffusions\n";
    }
}

TEST(Cells, ColumnWithOnlyAnNfetKeepsItsPolyOffThePRow) {
    Template t = tech();
    Cell cell = generateCase(t, "inv_two_finger_pull_down");
    ASSERT_EQ(cell.placement->lastColumn, 2);
    Coord lonePolyX = cell.placement->columnX[3 - cell.placement->column[2]];
    Rect pDiffusion;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == "diff" && shape.rect.y1 == t.pdiffTop) pDiffusion = shape.rect;
    int polys = 0;
    for (const Shape &shape : cell.shapes) {
        if (shape.layer != "poly" || shape.rect.x0 > lonePolyX || shape.rect.x1 < lonePolyX) continue;
        ++polys;
        EXPECT_LE(shape.rect.y1, pDiffusion.y0);
    }
    EXPECT_EQ(polys, 2);
}

// JUMPERS IN THE LEF
TEST(Lef, InnerMetOneIsAnObstructionAndPinMetOneIsInItsPort) {
    Template t = tech();
    Cell cell;
    cell.name = "probe";
    cell.sites = 4;
    cell.width = 4 * t.siteWidth;
    cell.height = t.rowHeight;
    cell.ports = {"A", "VGND", "VPWR", "X"};
    cell.pins = {{"A", Direction::Input, {}}, {"VGND", Direction::Ground, {}}, {"VPWR", Direction::Power, {}},
                 {"X", Direction::Output, {}}};
    cell.shapes = {{"li1", "A", {145, 1445, 315, 2295}},      {"li1", "X", {1525, 500, 1695, 3500}},
                   {"li1", "inner", {605, 500, 775, 1000}},   {"met1", "X", {1540, 700, 1680, 3000}},
                   {"met1", "inner", {300, 2600, 1200, 2740}}, {"met1", "VGND", {0, -240, 1840, 240}}};
    std::string lef = cellLef(t, cell);
    auto pinX = lef.substr(lef.find("PIN X"), lef.find("END X") - lef.find("PIN X"));
    auto obstructions = lef.substr(lef.find("OBS"));
    EXPECT_NE(pinX.find("LAYER met1 ;\n        RECT 1.540 0.700 1.680 3.000 ;"), std::string::npos) << pinX;
    EXPECT_NE(obstructions.find("LAYER met1 ;\n        RECT 0.300 2.600 1.200 2.740 ;"), std::string::npos) << obstructions;
    EXPECT_EQ(obstructions.find("1.540 0.700"), std::string::npos) << obstructions;
    EXPECT_EQ(obstructions.find("-0.240"), std::string::npos) << obstructions;
    EXPECT_NE(obstructions.find("LAYER li1 ;\n        RECT 0.605 0.500 0.775 1.000 ;"), std::string::npos) << obstructions;
}

// CUT POLY
TEST(Cells, CutColumnDrawsTwoGatesWithTheirOwnContacts) {
    Template t = tech();
    Subcircuit circuit = readCase(t, "cut_column");
    PlacementRequest request;
    request.width = 7;
    request.fixedColumn = {{0, 4}, {1, 4}, {2, 7}, {3, 1}};
    std::string why;
    auto placement = place(t, circuit, request, why);
    ASSERT_TRUE(placement) << why;
    auto cell = drawLogicCell(t, circuit, *placement, why);
    ASSERT_TRUE(cell) << why;

    const Coord x = placement->columnX[4];
    std::vector<Rect> polys;
    std::set<std::string> contacts;
    for (const Shape &shape : cell->shapes) {
        if (shape.rect.x0 > x || shape.rect.x1 < x) continue;
        if (shape.layer == "poly") polys.push_back(shape.rect);
        if (shape.layer == "licon" && shape.rect.y0 > t.ndiffBottom + 420 && shape.rect.y1 < t.pdiffTop - 420) contacts.insert(shape.net);
    }
    EXPECT_EQ(contacts, (std::set<std::string>{"A", "B"}));
    Coord nTop = 0, pBottom = t.rowHeight;
    for (const Rect &poly : polys) {
        if (poly.y0 < t.ndiffBottom) nTop = std::max(nTop, poly.y1);
        if (poly.y1 > t.pdiffTop) pBottom = std::min(pBottom, poly.y0);
    }
    EXPECT_GE(pBottom - nTop, t.rules.polySpace);
    auto faults = spacingFaults(cell->shapes, kitSpacing(t));
    EXPECT_TRUE(faults.empty()) << faults.front();
}

// The TG adder's A and CIN also reach drains, through its transmission gates.
TEST(Cells, PinOnAnyGateIsAnInput) {
    Template t = tech();
    for (const auto &[name, expected] : std::vector<std::pair<std::string, std::string>>{
             {"em12t_fatg_1", "A:INPUT B:INPUT CIN:INPUT COUT:OUTPUT SUM:OUTPUT "},
             {"em12t_and2_1", "A:INPUT B:INPUT X:OUTPUT "}}) {
        auto plan = nlohmann::json::parse(builtFile("cells/" + name + ".json"));
        std::string seen;
        for (const auto &pin : plan.at("pins"))
            if (pin.at("direction") != "INOUT") seen += pin.at("name").get<std::string>() + ":" + pin.at("direction").get<std::string>() + " ";
        EXPECT_EQ(seen, expected) << name;
    }
}

TEST(Cells, FillerHoldsRailsWellAndImplantsOnly) {
    Template t = loadTemplate(std::string(SOURCE_DIR) + "/tech/em12t.toml");
    const std::set<std::string> allowed = {"li1", "met1", "met1_pin", "mcon", "nsdm", "psdm",
                                           "nwell", "nwell_pin", "pwell_pin", "boundary"};
    for (int sites : {1, 2, 4, 8}) {
        Cell fill = drawFillCell(t, "em12t_fill_" + std::to_string(sites), sites);
        EXPECT_EQ(fill.width, sites * t.siteWidth);
        for (const Shape &shape : fill.shapes) EXPECT_TRUE(allowed.count(shape.layer)) << shape.layer;
        std::string lef = cellLef(t, fill);
        EXPECT_NE(lef.find("CLASS CORE SPACER ;"), std::string::npos);
        for (const char *pin : {"PIN VGND", "PIN VNB", "PIN VPB", "PIN VPWR"}) EXPECT_NE(lef.find(pin), std::string::npos);
    }
    EXPECT_THROW(drawFillCell(t, "em12t_fill_0", 0), std::runtime_error);
}
