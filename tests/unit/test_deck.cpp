#include <gtest/gtest.h>

#include <string>

#include "spice/deck.h"
#include "util/error.h"

using namespace stackarc;

// DECK TEMPLATES
TEST(DeckTemplate, FillsEveryField) {
    EXPECT_EQ(fill_template("* {{A}} and {{B}}\n", {{"A", "x"}, {"B", "y"}}, "t.sp"), "* x and y\n");
}

TEST(DeckTemplate, MissingOrUnusedFieldFails) {
    EXPECT_THROW(fill_template("* {{A}} {{B}}\n", {{"A", "x"}}, "t.sp"), InputError);
    EXPECT_THROW(fill_template("* {{A}}\n", {{"A", "x"}, {"C", "z"}}, "t.sp"), InputError);
    EXPECT_THROW(fill_template("* {{A\n", {{"A", "x"}}, "t.sp"), InputError);
}

TEST(DeckTemplate, ProjectTemplatesHaveTitleLines) {
    for (const char* name : {"table.sp", "table_point.sp", "capacitance.sp", "models.sp", "disable.sp", "disable_point.sp",
                             "off_capacitance.sp"}) {
        std::string text = read_template(std::string(STACKARC_SOURCE_DIR) + "/templates", name);
        if (std::string(name).find("_point.sp") == std::string::npos) {
            EXPECT_EQ(text.rfind("* ", 0), 0u) << name;
        }
    }
    EXPECT_THROW(read_template(std::string(STACKARC_SOURCE_DIR) + "/templates", "nokit.sp"), InputError);
}
