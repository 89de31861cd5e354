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

// FINGERS
namespace {

std::string foldError(const Subcircuit &circuit) {
    try {
        foldFingers(circuit);
    } catch (const NetlistError &error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Netlist, ReadsTotalWidthAndFingerCount) {
    Subcircuit circuit = readNetlist(cases("and2_two_fingers.spice"), nfet, pfet);
    ASSERT_EQ(circuit.devices.size(), 6u);
    EXPECT_EQ(circuit.devices[0].fingers, 1);
    EXPECT_EQ(circuit.devices[4].name, "Xout_down");
    EXPECT_EQ(circuit.devices[4].width, 1440);
    EXPECT_EQ(circuit.devices[4].fingers, 2);
    EXPECT_EQ(circuit.devices[5].width, 2500);
    EXPECT_EQ(circuit.devices[5].fingers, 2);
}

TEST(Netlist, FoldGivesFingersOfTheRowWidthInNetlistOrder) {
    Subcircuit folded = foldFingers(readNetlist(cases("and2_two_fingers.spice"), nfet, pfet));
    std::vector<std::string> names;
    for (const Device &device : folded.devices) {
        names.push_back(device.name);
        EXPECT_EQ(device.width, device.row == Row::N ? 720 : 1250) << device.name;
        EXPECT_EQ(device.fingers, 1) << device.name;
    }
    EXPECT_EQ(names, (std::vector<std::string>{"Xstack_a", "Xstack_b", "Xpull_up_a", "Xpull_up_b", "Xout_down.f1",
                                               "Xout_down.f2", "Xout_up.f1", "Xout_up.f2"}));
    const Device &first = folded.devices[4], &second = folded.devices[5];
    EXPECT_EQ(std::vector<std::string>({first.drain, first.gate, first.source, first.body}),
              std::vector<std::string>({second.drain, second.gate, second.source, second.body}));
    EXPECT_EQ(first.drain, "X");
}

TEST(Netlist, WidthOffTheRowsFingersFails) {
    std::string message = foldError(readNetlist(cases("off_finger_width.spice"), nfet, pfet));
    EXPECT_NE(message.find("Xout_down w=0.63 nf=1"), std::string::npos) << message;
    EXPECT_NE(message.find("N row's width 0.42 um"), std::string::npos) << message;
}

TEST(Netlist, WrongFingerCountFails) {
    std::string message = foldError(readNetlist(cases("wrong_finger_count.spice"), nfet, pfet));
    EXPECT_NE(message.find("Xout_down w=0.84 nf=1"), std::string::npos) << message;
    EXPECT_NE(message.find("state nf=2"), std::string::npos) << message;
}

TEST(Netlist, GarbledFingerCountFails) {
    for (const char *count : {"two", "0", "1.5", "-2", ""})
        EXPECT_THROW(parseNetlist(".subckt x A VNB\nXN0 A A A VNB " + nfet + " w=0.84 l=0.15 nf=" + count + "\n.ends\n", nfet, pfet),
                     NetlistError)
            << "nf=" << count;
}
