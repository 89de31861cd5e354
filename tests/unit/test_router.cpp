#include <gtest/gtest.h>

#include "router.h"

using namespace em12t;

namespace {

Template tech() { return loadTemplate(std::string(SOURCE_DIR) + "/tech/em12t.toml"); }

// Input B on gate column 2 (x = 1.15) over the band tracks 4 to 6, in a six-site cell with its rails.
Router pinInBand(const Template &t) {
    const Coord width = 6 * t.siteWidth;
    Router router(t, width);
    router.addMetal("VGND", {0, -t.railWidth / 2, width, t.railWidth / 2});
    router.addMetal("VPWR", {0, t.rowHeight - t.railWidth / 2, width, t.rowHeight + t.railWidth / 2});
    router.addFixed("B", router.edgeRect({5, 4}, {5, 6}));
    return router;
}

}  // namespace

TEST(Access, PinInTheBandHasThreePoints) {
    Template t = tech();
    EXPECT_EQ(pinInBand(t).accessPoints("B").size(), 3u);
}

// A foreign met1 strap on track 5 takes the middle landing even though it is a pin's PORT, not OBS.
TEST(Access, ForeignStrapAcrossThePinBlocksItsTrack) {
    Template t = tech();
    Router router = pinInBand(t);
    Coord y = t.trackY(5);
    router.addMetal("A", {0, y - 70, 6 * t.siteWidth, y + 70});
    auto points = router.accessPoints("B");
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].track, 4);
    EXPECT_EQ(points[1].track, 6);
}

TEST(Access, StrapOfThePinsOwnNetBlocksNothing) {
    Template t = tech();
    Router router = pinInBand(t);
    Coord y = t.trackY(5);
    router.addMetal("B", {0, y - 70, 6 * t.siteWidth, y + 70});
    EXPECT_EQ(router.accessPoints("B").size(), 3u);
}

TEST(Access, ForeignMetalAtSpacingPassesAndJustInsideFails) {
    Template t = tech();
    Coord landingRight = t.halfColumnX(5) + t.rules.mconSize / 2 + t.rules.met1MconEnclosureEnd;
    Router atSpacing = pinInBand(t);
    atSpacing.addMetal("A", {landingRight + t.rules.met1Space, 0, landingRight + t.rules.met1Space + 140, t.rowHeight});
    EXPECT_EQ(atSpacing.accessPoints("B").size(), 3u);
    Router inside = pinInBand(t);
    inside.addMetal("A", {landingRight + t.rules.met1Space - 5, 0, landingRight + t.rules.met1Space + 135, t.rowHeight});
    EXPECT_EQ(inside.accessPoints("B").size(), 0u);
}

TEST(Access, LandingsOnTracksOneAndTenClearTheRails) {
    Template t = tech();
    Router router = pinInBand(t);
    router.addFixed("Y", router.edgeRect({9, 1}, {9, 10}));
    EXPECT_EQ(router.accessPoints("Y").size(), 10u);
}

TEST(Access, PinOffTheMetTwoTracksHasNoPoints) {
    Template t = tech();
    Router router = pinInBand(t);
    router.addFixed("Z", router.edgeRect({8, 2}, {8, 8}));
    EXPECT_TRUE(router.accessPoints("Z").empty());
}
