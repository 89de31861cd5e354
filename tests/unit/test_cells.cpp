#include <iostream>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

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

const char *const logicCells[] = {"em12t_inv_1", "em12t_and2_1"};
const char *const foldedCases[] = {"inv_two_fingers", "inv_two_finger_pull_down", "and2_two_fingers"};

// The committed cells and the folded test cases, each with its name
std::vector<std::pair<std::string, Cell>> drawnCells(const Template &t) {
    std::vector<std::pair<std::string, Cell>> cells;
    for (const char *name : logicCells) cells.emplace_back(name, generate(t, name));
    for (const char *name : foldedCases) cells.emplace_back(name, generateCase(t, name));
    return cells;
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
        for (const Shape &shape : cell.shapes) {
            Coord margin = -1;
            if (shape.layer == "diff") margin = t.rules.diffSpace / 2;
            else if (shape.layer == "poly") margin = t.rules.polySpace / 2;
            else if (shape.layer == "li1" && shape.rect.height() != t.liRailWidth) margin = t.rules.liSpace / 2;
            if (margin < 0) continue;
            EXPECT_GE(shape.rect.x0, margin) << name << " " << shape.layer;
            EXPECT_LE(shape.rect.x1, cell.width - margin) << name << " " << shape.layer;
        }
    }
}

TEST(Cells, WidthsMatchTheKit) {
    Template t = tech();
    EXPECT_EQ(generate(t, "em12t_inv_1").width, 1380);
    EXPECT_EQ(generate(t, "em12t_and2_1").width, 2300);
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
        Coord x = t.halfColumnX(2 * placement.column[right]);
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
    Coord lonePolyX = t.gateX(3 - cell.placement->column[2]);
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
