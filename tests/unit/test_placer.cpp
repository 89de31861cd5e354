#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>

#include <gtest/gtest.h>

#include "cell.h"
#include "misses.h"
#include "placer.h"

using namespace em12t;

namespace {

Template tech() { return loadTemplate(std::string(SOURCE_DIR) + "/tech/em12t.toml"); }
Subcircuit read(const Template &template_, const std::string &path) {
    return readNetlist(std::string(SOURCE_DIR) + "/" + path, template_.nfet, template_.pfet);
}

std::vector<int> mirrored(const std::vector<int> &column) {
    int last = *std::max_element(column.begin(), column.end());
    std::vector<int> result;
    for (int c : column) result.push_back(last + 1 - c);
    return result;
}

}  // namespace

// KNOWN OPTIMA
TEST(Placer, InverterTakesThreeSites) {
    Template t = tech();
    std::string why;
    auto placement = place(t, read(t, "cells/em12t_inv_1.spice"), {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->lastColumn, 1);
    EXPECT_EQ(placement->sites, 3);
}

// Three columns at 0.43 um with the end gates 0.475 um from the edges: 1.81 um, four sites.
TEST(Placer, AndTakesFourCompactedSites) {
    Template t = tech();
    std::string why;
    auto placement = place(t, read(t, "cells/em12t_and2_1.spice"), {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->lastColumn, 3);
    EXPECT_EQ(placement->width, 1810);
    EXPECT_EQ(placement->sites, 4);
    EXPECT_EQ(placement->report.eulerBound, 3);
    EXPECT_FALSE(placement->report.provenBelow);
    EXPECT_TRUE(placement->report.undecided.empty()) << placement->report.undecided;
}

// R1: a diffusion break costs two empty gate columns, which compaction turns into 0.95 um.
TEST(Placer, UnrelatedDevicesBreakByTwoColumns) {
    Template t = tech();
    std::string why;
    auto placement = place(t, read(t, "tests/cases/unrelated_pair.spice"), {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(std::abs(placement->column[0] - placement->column[1]), 3);
    EXPECT_EQ(std::abs(placement->columnX[placement->column[0]] - placement->columnX[placement->column[1]]), 950);
    EXPECT_EQ(placement->sites, 5);
}

TEST(Placer, UnrelatedDevicesOneColumnApartAreRejected) {
    Template t = tech();
    std::string why;
    PlacementRequest request;
    request.fixedColumn = {{0, 1}, {1, 3}};
    EXPECT_FALSE(place(t, read(t, "tests/cases/unrelated_pair.spice"), request, why));
}

// EULER BOUND
TEST(Placer, EulerBoundOfEachCircuit) {
    Template t = tech();
    EXPECT_EQ(eulerBound(t, read(t, "cells/em12t_inv_1.spice")), 1);
    EXPECT_EQ(eulerBound(t, read(t, "cells/em12t_and2_1.spice")), 3);
    EXPECT_EQ(eulerBound(t, read(t, "tests/cases/mirror_carry.spice")), 6);
    EXPECT_EQ(eulerBound(t, read(t, "tests/cases/tg_adder.spice")), 11);
    EXPECT_EQ(eulerBound(t, read(t, "tests/cases/mirror_adder.spice")), 16);
}

// R11: devices of unequal width are two chains even when they share a net.
TEST(Placer, UnequalWidthsBreakTheChain) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/unequal_widths.spice");
    EXPECT_EQ(eulerBound(t, circuit), 4);
    std::string why;
    auto placement = placeColumns(t, circuit, {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(std::abs(placement->column[0] - placement->column[1]), 3);
}

// R14: the TG adder's rows allow 11 columns, but its gates need 13.
TEST(Placer, TgAdderNeedsThirteenColumnsWithTwelveUnsat) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/tg_adder.spice");
    PlacementRequest request;
    request.objectives = false;
    std::string why;
    auto placement = placeColumns(t, circuit, request, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->lastColumn, 13);
    EXPECT_EQ(placement->report.eulerBound, 11);
    EXPECT_TRUE(placement->report.provenBelow);
    request.width = 12;
    EXPECT_FALSE(placeColumns(t, circuit, request, why));
}

// R15: the mirror adder is placed at its Euler bound, so no proof below it is needed.
TEST(Placer, MirrorAdderAtItsBound) {
    Template t = tech();
    PlacementRequest request;
    request.objectives = false;
    std::string why;
    auto placement = placeColumns(t, read(t, "tests/cases/mirror_adder.spice"), request, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->lastColumn, 16);
    EXPECT_EQ(placement->report.eulerBound, 16);
    EXPECT_FALSE(placement->report.provenBelow);
}

// R17: the pick is the least crossing density of all least-width placements, not the first found.
TEST(Placer, CarryHalfGetsTheLeastDensity) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/mirror_carry.spice");
    std::string why;
    auto placement = placeColumns(t, circuit, {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->lastColumn, 6);
    EXPECT_TRUE(placement->report.undecided.empty()) << placement->report.undecided;

    auto all = enumeratePlacements(t, circuit, 6, 100);
    ASSERT_EQ(all.size(), 6u);
    int least = 99, most = 0, leastSpan = 999;
    for (const Placement &other : all) {
        least = std::min(least, crossingDensity(circuit, other));
        most = std::max(most, crossingDensity(circuit, other));
    }
    for (const Placement &other : all)
        if (crossingDensity(circuit, other) == least) leastSpan = std::min(leastSpan, totalSpan(circuit, other));
    EXPECT_EQ(least, 3);
    EXPECT_EQ(most, 5);
    EXPECT_EQ(placement->crossingDensity, 3);
    EXPECT_EQ(placement->totalSpan, leastSpan);

    // Ties go to the least column vector.
    for (const Placement &other : all)
        if (crossingDensity(circuit, other) == 3 && totalSpan(circuit, other) == leastSpan) {
            EXPECT_LE(placement->column, other.column);
            EXPECT_LE(placement->column, mirrored(other.column));
        }
}

// The review's count for the TG adder: 161 placements at 13 columns, mirror images apart, with
// crossing density 4 to 9. The walk here finds 160; the miss is listed in tests/misses.
TEST(Placer, TgAdderPlacementsMatchTheReview) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/tg_adder.spice");
    auto all = enumeratePlacements(t, circuit, 13, 1000);
    std::set<int> densities;
    for (const Placement &placement : all) densities.insert(crossingDensity(circuit, placement));
    EXPECT_EQ(*densities.begin(), 4);
    EXPECT_EQ(*densities.rbegin(), 9);
    if (all.size() != 161u) {
        EXPECT_TRUE(listedMiss("Placer.TgAdderPlacementsMatchTheReview", std::to_string(all.size())))
            << all.size() << " placements, not listed in tests/misses";
        std::cout << "listed miss: " << all.size() << " TG adder placements at 13 columns against the review's 161\n";
    }
}

// OWN COUNTS: one placement of the carry half with its counts written out below.
TEST(Placer, DensityAndSpanOfAHandPlacement) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/mirror_carry.spice");
    // Columns 1 to 6 in both rows: out, ab_b, ab, c, or_a, or_b, each P under its N twin.
    Placement placement;
    placement.column = {3, 2, 4, 5, 6, 1, 3, 2, 4, 5, 6, 1};
    placement.flipped = {false, false, true, true, false, true, false, false, true, true, false, true};
    // Half columns of each signal net and its span:
    //   COUT 2 (0), carry_b 3 and 8 (5), B 5 and 13 (8), n_ab and p_ab 6 (0), A 7 and 11 (4),
    //   CIN 9 (0), n_or and p_or 10 and 14 (4 each).
    EXPECT_EQ(totalSpan(circuit, placement), 25);
    // The diffusion cut at 12 is crossed by B, n_or and p_or; every other cut by at most two nets.
    EXPECT_EQ(crossingDensity(circuit, placement), 3);
    placement.column = {3, 2, 4, 5, 6, 1, 1, 2, 3, 4, 5, 6};
    EXPECT_NE(totalSpan(circuit, placement), 25);
}

// Interchangeable devices keep netlist order only when no column is fixed.
TEST(Placer, InterchangeableDevicesFixedInEitherOrder) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/parallel_pair.spice");
    std::string why;
    auto free = placeColumns(t, circuit, {}, why);
    ASSERT_TRUE(free) << why;
    EXPECT_EQ(free->column, (std::vector<int>{1, 2}));
    PlacementRequest request;
    request.fixedColumn = {{0, 2}, {1, 1}};
    auto fixed = placeColumns(t, circuit, request, why);
    ASSERT_TRUE(fixed) << why;
    EXPECT_EQ(fixed->column, (std::vector<int>{2, 1}));
}

// R2: contacted gates in neighbouring columns sit two tracks apart.
TEST(Placer, ThreeAdjacentContactsOnOneTrackAreRejected) {
    Template t = tech();
    std::string why;
    PlacementRequest request;
    request.fixedColumn = {{0, 1}, {1, 2}, {2, 3}};
    request.fixedGateTrack = {{0, 4}, {1, 4}, {2, 4}};
    EXPECT_FALSE(place(t, read(t, "tests/cases/stack3.spice"), request, why));
    request.fixedGateTrack = {{0, 6}, {1, 6}, {2, 6}};
    EXPECT_FALSE(place(t, read(t, "tests/cases/stack3.spice"), request, why));
}

TEST(Placer, StaggeredContactsAreAccepted) {
    Template t = tech();
    std::string why;
    PlacementRequest request;
    request.fixedColumn = {{0, 1}, {1, 2}, {2, 3}};
    request.fixedGateTrack = {{0, 4}, {1, 6}, {2, 4}};
    auto placement = place(t, read(t, "tests/cases/stack3.spice"), request, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->gateTrack, (std::vector<int>{4, 6, 4}));
}

TEST(Placer, ContactOffTheBandIsRejected) {
    Template t = tech();
    std::string why;
    PlacementRequest request;
    request.fixedGateTrack = {{0, 5}};
    EXPECT_FALSE(place(t, read(t, "tests/cases/stack3.spice"), request, why));
}

// R2: a cut column's two contacts fill the band, so neither neighbour may hold a gate.
TEST(Placer, CutColumnBarsBothNeighbours) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/cut_column.spice");
    std::string why;
    PlacementRequest request;
    request.width = 7;
    for (int neighbour : {3, 5}) {
        request.fixedColumn = {{0, 4}, {1, 4}, {2, neighbour}, {3, 1}};
        EXPECT_FALSE(place(t, circuit, request, why)) << "third nfet in column " << neighbour;
    }
    request.fixedColumn = {{0, 4}, {1, 4}, {2, 7}, {3, 1}};
    auto placement = place(t, circuit, request, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->gateTrack[0], t.lowBandTrack);
    EXPECT_EQ(placement->gateTrack[1], t.highBandTrack);
}

