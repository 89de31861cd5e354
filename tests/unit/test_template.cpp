#include <fstream>
#include <sstream>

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
