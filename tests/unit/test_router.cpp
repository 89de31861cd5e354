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

// The pin's own strap on track 5 blocks none of its mcons and takes a via1 at all six met2 tracks.
// x = 1.15 on track 5 is reached both ways and counts once.
TEST(Access, CrossingReachedBothWaysCountsOnce) {
    Template t = tech();
    Router router = pinInBand(t);
    Coord y = t.trackY(5);
    router.addMetal("B", {0, y - 70, 6 * t.siteWidth, y + 70});
    EXPECT_EQ(router.mconPoints("B").size(), 3u);
    EXPECT_EQ(router.via1Points("B").size(), 6u);
    EXPECT_EQ(router.accessPoints("B").size(), 8u);
}

// A via1 landing is 0.16 um along the track and 0.13 um across it from the crossing.
TEST(Access, ViaLandingKeepsSpacingOnBothSides) {
    Template t = tech();
    const Coord y = t.trackY(5), x = t.halfColumnX(5);
    const Coord along = t.rules.via1Size / 2 + t.rules.met1Via1EnclosureEnd;
    const Coord across = t.rules.via1Size / 2 + t.rules.met1Via1Enclosure;
    const Coord space = t.rules.met1Space;
    auto points = [&](const Rect &foreign) {
        Router router(t, 6 * t.siteWidth);
        router.addMetal("B", centred(x, y, 140, 140));
        router.addMetal("A", foreign);
        return router.via1Points("B").size();
    };
    EXPECT_EQ(points({x + along + space, 0, x + along + space + 140, t.rowHeight}), 1u);
    EXPECT_EQ(points({x + along + space - 5, 0, x + along + space + 135, t.rowHeight}), 0u);
    EXPECT_EQ(points({x - along - space - 140, 0, x - along - space, t.rowHeight}), 1u);
    EXPECT_EQ(points({x - along - space - 135, 0, x - along - space + 5, t.rowHeight}), 0u);
    EXPECT_EQ(points({0, y + across + space, 6 * t.siteWidth, y + across + space + 140}), 1u);
    EXPECT_EQ(points({0, y + across + space - 5, 6 * t.siteWidth, y + across + space + 135}), 0u);
    EXPECT_EQ(points({0, y - across - space - 140, 6 * t.siteWidth, y - across - space}), 1u);
    EXPECT_EQ(points({0, y - across - space - 135, 6 * t.siteWidth, y - across - space + 5}), 0u);
}

// The label of a pin reached by via1 alone goes on one of these nodes.
TEST(Access, LiNodesAreTheGridNodesInsideThePinsLi) {
    Template t = tech();
    auto nodes = pinInBand(t).liNodes("B");
    ASSERT_EQ(nodes.size(), 3u);
    for (int i = 0; i < 3; ++i) {
        EXPECT_EQ(nodes[i].half, 5);
        EXPECT_EQ(nodes[i].track, 4 + i);
    }
    EXPECT_TRUE(pinInBand(t).liNodes("Z").empty());
}