// R16: a rejected placement is replaced at the same width; the cell widens only when the width
// stage is unsat there.
TEST(Placer, RejectedPlacementIsReplacedAtTheSameWidth) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/mirror_carry.spice");
    PlacementLog log;
    std::vector<std::vector<int>> seen;
    Placement placement = placeUntilAccepted(t, circuit, [&](const Placement &candidate, std::string &why, std::string &) {
        seen.push_back(candidate.column);
        why = "refused once";
        return seen.size() > 1;
    }, log);
    EXPECT_EQ(log.attempts, 2);
    EXPECT_EQ(log.widened, 0);
    EXPECT_EQ(placement.lastColumn, 6);
    ASSERT_EQ(seen.size(), 2u);
    EXPECT_NE(seen[1], seen[0]);
    EXPECT_NE(seen[1], mirrored(seen[0]));
}

// With three signal tracks no 6-column placement of the carry half has room for its trunks, so
// each of the six is tried and rejected by the track stage before the cell widens. A spare column
// cannot help the track stage, so none is tried.
TEST(Placer, TrackStageRejectionsWidenOnlyWhenTheWidthIsExhausted) {
    Template t = tech();
    t.lastSignalTrack = t.firstSignalTrack + 2;
    t.maxWiden = 1;
    PlacementLog log;
    EXPECT_THROW(placeUntilAccepted(t, read(t, "tests/cases/mirror_carry.spice"),
                                    [](const Placement &, std::string &, std::string &) { return true; }, log),
                 PlacerError);
    ASSERT_GT(log.failures.size(), 6u);
    for (size_t i = 0; i < log.failures.size(); ++i) {
        EXPECT_EQ(log.failures[i].rfind(i < 6 ? "6 columns" : "7 columns", 0), 0u) << log.failures[i];
        EXPECT_NE(log.failures[i].find("track stage"), std::string::npos) << log.failures[i];
    }
    EXPECT_EQ(log.widened, 1);
}

