#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "commands.h"
#include "liberty/group_writer.h"
#include "liberty/reader.h"
#include "liberty/tie_variants.h"
#include "test_folder.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using stackarc::test::test_folder;
namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) { return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/synth/" + name; }

liberty::LibertyGroup test_library() { return liberty::read_liberty_file(case_path("tie_test.lib")); }

std::vector<std::string> names_of(const liberty::TieVariants& tied) {
    std::vector<std::string> names;
    for (const auto& variant : tied.variants) names.push_back(variant.name);
    return names;
}

const liberty::LibertyGroup& library_of(const liberty::LibertyGroup& root) { return *root.children("library").at(0); }

void set_area(liberty::LibertyGroup& root, const std::string& cell, const std::string& area) {
    for (auto& library : root.groups)
        for (auto& group : library.groups)
            if (group.type == "cell" && group.args[0] == cell)
                for (auto& [key, value] : group.simple)
                    if (key == "area") value = area;
}

std::string first_row(const liberty::LibertyGroup& timing, const std::string& table) {
    return timing.children(table).at(0)->complex_attribute("values")->at(0);
}

// Throws the InputError of a text that should fail, or fails the test
std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no InputError";
    return "";
}

const char* kBinateText = R"lib(library (binate) {
    cell (test_ao) {
        area : 6;
        pin (A) { direction : input; capacitance : 0.001; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (C) { direction : input; capacitance : 0.003; }
        pin (X) {
            direction : output;
            function : "(!A&!B) | (B&C)";
            timing () { related_pin : "A"; timing_sense : negative_unate; cell_rise (scalar) { values ("0.11"); } }
            timing () { related_pin : "B"; timing_sense : positive_unate; cell_rise (scalar) { values ("0.12"); } }
            timing () { related_pin : "B"; timing_sense : negative_unate; cell_rise (scalar) { values ("0.13"); } }
            timing () { related_pin : "C"; timing_sense : positive_unate; cell_rise (scalar) { values ("0.14"); } }
        }
    }
}
)lib";

}  // namespace

// TEST LIBRARY
// By increasing area: test_mux2i (S, A0, A1) gives NAND2 (A0 tied to S) and NOR2 (A1 tied to S),
// and the third partition does not depend on S. test_nand4 then adds only NAND3, because every
// two-block partition of it is NAND2.
TEST(TieVariants, CountFunctionPinsAndCapacitance) {
    auto tied = liberty::make_tie_variants(test_library(), "tie_test.lib");
    EXPECT_EQ(names_of(tied),
              (std::vector<std::string>{"test_mux2i__tie_S_A1", "test_mux2i__tie_S_A0", "test_nand4__tie_A_C_D"}));

    const auto& nand2 = tied.variants[0];
    EXPECT_EQ(nand2.cell, "test_mux2i");
    EXPECT_EQ(nand2.output, "Y");
    EXPECT_EQ(nand2.blocks, (std::vector<std::vector<std::string>>{{"S", "A0"}, {"A1"}}));
    EXPECT_EQ(nand2.function, "!S | !A1");
    EXPECT_EQ(tied.variants[1].function, "!S&!A0");
    EXPECT_EQ(tied.variants[2].function, "!A | !C | !D");
    EXPECT_EQ(tied.variants[2].blocks, (std::vector<std::vector<std::string>>{{"A", "B"}, {"C"}, {"D"}}));

    const auto& library = library_of(tied.root);
    ASSERT_EQ(library.children("cell").size(), 5u);
    const liberty::LibertyGroup* cell = library.child("cell", "test_mux2i__tie_S_A1");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(*cell->attribute("area"), "10");
    auto pins = cell->children("pin");
    ASSERT_EQ(pins.size(), 3u);
    EXPECT_EQ(pins[0]->args[0], "S");
    EXPECT_EQ(*pins[0]->attribute("capacitance"), "0.0086");  // S and A0 together
    EXPECT_EQ(pins[1]->args[0], "A1");
    EXPECT_EQ(*pins[1]->attribute("capacitance"), "0.0032");
    EXPECT_EQ(*pins[2]->attribute("function"), "!S | !A1");
}

