#include <cstdlib>

#include <gtest/gtest.h>

#include "cell.h"
#include "placer.h"

using namespace em12t;

namespace {

Template tech() { return loadTemplate(std::string(SOURCE_DIR) + "/tech/em12t.toml"); }
Subcircuit read(const Template &template_, const std::string &path) {
    return readNetlist(std::string(SOURCE_DIR) + "/" + path, template_.nfet, template_.pfet);
}

}  // namespace

TEST(Placer, InverterTakesThreeSites) {
    Template t = tech();
    std::string why;
    auto placement = place(t, read(t, "cells/em12t_inv_1.spice"), {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->lastColumn, 1);
    EXPECT_EQ(placement->sites, 3);
}

TEST(Placer, AndTakesFiveSites) {
    Template t = tech();
    std::string why;
    auto placement = place(t, read(t, "cells/em12t_and2_1.spice"), {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(placement->sites, 5);
}

// R1: a diffusion break costs two empty gate columns.
TEST(Placer, UnrelatedDevicesBreakByTwoColumns) {
    Template t = tech();
    std::string why;
    auto placement = place(t, read(t, "tests/cases/unrelated_pair.spice"), {}, why);
    ASSERT_TRUE(placement) << why;
    EXPECT_EQ(std::abs(placement->column[0] - placement->column[1]), 3);
    EXPECT_EQ(placement->sites, 6);
}

TEST(Placer, UnrelatedDevicesOneColumnApartAreRejected) {
    Template t = tech();
    std::string why;
    PlacementRequest request;
    request.fixedColumn = {{0, 1}, {1, 3}};
    EXPECT_FALSE(place(t, read(t, "tests/cases/unrelated_pair.spice"), request, why));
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

TEST(Placer, ExhaustedRlimitFailsWithAReason) {
    Template t = tech();
    t.solverRlimit = 1000;
    t.maxWiden = 1;
    EXPECT_THROW(generateCell(t, read(t, "cells/em12t_and2_1.spice")), std::runtime_error);
}

TEST(Placer, TooWideDeviceFails) {
    Template t = tech();
    Subcircuit circuit = read(t, "cells/em12t_inv_1.spice");
    circuit.devices[0].width = t.ndiffMaxWidth + 10;
    circuit.devices[1].width = t.pdiffMaxWidth + 10;
    EXPECT_THROW(generateCell(t, circuit), std::runtime_error);
}
