#include <fstream>
#include <sstream>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "template.h"

using namespace em12t;

namespace {

std::string techPath() { return std::string(SOURCE_DIR) + "/tech/em12t.toml"; }

std::string copyWith(const std::string &from, const std::string &to, const std::string &name) {
    std::ifstream in(techPath());
    std::stringstream buffer;
    buffer << in.rdbuf();
    std::string text = buffer.str();
    auto at = text.find(from);
    EXPECT_NE(at, std::string::npos);
    text.replace(at, from.size(), to);
    std::string path = std::string(BINARY_DIR) + "/" + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(Template, ReadsTheTemplate) {
    Template tech = loadTemplate(techPath());
    EXPECT_EQ(tech.siteWidth, 460);
    EXPECT_EQ(tech.rowHeight, 4080);
    EXPECT_EQ(tech.trackY(4), 1530);
    EXPECT_EQ(tech.trackY(6), 2210);
    EXPECT_EQ(tech.gateX(1), 690);
}

TEST(Template, UnknownKitIsRejected) {
    std::string path = copyWith("kit = \"sky130A\"", "kit = \"nokit\"", "nokit.toml");
    EXPECT_THROW(loadTemplate(path), TemplateError);
}

TEST(Template, MissingRuleIsRejected) {
    std::string path = copyWith("li_space = 0.17", "", "no_li_space.toml");
    EXPECT_THROW(loadTemplate(path), TemplateError);
}

TEST(Template, MissingFileIsRejected) {
    EXPECT_THROW(loadTemplate(std::string(BINARY_DIR) + "/no_such_template.toml"), TemplateError);
}

TEST(Template, GarbledFileIsRejected) {
    std::string path = std::string(BINARY_DIR) + "/garbled.toml";
    std::ofstream(path) << "[template\nname = ";
    EXPECT_THROW(loadTemplate(path), TemplateError);
}

// The implant edge keeps licon.9 from the highest poly licon of the band.
TEST(Template, ImplantEdgeClearsTheBand) {
    Template tech = loadTemplate(techPath());
    Coord licon = tech.trackY(tech.highBandTrack) + tech.rules.liconSize / 2;
    EXPECT_GE(tech.implantEdge - licon, tech.rules.polyLiconPsdmSpace);
}

// The gate placement distances sit exactly at the sums of their kit rules; 5 nm under each is refused.
TEST(Template, GatePlacementAtItsRules) {
    Template tech = loadTemplate(techPath());
    const GatePlacement floor = gatePlacementFloor(tech.rules);
    EXPECT_EQ(tech.gates.shared, 430);
    EXPECT_EQ(tech.gates.edge, 475);
    EXPECT_EQ(tech.gates.diffusionBreak, 950);
    EXPECT_EQ(tech.gates.cut, 480);
    EXPECT_EQ(floor.shared, tech.gates.shared);
    EXPECT_EQ(floor.edge, tech.gates.edge);
    EXPECT_EQ(floor.diffusionBreak, tech.gates.diffusionBreak);
    EXPECT_EQ(floor.cut, tech.gates.cut);
}

TEST(Template, GatePlacementUnderItsRulesIsRefused) {
    for (const auto &[from, to] : std::vector<std::pair<std::string, std::string>>{
             {"shared = 0.43 ", "shared = 0.425 "}, {"edge = 0.475 ", "edge = 0.47 "},
             {"diffusion_break = 0.95 ", "diffusion_break = 0.945 "}, {"cut = 0.48 ", "cut = 0.475 "},
             {"spare = 0.46 ", "spare = 0.0 "}, {"shared = 0.43 ", "shared = 0.432 "}}) {
        std::string path = copyWith(from, to, "gate_placement.toml");
        EXPECT_THROW(loadTemplate(path), TemplateError) << to;
    }
    EXPECT_THROW(loadTemplate(copyWith("cut = 0.48 ", "", "no_cut.toml")), TemplateError);
}