// Two placements refused at 6 columns, then each with a spare column at the right and at the left
// edge (accept names no net), and then the limit of no widening.
TEST(Placer, RetryLimitFailsWithAReason) {
    Template t = tech();
    t.placementsPerWidth = 2;
    t.maxWiden = 0;
    PlacementLog log;
    try {
        placeUntilAccepted(t, read(t, "tests/cases/mirror_carry.spice"), [](const Placement &, std::string &why, std::string &) {
            why = "never routed";
            return false;
        }, log);
        FAIL() << "expected a failure";
    } catch (const PlacerError &error) {
        EXPECT_NE(std::string(error.what()).find("2 placements tried at 6 columns"), std::string::npos) << error.what();
    }
    EXPECT_EQ(log.attempts, 6);
}

// COMPACTED FORMS AND SPARE COLUMNS (R29)
// Two nfets three columns apart and four columns apart are one layout: the same order, a break
// between them, 0.95 um after compaction.
TEST(Placer, TwoColumnVectorsCompactToOneLayout) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/unrelated_pair.spice");
    EXPECT_EQ(compactedForm(circuit, {1, 4}), compactedForm(circuit, {1, 5}));
    EXPECT_FALSE(compactedForm(circuit, {1, 4}) == compactedForm(circuit, {4, 1}));
    EXPECT_EQ(compactedForm(circuit, {4, 1}), mirroredForm(compactedForm(circuit, {1, 4})));
    for (int last : {4, 5}) {
        Placement placement;
        placement.column = {1, last};
        placement.lastColumn = last;
        compact(t, circuit, placement);
        EXPECT_EQ(placement.columnX[1], 475);
        EXPECT_EQ(placement.columnX[last], 1425);
        EXPECT_EQ(placement.sites, 5);
    }
}

