#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "logic/expression.h"

using namespace stackarc;
using logic::parse_expression;
using logic::truth_mask;

namespace {

uint64_t mask_of(const std::string& text, const std::vector<std::string>& inputs) {
    return truth_mask(parse_expression(text), inputs);
}

}  // namespace

// EXPRESSIONS
TEST(Expression, OperatorsAndPrecedence) {
    std::vector<std::string> ab{"A", "B"};
    EXPECT_EQ(mask_of("A", ab), 0b1010u);
    EXPECT_EQ(mask_of("!A", ab), 0b0101u);
    EXPECT_EQ(mask_of("A'", ab), 0b0101u);
    EXPECT_EQ(mask_of("A&B", ab), 0b1000u);
    EXPECT_EQ(mask_of("A*B", ab), 0b1000u);
    EXPECT_EQ(mask_of("A B", ab), 0b1000u);
    EXPECT_EQ(mask_of("A(B)", ab), 0b1000u);
    EXPECT_EQ(mask_of("A|B", ab), 0b1110u);
    EXPECT_EQ(mask_of("A+B", ab), 0b1110u);
    EXPECT_EQ(mask_of("A^B", ab), 0b0110u);
    EXPECT_EQ(mask_of("(A+B)'", ab), 0b0001u);
    EXPECT_EQ(mask_of("!(A&B)", ab), 0b0111u);
    EXPECT_EQ(mask_of("1", ab), 0b1111u);
    EXPECT_EQ(mask_of("0", ab), 0u);

    // AND binds tighter than OR, and XOR tighter than AND
    std::vector<std::string> abc{"A", "B", "C"};
    EXPECT_EQ(mask_of("A | B & C", abc), mask_of("A | (B & C)", abc));
    EXPECT_NE(mask_of("A | B & C", abc), mask_of("(A | B) & C", abc));
    EXPECT_EQ(mask_of("A & B ^ C", abc), mask_of("A & (B ^ C)", abc));
    EXPECT_NE(mask_of("A & B ^ C", abc), mask_of("(A & B) ^ C", abc));
    EXPECT_EQ(mask_of("!A B + C", abc), mask_of("(!A&B)|C", abc));
}

TEST(Expression, KitFunctionStrings) {
    std::vector<std::string> pins{"A1", "A2", "A3", "B1", "C1"};
    auto kit = mask_of("(!A1&!A2&!A3) | (!B1) | (!C1)", pins);
    EXPECT_EQ(kit, mask_of("!((A1|A2|A3)&B1&C1)", pins));
    EXPECT_EQ(parse_expression("(!VPWR + VGND)").variables(), (std::vector<std::string>{"VGND", "VPWR"}));
    EXPECT_EQ(mask_of("D[0] & D[1]", {"D[0]", "D[1]"}), 0b1000u);
}

TEST(Expression, MissingOrGarbledFails) {
    for (const std::string text :
         {"", "   ", "A &", "& A", "A | | B", "(A", "A)", "()", "A $ B", "!", "2A", "A | 'B", "\"A\"", "D[0"}) {
        EXPECT_THROW(parse_expression(text), logic::ExpressionError) << "accepted \"" << text << "\"";
    }
}

TEST(Expression, UnknownVariableFails) {
    auto expression = parse_expression("A & C");
    EXPECT_THROW(truth_mask(expression, {"A", "B"}), logic::ExpressionError);
}
