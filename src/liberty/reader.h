#pragma once

#include <string>
#include <utility>
#include <vector>

namespace stackarc::liberty {

// A Liberty group with its attributes; quotes are removed from every value and argument
struct LibertyGroup {
    std::string type;
    std::vector<std::string> args;
    std::vector<std::pair<std::string, std::string>> simple;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<LibertyGroup> groups;
    int line = 0;

    const std::string* attribute(const std::string& name) const;                 // first simple attribute, or null
    const std::vector<std::string>* complex_attribute(const std::string& name) const;  // first one, or null
    std::vector<const LibertyGroup*> children(const std::string& type) const;
    const LibertyGroup* child(const std::string& type, const std::string& name) const;  // first with args[0] == name
};

// Both return an unnamed root group whose children are the file's top-level groups (usually one library).
// They throw InputError naming the file and line.
LibertyGroup read_liberty_file(const std::string& path);
LibertyGroup read_liberty_text(const std::string& text, const std::string& name);

}  // namespace stackarc::liberty
