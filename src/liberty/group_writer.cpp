#include "liberty/group_writer.h"

#include <cstdlib>
#include <sstream>

namespace stackarc::liberty {

namespace {

bool is_number(const std::string& text) {
    if (text.empty()) return false;
    char* end = nullptr;
    std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size();
}

bool always_quoted(const std::string& attribute) {
    return attribute == "values" || attribute.rfind("index_", 0) == 0;
}

std::string escaped(const std::string& text) {
    std::string result = "\"";
    for (char c : text) {
        if (c == '"' || c == '\\') result += '\\';
        result += c;
    }
    return result + "\"";
}

std::string value_text(const std::string& value) {
    if (is_number(value) || value == "true" || value == "false") return value;
    return escaped(value);
}

class GroupWriter {
public:
    void group(const LibertyGroup& group, int depth) {
        line(depth, group.type + " (" + arguments(group.type, group.args, depth) + ") {");
        for (const auto& [name, value] : group.simple) line(depth + 1, name + " : " + value_text(value) + ";");
        for (const auto& [name, values] : group.complex)
            line(depth + 1, name + " (" + arguments(name, values, depth + 1) + ");");
        for (const auto& child : group.groups) this->group(child, depth + 1);
        line(depth, "}");
    }

    std::string text() const { return out_.str(); }

private:
    void line(int depth, const std::string& text) { out_ << std::string(4 * depth, ' ') << text << "\n"; }

    // Table rows go one to a line, joined by backslash continuations
    static std::string arguments(const std::string& name, const std::vector<std::string>& values, int depth) {
        bool quote_all = always_quoted(name);
        std::string text;
        for (size_t i = 0; i < values.size(); ++i) {
            if (i > 0) text += quote_all ? ", \\\n" + std::string(4 * depth + 4, ' ') : ", ";
            text += quote_all ? escaped(values[i]) : value_text(values[i]);
        }
        return text;
    }

    std::ostringstream out_;
};

}  // namespace

std::string write_groups(const LibertyGroup& root) {
    GroupWriter writer;
    for (const auto& group : root.groups) writer.group(group, 0);
    return writer.text();
}

}  // namespace stackarc::liberty