TEST(Access, PinWithoutMetOneHasNoViaPoints) {
    Template t = tech();
    EXPECT_TRUE(pinInBand(t).via1Points("B").empty());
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

// ROUTING
namespace {

// Net N in two pieces on track 5, half columns 3 and 9 of a six-site cell.
Router twoPieces(const Template &t) {
    Router router(t, 6 * t.siteWidth);
    router.addMetal("VGND", {0, -t.railWidth / 2, 6 * t.siteWidth, t.railWidth / 2});
    router.addMetal("VPWR", {0, t.rowHeight - t.railWidth / 2, 6 * t.siteWidth, t.rowHeight + t.railWidth / 2});
    router.addFixed("N", router.nodeRect({3, 5}));
    router.addFixed("N", router.nodeRect({9, 5}));
    return router;
}

}  // namespace

TEST(Routing, OpenLiPathTakesNoJumper) {
    Template t = tech();
    Router router = twoPieces(t);
    std::string why;
    ASSERT_TRUE(router.routeNets({"N"}, {}, 10, t.routingPasses, why)) << why;
    EXPECT_TRUE(router.jumpers().empty());
}

// A foreign li1 wall across every track at half column 6 leaves met1 as the only way over.
TEST(Routing, ForeignWallIsCrossedByOneJumper) {
    Template t = tech();
    Router router = twoPieces(t);
    router.addFixed("W", router.edgeRect({6, 1}, {6, 10}));
    std::string why;
    ASSERT_TRUE(router.routeNets({"N", "W"}, {}, 10, t.routingPasses, why)) << why;
    ASSERT_EQ(router.jumpers().size(), 1u);
    const Jumper &jumper = router.jumpers().front();
    EXPECT_EQ(jumper.net, "N");
    EXPECT_EQ(jumper.from.track, jumper.to.track);
    EXPECT_LE(std::min(jumper.from.half, jumper.to.half), 4);
    EXPECT_GE(std::max(jumper.from.half, jumper.to.half), 8);
    EXPECT_TRUE(router.conflicts().empty());
}

TEST(Routing, JumperIsStraightAndAtLeastTwoStepsLong) {
    Template t = tech();
    Router router = twoPieces(t);
    EXPECT_FALSE(router.jumper("N", {3, 5}, {4, 5}));
    EXPECT_TRUE(router.jumper("N", {3, 5}, {5, 5}));
    EXPECT_TRUE(router.jumper("N", {3, 5}, {3, 7}));
    EXPECT_FALSE(router.jumper("N", {3, 5}, {5, 7}));
}

// A bar along a half column still lands along the tracks, so its metal stays 0.14 um clear of wires
// on the tracks it does not cover (R19).
TEST(Routing, UprightJumperLandsAlongTheTracks) {
    Template t = tech();
    Router router = twoPieces(t);
    auto jumper = router.jumper("N", {3, 5}, {3, 7});
    ASSERT_TRUE(jumper);
    for (const Rect &landing : {jumper->landingFrom, jumper->landingTo}) {
        EXPECT_EQ(landing.width(), t.rules.mconSize + 2 * t.rules.met1MconEnclosureEnd);
        EXPECT_EQ(landing.height(), t.rules.mconSize + 2 * t.rules.met1MconEnclosure);
    }
    for (int track : {4, 8}) {
        Rect wire = centred(0, t.trackY(track), 2 * 6 * t.siteWidth, t.rules.met1Width);
        for (const Rect &metal : jumper->metal()) EXPECT_GE(std::max(gapY(metal, wire), gapX(metal, wire)), t.rules.met1Space);
    }
}

// The landing is 0.145 um past the mcon centre along the track and 0.115 um across it.
TEST(Routing, JumperKeepsMetOneSpacingToForeignMetal) {
    Template t = tech();
    Coord landingTop = t.trackY(5) + t.rules.mconSize / 2 + t.rules.met1MconEnclosure;
    Router atSpacing = twoPieces(t);
    atSpacing.addMetal("A", {0, landingTop + t.rules.met1Space, 6 * t.siteWidth, landingTop + t.rules.met1Space + 140});
    EXPECT_TRUE(atSpacing.jumper("N", {3, 5}, {9, 5}));
    Router inside = twoPieces(t);
    inside.addMetal("A", {0, landingTop + t.rules.met1Space - 5, 6 * t.siteWidth, landingTop + t.rules.met1Space + 135});
    EXPECT_FALSE(inside.jumper("N", {3, 5}, {9, 5}));
    EXPECT_TRUE(inside.jumper("N", {3, 4}, {9, 4}));
}

// H runs the whole width on track 5 and V the whole height at half column 6, so one of them jumps.
TEST(Routing, CrossingNetsAreNegotiated) {
    Template t = tech();
    Router router(t, 6 * t.siteWidth);
    router.addFixed("H", router.nodeRect({1, 5}));
    router.addFixed("H", router.nodeRect({11, 5}));
    router.addFixed("V", router.nodeRect({6, 1}));
    router.addFixed("V", router.nodeRect({6, 10}));
    std::string why;
    ASSERT_TRUE(router.routeNets({"H", "V"}, {}, 10, t.routingPasses, why)) << why;
    EXPECT_EQ(router.jumpers().size(), 1u);
    EXPECT_TRUE(router.conflicts().empty());

    Router limited(t, 6 * t.siteWidth);
    limited.addFixed("H", limited.nodeRect({1, 5}));
    limited.addFixed("H", limited.nodeRect({11, 5}));
    limited.addFixed("V", limited.nodeRect({6, 1}));
    limited.addFixed("V", limited.nodeRect({6, 10}));
    EXPECT_FALSE(limited.routeNets({"H", "V"}, {}, 10, 0, why));
    EXPECT_NE(why.find("clash after 0 routing passes"), std::string::npos) << why;
}

// A pin on a gate line between two met2 tracks (x = 0.905) is reached by landings on its own li1:
// each joins the via1 landings at 0.69 and 1.15, and stands alone, so it is lengthened to m1.6's
// 0.083 um2. Landings on neighbouring tracks would break ct.2, so tracks 4 and 6 are taken.
TEST(Access, PinLandingJoinsTheTracksBesideIt) {
    Template t = tech();
    const Coord width = 4 * t.siteWidth;
    Router router(t, width, {905});
    router.addMetal("VGND", {0, -t.railWidth / 2, width, t.railWidth / 2});
    router.addMetal("VPWR", {0, t.rowHeight - t.railWidth / 2, width, t.rowHeight + t.railWidth / 2});
    int line = router.lineAt(905);
    ASSERT_GT(line, 0);
    router.addFixed("B", router.edgeRect({line, 4}, {line, 6}));
    EXPECT_TRUE(router.accessPoints("B").empty());
    EXPECT_TRUE(router.addPinLanding("B"));
    EXPECT_EQ(router.accessPoints("B").size(), 2u);
    EXPECT_TRUE(router.addPinLanding("B"));
    EXPECT_FALSE(router.addPinLanding("B"));
    ASSERT_EQ(router.landings().size(), 2u);
    EXPECT_EQ(router.landings()[0].from.track, 4);
    EXPECT_EQ(router.landings()[1].from.track, 6);
    for (const Jumper &landing : router.landings()) {
        EXPECT_GE(um(landing.bar.width()) * um(landing.bar.height()), t.rules.met1Area);
        EXPECT_EQ(landing.bar.height(), t.rules.mconSize + 2 * t.rules.met1MconEnclosure);
    }
    auto points = router.accessPoints("B");
    ASSERT_EQ(points.size(), 4u);
    for (const Node &point : points) EXPECT_TRUE(router.x(point.half) == 690 || router.x(point.half) == 1150);
}

// A foreign met1 bar 0.1 um right of the gate line leaves no landing room.
TEST(Access, ForeignBarBesideThePinLeavesNoLanding) {
    Template t = tech();
    const Coord width = 4 * t.siteWidth;
    Router router(t, width, {905});
    int line = router.lineAt(905);
    router.addFixed("B", router.edgeRect({line, 4}, {line, 6}));
    router.addMetal("Y", {1005, 500, 1145, 3500});
    EXPECT_FALSE(router.addPinLanding("B"));
    EXPECT_TRUE(router.landings().empty());
}

// A pin landing is 0.37 um long, so on a line at x = 0.255 its left end lies 0.07 um from the side,
// half of m1.2 across the abutment, and is taken; on a line at 0.25 it is refused. The landing joins
// the via1 landing of the met2 track at 0.23.
TEST(Access, PinLandingHalfASpaceFromTheSideIsTaken) {
    Template t = tech();
    const Coord width = 4 * t.siteWidth;
    for (Coord lineX : {255, 250}) {
        Router router(t, width, {lineX});
        int line = router.lineAt(lineX);
        ASSERT_GT(line, 0);
        router.addFixed("A", router.nodeRect({line, 5}));
        EXPECT_TRUE(router.accessPoints("A").empty());
        const bool taken = router.addPinLanding("A");
        EXPECT_EQ(taken, lineX == 255) << "line at " << lineX;
        if (!taken) continue;
        ASSERT_EQ(router.landings().size(), 1u);
        EXPECT_EQ(router.landings()[0].bar.x0, t.rules.met1Space / 2);
        EXPECT_EQ(router.accessPoints("A").size(), 1u);
    }
}
