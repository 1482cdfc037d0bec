#include <gtest/gtest.h>

#include <cctype>
#include <filesystem>
#include <regex>
#include <set>
#include <string>
#include <vector>

#include "util/files.h"

namespace fs = std::filesystem;

namespace {

const std::string kSource = STACKARC_SOURCE_DIR;

// Names a document gives as ``Suite.Name`` (a unit test), ``Suite.python`` (a Python test file run
// by ctest) or ``Class.test_name`` (a case of a Python test file). Other dotted words are file names.
struct NamedTests {
    std::vector<std::string> unit, ctest, python;
};

NamedTests named_tests(const std::string& text) {
    NamedTests named;
    std::regex pattern("``([A-Za-z][A-Za-z0-9_]*)\\.([A-Za-z0-9_]+)``");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), pattern); it != std::sregex_iterator(); ++it) {
        std::string suite = (*it)[1], name = (*it)[2];
        if (name == "python") named.ctest.push_back(suite + "." + name);
        else if (name.rfind("test_", 0) == 0) named.python.push_back(suite + "." + name);
        else if (std::isupper(static_cast<unsigned char>(name[0]))) named.unit.push_back(suite + "." + name);
    }
    return named;
}

std::set<std::string> registered_unit_tests() {
    std::set<std::string> names;
    const auto* unit = ::testing::UnitTest::GetInstance();
    for (int s = 0; s < unit->total_test_suite_count(); ++s) {
        const auto* suite = unit->GetTestSuite(s);
        for (int t = 0; t < suite->total_test_count(); ++t)
            names.insert(std::string(suite->name()) + "." + suite->GetTestInfo(t)->name());
    }
    return names;
}

// Whether a Python test file under tests/unit/ holds `class Class` with `def test_name`
bool python_case_exists(const std::string& dotted) {
    std::string name_of_class = dotted.substr(0, dotted.find('.')), method = dotted.substr(dotted.find('.') + 1);
    for (const auto& entry : fs::directory_iterator(kSource + "/tests/unit")) {
        if (entry.path().extension() != ".py") continue;
        std::string text = stackarc::read_text(entry.path().string());
        if (text.find("class " + name_of_class + "(") != std::string::npos &&
            text.find("def " + method + "(") != std::string::npos)
            return true;
    }
    return false;
}

}  // namespace

TEST(DesignReview, ReadsTheKindsOfTestNames) {
    auto named = named_tests("``Fit.Recovers`` and ``MapFlow.python``, ``CsmReport.test_tables``, ``csm.sp``, "
                             "``CMakeLists.txt``, `Single.Quoted` and ``Broken.``");
    EXPECT_EQ(named.unit, std::vector<std::string>{"Fit.Recovers"});
    EXPECT_EQ(named.ctest, std::vector<std::string>{"MapFlow.python"});
    EXPECT_EQ(named.python, std::vector<std::string>{"CsmReport.test_tables"});
}

// A test that the review table names as covering a finding must run under that name
TEST(DesignReview, EveryNamedTestExists) {
    std::string path = kSource + "/doc/design_review.rst";
    ASSERT_TRUE(fs::exists(path)) << path;
    auto named = named_tests(stackarc::read_text(path));
    ASSERT_GT(named.unit.size(), 10u) << "the table names too few unit tests; is the document garbled?";

    auto registered = registered_unit_tests();
    for (const auto& name : named.unit) EXPECT_TRUE(registered.count(name)) << name << " is named but does not run";

    std::string cmake = stackarc::read_text(kSource + "/CMakeLists.txt");
    for (const auto& name : named.ctest)
        EXPECT_NE(cmake.find("add_test(NAME " + name + " "), std::string::npos) << name << " is named but does not run";
    for (const auto& name : named.python) EXPECT_TRUE(python_case_exists(name)) << name << " is named but does not run";
}

TEST(DesignReview, MissingNameIsFound) {
    auto registered = registered_unit_tests();
    EXPECT_TRUE(registered.count("DesignReview.EveryNamedTestExists"));
    EXPECT_FALSE(registered.count("DesignReview.NoSuchTest"));
    EXPECT_TRUE(python_case_exists("CsmReport.test_fit_tables_from_csm_json"));
    EXPECT_FALSE(python_case_exists("CsmReport.test_nokit"));
    EXPECT_FALSE(python_case_exists("NoSuchClass.test_fit_tables_from_csm_json"));
}
