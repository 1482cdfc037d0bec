#include <gtest/gtest.h>

#include <string>

#include "netlist/spice_reader.h"
#include "util/error.h"

using namespace stackarc;
using netlist::Polarity;

namespace {

std::string case_path(const std::string& relative) { return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/" + relative; }

std::string cell_path(const std::string& cell) { return case_path("netlists/sky130_fd_sc_hd__" + cell + ".spice"); }

// Message must name the file and, when line > 0, that line
void expect_input_error(const std::string& path, const std::string& cell, int line, const std::string& words) {
    try {
        netlist::read_subcircuit(path, cell);
        ADD_FAILURE() << path << " was read without an error";
    } catch (const InputError& error) {
        std::string message = error.what();
        EXPECT_EQ(error.file(), path);
        EXPECT_EQ(error.line(), line) << message;
        std::string location = line > 0 ? path + ":" + std::to_string(line) + ":" : path + ":";
        EXPECT_EQ(message.rfind(location, 0), 0u) << message;
        EXPECT_NE(message.find(words), std::string::npos) << message;
    }
}

}  // namespace

// EXTRACTED CELLS
TEST(Netlist, ReadsNand4Extraction) {
    auto cell = netlist::read_subcircuit(cell_path("nand4_2"), "sky130_fd_sc_hd__nand4_2");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(cell.transistors.size(), 16u);
    EXPECT_EQ(cell.capacitors.size(), 60u);
    EXPECT_EQ(cell.line, 3);

    const auto& x1 = cell.transistors[1];
    EXPECT_EQ(x1.name, "X1");
    EXPECT_EQ(x1.polarity, Polarity::nmos);
    EXPECT_EQ(x1.drain, "a_471_47#");
    EXPECT_EQ(x1.gate, "B");
    EXPECT_EQ(x1.source, "a_277_47#");
    EXPECT_EQ(x1.bulk, "VNB");
    EXPECT_DOUBLE_EQ(x1.width, 0.65);
    EXPECT_DOUBLE_EQ(x1.length, 0.15);
    EXPECT_EQ(x1.multiplier, 1);
    EXPECT_EQ(cell.transistors[0].polarity, Polarity::pmos);

    EXPECT_EQ(cell.capacitors[4].name, "C4");
    EXPECT_EQ(cell.capacitors[4].value, 0.0);
    EXPECT_NEAR(cell.capacitors[0].value, 0.04347e-15, 1e-22);
}

TEST(Netlist, ReadsEverySampleCell) {
    for (const std::string cell : {"nand4_2", "a2bb2o_1", "mux2i_1", "o311ai_1", "ebufn_2", "buf_8", "inv_1"}) {
        auto subcircuit = netlist::read_subcircuit(cell_path(cell), "sky130_fd_sc_hd__" + cell);
        EXPECT_FALSE(subcircuit.transistors.empty()) << cell;
    }
}

TEST(Netlist, JoinsContinuationsAndDropsComments) {
    std::string text =
        "* header\n"
        ".subckt other A Y\n"
        "X0 Y A Y Y nowhere w=1\n"
        ".ends\n"
        ".SUBCKT inv A VGND VNB VPB\n"
        "+ VPWR Y\n"
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt $ first finger\n"
        "+ w = 0.65 l=0.15 m=2\n"
        "* a comment line between cards\n"
        "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1u l=150n ; trailing\n"
        "C0 A Y 1.5fF\n"
        ".ENDS inv\n";
    auto cell = netlist::parse_subcircuit(text, "inline.spice", "inv");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(cell.transistors.size(), 2u);
    EXPECT_EQ(cell.transistors[0].multiplier, 2);
    EXPECT_DOUBLE_EQ(cell.transistors[0].width, 0.65);
    EXPECT_EQ(cell.transistors[0].line, 7);
    EXPECT_EQ(cell.transistors[1].polarity, Polarity::pmos);
    EXPECT_DOUBLE_EQ(cell.transistors[1].width, 1e-6);
    ASSERT_EQ(cell.capacitors.size(), 1u);
    EXPECT_NEAR(cell.capacitors[0].value, 1.5e-15, 1e-24);
}

TEST(Netlist, SpiceNumbers) {
    EXPECT_DOUBLE_EQ(netlist::parse_spice_number("0"), 0.0);
    EXPECT_DOUBLE_EQ(netlist::parse_spice_number("2.5"), 2.5);
    EXPECT_DOUBLE_EQ(netlist::parse_spice_number("1e-3"), 1e-3);
    EXPECT_DOUBLE_EQ(netlist::parse_spice_number("3meg"), 3e6);
    EXPECT_DOUBLE_EQ(netlist::parse_spice_number("3M"), 3e-3);
    EXPECT_DOUBLE_EQ(netlist::parse_spice_number("4pF"), 4e-12);
    EXPECT_THROW(netlist::parse_spice_number("abc"), std::invalid_argument);
    EXPECT_THROW(netlist::parse_spice_number("1.2.3"), std::invalid_argument);
    EXPECT_THROW(netlist::parse_spice_number(""), std::invalid_argument);
    EXPECT_THROW(netlist::parse_spice_number("1x"), std::invalid_argument);
}

// BAD NETLISTS
TEST(Netlist, GarbledLineFails) {
    expect_input_error(case_path("netlists_bad/garbled_line.spice"), "inv_garbled", 4, "cannot read length '0.1.5'");
}

TEST(Netlist, TruncatedFileFails) {
    expect_input_error(case_path("netlists_bad/truncated.spice"), "inv_truncated", 6, "no .ends");
}

TEST(Netlist, UnknownModelFails) {
    expect_input_error(case_path("netlists_bad/unknown_model.spice"), "inv_unknown_model", 4,
                       "unknown device model 'sky130_fd_pr__nfet_g5v0d10v5'");
}

TEST(Netlist, MissingSubcircuitFails) {
    expect_input_error(cell_path("inv_1"), "sky130_fd_sc_hd__inv_2", 0, "no subcircuit 'sky130_fd_sc_hd__inv_2'");
}

TEST(Netlist, PortThatNoDeviceTouchesFails) {
    expect_input_error(case_path("netlists_bad/unused_port.spice"), "inv_unused_port", 3, "port 'B'");
}

TEST(Netlist, MissingFileFails) {
    expect_input_error(case_path("netlists_bad/absent.spice"), "inv", 0, "cannot open");
}

TEST(Netlist, UnparsableCardsFail) {
    auto fails_at = [](const std::string& text, int line) {
        try {
            netlist::parse_subcircuit(text, "inline.spice", "inv");
            ADD_FAILURE() << "accepted:\n" << text;
        } catch (const InputError& error) {
            EXPECT_EQ(error.line(), line) << error.what();
        }
    };
    std::string head = ".subckt inv A VGND VNB VPB VPWR Y\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
    fails_at(head + "X0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n", 3);
    fails_at(head + "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ends\n", 3);
    fails_at(head + "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=0\n.ends\n", 3);
    fails_at(head + "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nR0 A Y 10\n.ends\n", 4);
    fails_at(head + "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 A Y\n.ends\n", 4);
    fails_at(head + "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.param x=1\n.ends\n", 4);
    fails_at("+ w=1\n" + head + ".ends\n", 1);
}
