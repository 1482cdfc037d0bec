#include <gtest/gtest.h>

#include <functional>
#include <string>

#include <nlohmann/json.hpp>

#include "liberty/nldm_cell.h"
#include "util/error.h"
#include "util/files.h"

using namespace stackarc;
using nlohmann::json;

namespace {

std::string case_path(const std::string& name) {
    return std::string(STACKARC_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

// Reads the good case, lets the test change it and parses the result.
liberty::NldmCell read_changed(const std::function<void(json&)>& change) {
    json document = json::parse(read_text(case_path("test_nand2.nldm.json")));
    change(document);
    return liberty::read_nldm_text(document.dump(), "changed test_nand2");
}

}  // namespace

TEST(LibertyWriter, GarbledJsonFails) {
    EXPECT_THROW(liberty::read_nldm_text("{\"cell\": \"test_nand2\", ", "garbled"), InputError);
}

TEST(LibertyWriter, IndexMustRiseStrictly) {
    EXPECT_NO_THROW(read_changed([](json&) {}));
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_rise"]["index_1"] = {0.12, 0.01, 1.5}; }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_rise"]["index_1"] = {0.01, 0.12, 0.12}; }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_rise"]["index_2"] = {0.0005, 0.0735, 0.006}; }),
                 InputError);
}

TEST(LibertyWriter, RowOneEntryLongOrShortFails) {
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_rise"]["values"][1].push_back(0.9); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_rise"]["values"][2].erase(0); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_rise"]["values"].erase(2); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_rise"]["values"].push_back({1.1, 1.2, 1.3}); }),
                 InputError);
}

TEST(LibertyWriter, MissingOrWrongFieldsFail) {
    EXPECT_THROW(read_changed([](json& d) { d.erase("failures"); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["pins"]["A"].erase("fall_capacitance"); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["pins"]["Y"].erase("function"); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0].erase("when"); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_fall"].erase("index_2"); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["cell_fall"]["values"][0][0] = "fast"; }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["timing_sense"] = "unate"; }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["related_pin"] = "C"; }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"][0]["when"] = "B"; }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["arcs"].push_back(d["arcs"][0]); }), InputError);
    EXPECT_THROW(read_changed([](json& d) { d["area"] = 0; }), InputError);
}

TEST(LibertyWriter, ThreeStatePinNeedsItsCapacitance) {
    json document = json::parse(read_text(case_path("test_ebufn.nldm.json")));
    EXPECT_NO_THROW(liberty::read_nldm_text(document.dump(), "test_ebufn"));
    document["pins"]["Z"].erase("capacitance");
    EXPECT_THROW(liberty::read_nldm_text(document.dump(), "test_ebufn"), InputError);
}
