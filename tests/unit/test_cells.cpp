#include <gtest/gtest.h>

#include "cell.h"
#include "spacing.h"
#include "writer.h"

using namespace em12t;

namespace {

Template tech() { return loadTemplate(std::string(SOURCE_DIR) + "/tech/em12t.toml"); }

Cell generate(const Template &t, const std::string &name) {
    return generateCell(t, readNetlist(std::string(SOURCE_DIR) + "/cells/" + name + ".spice", t.nfet, t.pfet));
}

const char *const logicCells[] = {"em12t_inv_1", "em12t_and2_1"};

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
    for (const char *name : logicCells) {
        Cell cell = generate(t, name);
        auto faults = spacingFaults(cell.shapes, kitSpacing(t));
        EXPECT_TRUE(faults.empty()) << name << ": " << (faults.empty() ? "" : faults.front());
    }
    Cell tap = drawTapCell(t, "em12t_tap_1");
    EXPECT_TRUE(spacingFaults(tap.shapes, kitSpacing(t)).empty());
}

TEST(Cells, ShapesKeepClearOfTheSides) {
    Template t = tech();
    for (const char *name : logicCells) {
        Cell cell = generate(t, name);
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
    for (const char *name : logicCells)
        for (const Pin &pin : generate(t, name).pins)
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
