#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "logic/expression.h"
#include "logic/sum_of_products.h"

using namespace stackarc;
using logic::parse_expression;
using logic::truth_mask;

namespace {

uint64_t mask_of(const std::string& text, const std::vector<std::string>& inputs) {
    return truth_mask(parse_expression(text), inputs);
}

}  // namespace

// SUM OF PRODUCTS
TEST(SumOfProducts, MinimalCoverUsesDontCares) {
    // ebufn_2 over (A, TE_B): 1 at A=1 TE_B=0, floating where TE_B=1
    EXPECT_EQ(logic::liberty_function(0b0010, 0b1100, {"A", "TE_B"}), "A");
    EXPECT_EQ(logic::liberty_function(0b1100, 0, {"A", "TE_B"}), "TE_B");
}

TEST(SumOfProducts, FunctionsReadBackEqual) {
    std::vector<std::string> pins{"A", "B", "C", "D"};
    for (const std::string text : {"!A | !B | !C | !D", "(A&B) | (C&D)", "A^B^C", "(A|B)&(C|D)", "!A&!B&C",
                                   "(A&!B&C) | (!A&B&!D) | (B&C&D)"}) {
        uint64_t mask = mask_of(text, pins);
        std::string written = logic::liberty_function(mask, 0, pins);
        EXPECT_EQ(mask_of(written, pins), mask) << text << " written as " << written;
    }
    EXPECT_EQ(logic::liberty_function(0, 0, pins), "0");
    EXPECT_EQ(logic::liberty_function(0xffff, 0, pins), "1");
    EXPECT_EQ(logic::liberty_function(mask_of("!A | !B | !C | !D", pins), 0, pins), "!A | !B | !C | !D");
}

TEST(SumOfProducts, SharedLiteralIsFactored) {
    std::vector<std::string> pins{"A1", "A2", "B1"};
    uint64_t mask = mask_of("!((A1&A2)|B1)", pins);
    std::string written = logic::liberty_function(mask, 0, pins);
    EXPECT_EQ(written, "!B1&(!A1 | !A2)");
    EXPECT_EQ(mask_of(written, pins), mask);
}

TEST(SumOfProducts, CoverPrefersFewerCubes) {
    auto cover = logic::minimal_cover(truth_mask(parse_expression("(A&B) | (!A&C) | (B&C)"), {"A", "B", "C"}), 0, 3);
    EXPECT_EQ(cover.size(), 2u);
}
