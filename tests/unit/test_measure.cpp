#include <gtest/gtest.h>

#include "spice/measure.h"

using namespace stackarc;

// MEASURE READER
TEST(MeasureReader, ReadsEveryPoint) {
    auto values = read_points({"@point 0 1.5E-10 2.0E-10 1.8", "@point 1 3e-10 4e-10 0"}, {0, 1}, 3);
    ASSERT_EQ(values.values.size(), 2u);
    EXPECT_TRUE(values.failed.empty());
    EXPECT_DOUBLE_EQ(values.values[1][1], 4e-10);
}

TEST(MeasureReader, FailedMeasureLeavesAnEmptyField) {
    // ngspice echoes nothing for a measure that found no crossing
    auto values = read_points({"@point 0 1.5E-10  1.8"}, {0}, 3);
    EXPECT_TRUE(values.values.empty());
    ASSERT_EQ(values.failed.count(0), 1u);
}

TEST(MeasureReader, MissingPointFails) {
    auto values = read_points({"@point 0 1 2 3"}, {0, 1}, 3);
    EXPECT_EQ(values.values.count(0), 1u);
    EXPECT_EQ(values.failed.at(1), "no result line");
}

TEST(MeasureReader, GarbledOrRepeatedLinesFail) {
    auto garbled = read_points({"@point 0 1.5E-10 nan 1.8", "@point 1 1e-10 2e-10x 1.8"}, {0, 1}, 3);
    EXPECT_TRUE(garbled.values.empty());
    EXPECT_EQ(garbled.failed.size(), 2u);
    auto repeated = read_points({"@point 0 1 2 3", "@point 0 1 2 3"}, {0}, 3);
    EXPECT_TRUE(repeated.values.empty());
    auto long_line = read_points({"@point 0 1 2 3 4"}, {0}, 3);
    EXPECT_TRUE(long_line.values.empty());
}

TEST(MeasureReader, TaggedLinesOnly) {
    auto lines = tagged_lines("Note: x\n@point 0 1 2\nError: &d: no such variable.\n@point 1 3 4\n");
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[1], "@point 1 3 4");
}
