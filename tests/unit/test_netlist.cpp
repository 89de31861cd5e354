#include <gtest/gtest.h>

#include "netlist.h"

using namespace em12t;

namespace {

const std::string nfet = "sky130_fd_pr__nfet_01v8", pfet = "sky130_fd_pr__pfet_01v8";
std::string cases(const std::string &name) { return std::string(SOURCE_DIR) + "/tests/cases/" + name; }

}  // namespace

TEST(Netlist, ReadsTheInverter) {
    Subcircuit circuit = readNetlist(std::string(SOURCE_DIR) + "/cells/em12t_inv_1.spice", nfet, pfet);
    EXPECT_EQ(circuit.name, "em12t_inv_1");
    ASSERT_EQ(circuit.devices.size(), 2u);
    EXPECT_TRUE(circuit.isPort("A"));
    EXPECT_TRUE(circuit.isPort("Y"));
    int pRow = 0;
    for (const Device &device : circuit.devices) pRow += device.row == Row::P;
    EXPECT_EQ(pRow, 1);
}

TEST(Netlist, JoinsContinuationsAndReadsSuffixes) {
    Subcircuit circuit = readNetlist(cases("continued.spice"), nfet, pfet);
    ASSERT_EQ(circuit.devices.size(), 1u);
    EXPECT_EQ(circuit.devices[0].width, 500);
    EXPECT_EQ(circuit.devices[0].length, 150);
    EXPECT_EQ(circuit.devices[0].body, "VNB");
}

TEST(Netlist, MissingFileFails) {
    EXPECT_THROW(readNetlist(cases("no_such_cell.spice"), nfet, pfet), NetlistError);
}

TEST(Netlist, GarbledDeviceFails) {
    EXPECT_THROW(readNetlist(cases("garbled_device.spice"), nfet, pfet), NetlistError);
}

TEST(Netlist, UnknownModelFails) {
    EXPECT_THROW(readNetlist(cases("unknown_model.spice"), nfet, pfet), NetlistError);
}

TEST(Netlist, UnclosedSubcircuitFails) {
    EXPECT_THROW(readNetlist(cases("unclosed.spice"), nfet, pfet), NetlistError);
}

TEST(Netlist, BadLengthFails) {
    EXPECT_THROW(parseNetlist(".subckt x A VNB\nXN0 A A A VNB " + nfet + " w=wide l=0.15\n.ends\n", nfet, pfet), NetlistError);
    EXPECT_THROW(parseNetlist(".subckt x A VNB\nXN0 A A A VNB " + nfet + " w=0.5\n.ends\n", nfet, pfet), NetlistError);
}

TEST(Netlist, EmptyTextFails) {
    EXPECT_THROW(parseNetlist("* nothing here\n", nfet, pfet), NetlistError);
}
