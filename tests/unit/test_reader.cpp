#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <string>

#include "liberty/reader.h"
#include "util/error.h"

using namespace stackarc;

namespace {

int error_line(const std::string& text) {
    try {
        liberty::read_liberty_text(text, "small.lib");
    } catch (const InputError& error) {
        EXPECT_EQ(error.file(), "small.lib");
        EXPECT_EQ(std::string(error.what()).rfind("small.lib:" + std::to_string(error.line()) + ": ", 0), 0u)
            << error.what();
        return error.line();
    }
    ADD_FAILURE() << "accepted:\n" << text;
    return -1;
}

}  // namespace

TEST(LibertyReader, SmallLibrary) {
    std::string text =
        "/* sample */\n"
        "library (small) {\n"
        "  delay_model : table_lookup ;\n"
        "  capacitive_load_unit (1, \"pf\") ;\n"
        "  // line comment\n"
        "  cell (\"inv\") {\n"
        "    area : 3.75;\n"
        "    pin (A) { direction : input; capacitance : 0.002; }\n"
        "    pin (Y) {\n"
        "      direction : \"output\";\n"
        "      function : \"!A\";\n"
        "      timing () {\n"
        "        related_pin : \"A\";\n"
        "        timing_sense : negative_unate;\n"
        "        cell_rise (del_1_7_7) {\n"
        "          index_1 (\"0.01, 0.02\");\n"
        "          values (\"1, 2\", \\\n"
        "                  \"3, 4\");\n"
        "        }\n"
        "      }\n"
        "    }\n"
        "  }\n"
        "}\n";
    auto root = liberty::read_liberty_text(text, "small.lib");
    auto libraries = root.children("library");
    ASSERT_EQ(libraries.size(), 1u);
    const auto& library = *libraries[0];
    EXPECT_EQ(library.args, (std::vector<std::string>{"small"}));
    EXPECT_EQ(library.line, 2);
    ASSERT_NE(library.attribute("delay_model"), nullptr);
    EXPECT_EQ(*library.attribute("delay_model"), "table_lookup");
    ASSERT_NE(library.complex_attribute("capacitive_load_unit"), nullptr);
    EXPECT_EQ(*library.complex_attribute("capacitive_load_unit"), (std::vector<std::string>{"1", "pf"}));

    const liberty::LibertyGroup* cell = library.child("cell", "inv");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(*cell->attribute("area"), "3.75");
    EXPECT_EQ(cell->children("pin").size(), 2u);
    const liberty::LibertyGroup* output = cell->child("pin", "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(*output->attribute("direction"), "output");
    EXPECT_EQ(*output->attribute("function"), "!A");
    EXPECT_EQ(output->attribute("three_state"), nullptr);

    auto timings = output->children("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_TRUE(timings[0]->args.empty());
    EXPECT_EQ(*timings[0]->attribute("related_pin"), "A");
    EXPECT_EQ(*timings[0]->attribute("timing_sense"), "negative_unate");
    const liberty::LibertyGroup* table = timings[0]->child("cell_rise", "del_1_7_7");
    ASSERT_NE(table, nullptr);
    EXPECT_EQ(table->line, 15);
    EXPECT_EQ(*table->complex_attribute("values"), (std::vector<std::string>{"1, 2", "3, 4"}));
}

TEST(LibertyReader, GarbledTextFailsWithItsLine) {
    EXPECT_EQ(error_line("library (x) {\n  cell (a) {\n    area 5 ;\n  }\n}\n"), 3);
    EXPECT_EQ(error_line("library (x) {\n  cell (a) {\n    area : 5 ;\n"), 2);
    EXPECT_EQ(error_line("library (x) {\n  pin (A) {\n    function : \"A&B ;\n  }\n}\n"), 3);
    EXPECT_EQ(error_line("library (x) {\n  /* open\n  comment\n}\n"), 2);
    EXPECT_EQ(error_line("library (x) {\n}\n}\n"), 3);
    EXPECT_EQ(error_line("library (x) {\n  values (\"1\" \"2\");\n}\n"), 2);
    EXPECT_EQ(error_line("library (x) {\n  area : ;\n}\n"), 2);
    EXPECT_EQ(error_line("library (x) {\n  3area : 1;\n}\n"), 2);
}

TEST(LibertyReader, MissingFileFails) {
    EXPECT_THROW(liberty::read_liberty_file("/nonexistent/nokit.lib"), InputError);
}

// The kit's tt library must be installed; a missing one fails the test
TEST(LibertyReader, ReadsKitLibraryQuickly) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk_root && *pdk_root) << "PDK_ROOT is not set";
    std::string path = std::string(pdk_root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    ASSERT_TRUE(std::filesystem::exists(path)) << path;

    auto start = std::chrono::steady_clock::now();
    auto root = liberty::read_liberty_file(path);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_LT(seconds, 5.0);

    auto libraries = root.children("library");
    ASSERT_EQ(libraries.size(), 1u);
    EXPECT_GT(libraries[0]->children("cell").size(), 400u);
    const liberty::LibertyGroup* cell = libraries[0]->child("cell", "sky130_fd_sc_hd__ebufn_2");
    ASSERT_NE(cell, nullptr);
    const liberty::LibertyGroup* output = cell->child("pin", "Z");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(*output->attribute("three_state"), "(TE_B)");
    EXPECT_EQ(*output->attribute("function"), "(A)");

    std::set<std::string> types;
    for (const auto* timing : output->children("timing")) types.insert(*timing->attribute("timing_type"));
    EXPECT_EQ(types, (std::set<std::string>{"combinational", "three_state_enable", "three_state_disable"}));
}