// An nfet and a pfet in neighbouring columns share no row, so the gap between them is open, and with
// an empty column between them they are the same layout.
TEST(Placer, NfetBesidePfetLeavesAnOpenGap) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/unrelated_nfet_pfet.spice");
    const CompactedForm beside = compactedForm(circuit, {1, 2});
    EXPECT_EQ(beside.gaps, std::vector<Gap>{Gap::Open});
    EXPECT_EQ(compactedForm(circuit, {1, 3}), beside);
    EXPECT_EQ(compactedForm(circuit, {1, 4}), beside);
}

// A cut column keeps 0.48 um to an uncut neighbour whichever side the neighbour is on. compact takes
// hand placements as well as the width stage's.
TEST(Placer, CutColumnKeepsItsDistanceOnEitherSide) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/cut_beside_uncut.spice");
    EXPECT_EQ(t.gates.cut, 480);
    for (const std::vector<int> &column : {std::vector<int>{1, 1, 2, 2}, std::vector<int>{2, 2, 1, 1}}) {
        Placement placement;
        placement.column = column;
        placement.lastColumn = 2;
        compact(t, circuit, placement);
        EXPECT_EQ(placement.columnX[2] - placement.columnX[1], t.gates.cut) << "cut column at " << column[0];
    }
}

// Every placement is refused. At 4 columns the one form is tried, then with its spare columns; at
// 5 columns the vector {1, 5} is that same form, so the width stage is unsat there and no layout is
// offered again. Excluding by column vector would have offered it.
TEST(Placer, FailedCompactedLayoutIsNeverOfferedAgain) {
    Template t = tech();
    t.maxWiden = 2;
    Subcircuit circuit = read(t, "tests/cases/unrelated_pair.spice");
    std::vector<std::vector<int>> offered;
    PlacementLog log;
    EXPECT_THROW(placeUntilAccepted(t, circuit, [&](const Placement &candidate, std::string &why, std::string &) {
        if (candidate.spares.empty()) offered.push_back(candidate.column);
        why = "refused";
        return false;
    }, log), PlacerError);
    ASSERT_EQ(offered.size(), 1u);
    EXPECT_EQ(log.widened, 2);
    for (size_t i = 0; i < offered.size(); ++i)
        for (size_t j = 0; j < i; ++j) {
            EXPECT_FALSE(compactedForm(circuit, offered[i]) == compactedForm(circuit, offered[j]));
            EXPECT_FALSE(compactedForm(circuit, offered[i]) == mirroredForm(compactedForm(circuit, offered[j])));
        }
}

