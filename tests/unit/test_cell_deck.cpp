#include <gtest/gtest.h>

#include "spice/cell_deck.h"

using namespace stackarc;

// DECK PARTS
TEST(CellDeck, WellsAreTiedToTheirRails) {
    CellSetup setup;
    setup.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.power = "VPWR";
    setup.ground = "VGND";
    setup.nwell = "VPB";
    setup.pwell = "VNB";
    EXPECT_EQ(port_list(setup), "A vgnd vgnd vpwr vpwr Y");
}

TEST(CellDeck, SideSourcesHoldTheStateLevels) {
    CellSetup setup;
    setup.corner.vdd = 1.8;
    EXPECT_EQ(side_sources(setup, {{"B", 1}, {"C", 0}}), "V_B B 0 1.8\nV_C C 0 0\n");
    EXPECT_EQ(side_sources(setup, {}), "");
}

// An eighth of the expected transition, held within 1 and 10 ps
TEST(CellDeck, TimeStepJustPastEachLimit) {
    EXPECT_DOUBLE_EQ(max_step_s(0.040), 5e-12);
    EXPECT_DOUBLE_EQ(max_step_s(0.0079), 1e-12);
    EXPECT_NEAR(max_step_s(0.0081), 1.0125e-12, 1e-24);
    EXPECT_NEAR(max_step_s(0.0799), 9.9875e-12, 1e-24);
    EXPECT_DOUBLE_EQ(max_step_s(0.0801), 10e-12);
    EXPECT_DOUBLE_EQ(max_step_s(-0.5), 1e-12);
}