// S has a positive and a negative group without a condition and one with a condition. The NAND2
// variant is negative in S, so it keeps the negative one only.
TEST(TieVariants, GroupWhoseSenseNoLongerFitsIsDropped) {
    auto tied = liberty::make_tie_variants(test_library(), "tie_test.lib");
    const liberty::LibertyGroup* output = library_of(tied.root).child("cell", "test_mux2i__tie_S_A1")->child("pin", "Y");
    auto timings = output->children("timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(*timings[0]->attribute("related_pin"), "S");
    EXPECT_EQ(*timings[0]->attribute("timing_sense"), "negative_unate");
    EXPECT_EQ(timings[0]->attribute("when"), nullptr);
    EXPECT_EQ(first_row(*timings[0], "cell_rise"), "0.1153, 0.1166");
    EXPECT_EQ(*timings[1]->attribute("related_pin"), "A1");
    EXPECT_EQ(first_row(*timings[1], "fall_transition"), "0.1725, 0.1738");
}

// Tying A to C makes an XNOR, which is binate in both pins: every group of A and of B is kept as non_unate
TEST(TieVariants, BinatePinKeepsBothGroups) {
    auto tied = liberty::make_tie_variants(liberty::read_liberty_text(kBinateText, "binate.lib"), "binate.lib");
    EXPECT_EQ(names_of(tied), (std::vector<std::string>{"test_ao__tie_A_C", "test_ao__tie_A_B"}));
    EXPECT_EQ(tied.variants[1].function, "(!A&!B) | (A&B)");

    const liberty::LibertyGroup* output = library_of(tied.root).child("cell", "test_ao__tie_A_B")->child("pin", "X");
    auto timings = output->children("timing");
    ASSERT_EQ(timings.size(), 3u);
    std::vector<std::string> kept;
    for (const auto* timing : timings) {
        EXPECT_EQ(*timing->attribute("timing_sense"), "non_unate");
        kept.push_back(*timing->attribute("related_pin") + " " + timing->children("cell_rise")[0]->complex_attribute("values")->at(0));
    }
    EXPECT_EQ(kept, (std::vector<std::string>{"A 0.11", "B 0.12", "B 0.13"}));

    const liberty::LibertyGroup* unate = library_of(tied.root).child("cell", "test_ao__tie_A_C")->child("pin", "X");
    auto unate_timings = unate->children("timing");
    ASSERT_EQ(unate_timings.size(), 2u);
    EXPECT_EQ(*unate_timings[0]->attribute("timing_sense"), "negative_unate");
    EXPECT_EQ(*unate_timings[1]->attribute("timing_sense"), "positive_unate");
}

// A real NAND2 takes the function, so no variant repeats it
TEST(TieVariants, VariantEqualToARealCellIsDropped) {
    liberty::LibertyGroup root = test_library();
    liberty::LibertyGroup nand2 = liberty::read_liberty_text(
        "cell (test_nand2) { area : 20; pin (A) { direction : input; } pin (B) { direction : input; }\n"
        "  pin (Y) { direction : output; function : \"!(A&B)\"; } }\n", "nand2").groups.at(0);
    root.groups.at(0).groups.push_back(nand2);

    auto tied = liberty::make_tie_variants(root, "tie_test.lib");
    EXPECT_EQ(names_of(tied), (std::vector<std::string>{"test_mux2i__tie_S_A0", "test_nand4__tie_A_C_D"}));
}

// The smallest cell gives a shared function, whichever cell comes first in the file
TEST(TieVariants, SmallestCellGivesASharedFunction) {
    auto tied = liberty::make_tie_variants(test_library(), "tie_test.lib");
    EXPECT_EQ(tied.variants[0].name, "test_mux2i__tie_S_A1");

    liberty::LibertyGroup root = test_library();
    set_area(root, "test_mux2i", "12.6");
    tied = liberty::make_tie_variants(root, "tie_test.lib");
    EXPECT_EQ(names_of(tied),
              (std::vector<std::string>{"test_nand4__tie_A_D", "test_nand4__tie_A_C_D", "test_mux2i__tie_S_A0"}));
    EXPECT_EQ(tied.variants[0].function, "!A | !D");
}

// With the kit's pin order A0, A1, S both the NAND2 and the NOR2 variant have pins A0 and A1
TEST(TieVariants, SameNameGetsASuffix) {
    auto tied = liberty::make_tie_variants(
        liberty::read_liberty_text("library (x) { cell (test_mux2i) { area : 10;\n"
                                   "  pin (A0) { direction : input; } pin (A1) { direction : input; }\n"
                                   "  pin (S) { direction : input; }\n"
                                   "  pin (Y) { direction : output; function : \"(!A0&!S) | (!A1&S)\"; } } }\n",
                                   "kit_order.lib"),
        "kit_order.lib");
    EXPECT_EQ(names_of(tied), (std::vector<std::string>{"test_mux2i__tie_A0_A1", "test_mux2i__tie_A0_A1__2"}));
    EXPECT_EQ(tied.variants[0].function, "!A0 | !A1");
    EXPECT_EQ(tied.variants[1].function, "!A0&!A1");
}

TEST(TieVariants, TechmapJoinsTiedPins) {
    auto tied = liberty::make_tie_variants(test_library(), "tie_test.lib");
    std::string text = liberty::tie_techmap(tied.variants);
    EXPECT_NE(text.find("module test_mux2i__tie_S_A1 (S, A1, Y);\n"
                        "    input S, A1;\n"
                        "    output Y;\n"
                        "    test_mux2i _TECHMAP_REPLACE_ (.S(S), .A0(S), .A1(A1), .Y(Y));\n"
                        "endmodule\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("test_nand4 _TECHMAP_REPLACE_ (.A(A), .B(A), .C(C), .D(D), .Y(Y));"), std::string::npos) << text;
}

// GROUP WRITER
TEST(TieVariants, WrittenLibraryReadsBackTheSame) {
    auto tied = liberty::make_tie_variants(test_library(), "tie_test.lib");
    liberty::LibertyGroup again = liberty::read_liberty_text(liberty::write_groups(tied.root), "again.lib");

    std::function<void(const liberty::LibertyGroup&, const liberty::LibertyGroup&)> same = [&](const liberty::LibertyGroup& a,
                                                                                 const liberty::LibertyGroup& b) {
        EXPECT_EQ(a.type, b.type);
        EXPECT_EQ(a.args, b.args);
        EXPECT_EQ(a.simple, b.simple) << a.type << " " << (a.args.empty() ? "" : a.args[0]);
        EXPECT_EQ(a.complex, b.complex) << a.type;
        ASSERT_EQ(a.groups.size(), b.groups.size()) << a.type;
        for (size_t i = 0; i < a.groups.size(); ++i) same(a.groups[i], b.groups[i]);
    };
    same(tied.root, again);

    std::string text = liberty::write_groups(tied.root);
    EXPECT_NE(text.find("    capacitive_load_unit (1, \"pf\");\n"), std::string::npos);
    EXPECT_NE(text.find("        area : 12.5;\n"), std::string::npos);
    EXPECT_NE(text.find("            function : \"!S | !A1\";\n"), std::string::npos);
}

// COMMAND AND BAD INPUT
TEST(TieVariants, CommandWritesLibraryAndTechmap) {
    fs::path folder = test_folder() / "tie";
    TieVariantsOptions options{case_path("tie_test.lib"), (folder / "tied.lib").string(), (folder / "tie.v").string()};
    ASSERT_EQ(run_tie_variants(options), 0);
    auto root = liberty::read_liberty_file(options.out);
    EXPECT_EQ(library_of(root).children("cell").size(), 5u);
    EXPECT_NE(read_text(options.techmap).find("module test_nand4__tie_A_C_D"), std::string::npos);
}

TEST(TieVariants, MissingOrGarbledFileFailsNamingIt) {
    fs::path folder = test_folder() / "bad";
    std::string out = (folder / "tied.lib").string(), techmap = (folder / "tie.v").string();

    std::string missing = case_path("absent.lib");
    EXPECT_NE(error_of([&] { run_tie_variants({missing, out, techmap}); }).find(missing), std::string::npos);

    std::string garbled = case_path("garbled.lib");
    std::string message = error_of([&] { run_tie_variants({garbled, out, techmap}); });
    EXPECT_NE(message.find(garbled + ":6:"), std::string::npos) << message;

    std::string bad_function = case_path("bad_function.lib");
    message = error_of([&] { run_tie_variants({bad_function, out, techmap}); });
    EXPECT_NE(message.find(bad_function + ":5:"), std::string::npos) << message;
    EXPECT_NE(message.find("test_nand2"), std::string::npos) << message;

    message = error_of([] { liberty::make_tie_variants(liberty::read_liberty_text("cell (x) { }\n", "bare.lib"), "bare.lib"); });
    EXPECT_NE(message.find("bare.lib: expected one library group"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(out));
}