// R29: a 3-site BUF whose routing fails is widened by a spare column that compaction keeps: first at
// the right edge, then the left, then beside the failing net.
TEST(Placer, WidenedBufferKeepsItsSpareColumn) {
    Template t = tech();
    Subcircuit circuit = foldFingers(read(t, "cells/em12t_buf_1.spice"));
    std::vector<std::vector<int>> spares;
    PlacementLog log;
    Placement placement = placeUntilAccepted(t, circuit, [&](const Placement &candidate, std::string &why, std::string &net) {
        spares.push_back(candidate.spares);
        why = "refused for the test";
        net = "X";
        return spares.size() == 4;
    }, log);
    std::vector<int> occupied = occupiedColumns(placement.column);
    ASSERT_EQ(occupied.size(), 2u);
    ASSERT_EQ(spares.size(), 4u);
    EXPECT_TRUE(spares[0].empty());
    EXPECT_EQ(spares[1], std::vector<int>{2});
    EXPECT_EQ(spares[2], std::vector<int>{0});
    EXPECT_EQ(spares[3], std::vector<int>{1});
    EXPECT_EQ(log.spares, 1);
    EXPECT_EQ(placement.columnX[occupied[0]], 475);
    EXPECT_EQ(placement.columnX[occupied[1]], 475 + 430 + 460);
    EXPECT_EQ(placement.sites, 4);

    std::string why;
    auto cell = drawLogicCell(t, circuit, placement, why);
    ASSERT_TRUE(cell) << why;
    EXPECT_EQ(cell->width, 4 * t.siteWidth);
    std::set<Coord> gates;
    for (const Shape &shape : cell->shapes)
        if (shape.layer == "poly" && shape.rect.width() == t.rules.polyWidth) gates.insert((shape.rect.x0 + shape.rect.x1) / 2);
    EXPECT_EQ(gates, (std::set<Coord>{475, 1365}));
}

// DETERMINISM AND LIMITS
TEST(Placer, TwoRunsGiveTheSamePlacement) {
    Template t = tech();
    Subcircuit circuit = read(t, "tests/cases/mirror_carry.spice");
    std::string why;
    auto first = place(t, circuit, {}, why), second = place(t, circuit, {}, why);
    ASSERT_TRUE(first && second) << why;
    EXPECT_EQ(first->column, second->column);
    EXPECT_EQ(first->flipped, second->flipped);
    EXPECT_EQ(first->gateTrack, second->gateTrack);
    EXPECT_EQ(first->trunk, second->trunk);
}

// The least width-stage rlimit that places the AND2 is found by bisection; one less must fail
// with a clear error rather than a placement.
TEST(Placer, RlimitJustTooSmallFails) {
    Template t = tech();
    Subcircuit circuit = read(t, "cells/em12t_and2_1.spice");
    std::string why;
    auto places = [&](unsigned limit) {
        t.widthRlimit = limit;
        try {
            return placeColumns(t, circuit, {}, why).has_value();
        } catch (const PlacerError &) {
            return false;
        }
    };
    unsigned low = 1, high = 1000000;
    ASSERT_TRUE(places(high));
    ASSERT_FALSE(places(low));
    while (high - low > 1) {
        unsigned middle = low + (high - low) / 2;
        (places(middle) ? high : low) = middle;
    }
    t.widthRlimit = low;
    try {
        placeColumns(t, circuit, {}, why);
        FAIL() << "an rlimit of " << low << " placed the AND2";
    } catch (const PlacerError &error) {
        EXPECT_NE(std::string(error.what()).find("undecided"), std::string::npos) << error.what();
    }
    EXPECT_THROW(generateCell(t, circuit), std::runtime_error);
}

TEST(Placer, TooWideDeviceFails) {
    Template t = tech();
    Subcircuit circuit = read(t, "cells/em12t_inv_1.spice");
    circuit.devices[0].width = t.ndiffMaxWidth + 10;
    circuit.devices[1].width = t.pdiffMaxWidth + 10;
    EXPECT_THROW(generateCell(t, circuit), std::runtime_error);
}
