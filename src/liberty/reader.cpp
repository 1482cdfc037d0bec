#include "liberty/reader.h"

#include <cctype>
#include <fstream>
#include <sstream>

#include "util/error.h"

namespace stackarc::liberty {

const std::string* LibertyGroup::attribute(const std::string& name) const {
    for (const auto& [key, value] : simple)
        if (key == name) return &value;
    return nullptr;
}

const std::vector<std::string>* LibertyGroup::complex_attribute(const std::string& name) const {
    for (const auto& [key, values] : complex)
        if (key == name) return &values;
    return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& kind) const {
    std::vector<const LibertyGroup*> found;
    for (const auto& group : groups)
        if (group.type == kind) found.push_back(&group);
    return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& kind, const std::string& name) const {
    for (const auto& group : groups)
        if (group.type == kind && !group.args.empty() && group.args[0] == name) return &group;
    return nullptr;
}

namespace {

class Parser {
public:
    Parser(const std::string& text, const std::string& name) : text_(text), name_(name) {}

    LibertyGroup parse() {
        LibertyGroup root;
        root.line = 1;
        for (;;) {
            skip_blank();
            if (at_end()) break;
            if (peek() == '}') fail("unexpected '}'");
            statement(root);
        }
        return root;
    }

private:
    bool at_end() const { return position_ >= text_.size(); }
    char peek() const { return text_[position_]; }

    [[noreturn]] void fail(const std::string& what) const { throw InputError(name_, line_, what); }
    [[noreturn]] void fail_at(int line, const std::string& what) const { throw InputError(name_, line, what); }

    // A backslash before the end of a line joins the next line
    bool skip_continuation() {
        if (peek() != '\\') return false;
        size_t next = position_ + 1;
        while (next < text_.size() && (text_[next] == ' ' || text_[next] == '\t' || text_[next] == '\r')) ++next;
        if (next < text_.size() && text_[next] != '\n') return false;
        position_ = next + (next < text_.size() ? 1 : 0);
        ++line_;
        return true;
    }

    bool skip_comment() {
        if (peek() != '/' || position_ + 1 >= text_.size()) return false;
        char second = text_[position_ + 1];
        if (second == '/') {
            while (!at_end() && peek() != '\n') ++position_;
            return true;
        }
        if (second != '*') return false;
        int start = line_;
        size_t end = text_.find("*/", position_ + 2);
        if (end == std::string::npos) fail_at(start, "comment is not closed");
        for (size_t i = position_; i < end; ++i)
            if (text_[i] == '\n') ++line_;
        position_ = end + 2;
        return true;
    }

    void skip_blank() {
        while (!at_end()) {
            char c = peek();
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
                ++position_;
            } else if (!skip_continuation() && !skip_comment()) {
                return;
            }
        }
    }

    void skip_spaces() {
        while (!at_end()) {
            char c = peek();
            if (c == ' ' || c == '\t' || c == '\r') ++position_;
            else if (!skip_continuation() && !skip_comment()) return;
        }
    }

    static bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
    static bool name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.'; }

    std::string name() {
        if (at_end() || !name_start(peek())) {
            if (at_end()) fail("unexpected end of file");
            fail(std::string("expected an attribute or group name, found '") + peek() + "'");
        }
        size_t begin = position_;
        while (!at_end() && name_char(peek())) ++position_;
        return text_.substr(begin, position_ - begin);
    }

    std::string quoted() {
        int start = line_;
        ++position_;
        std::string value;
        while (!at_end() && peek() != '"') {
            if (peek() == '\\' && position_ + 1 < text_.size()) {
                if (skip_continuation()) continue;
                value += text_[position_ + 1];
                position_ += 2;
                continue;
            }
            if (peek() == '\n') ++line_;
            value += peek();
            ++position_;
        }
        if (at_end()) fail_at(start, "string is not closed");
        ++position_;
        return value;
    }

    static std::string trimmed(const std::string& text) {
        size_t begin = text.find_first_not_of(" \t\r");
        if (begin == std::string::npos) return "";
        return text.substr(begin, text.find_last_not_of(" \t\r") - begin + 1);
    }

    std::string simple_value(const std::string& attribute) {
        skip_spaces();
        if (!at_end() && peek() == '"') return quoted();
        size_t begin = position_;
        while (!at_end() && peek() != ';' && peek() != '\n' && peek() != '}' && peek() != '{') ++position_;
        std::string value = trimmed(text_.substr(begin, position_ - begin));
        if (value.empty()) fail("missing value for '" + attribute + "'");
        return value;
    }

    std::vector<std::string> arguments() {
        ++position_;
        std::vector<std::string> values;
        skip_blank();
        if (!at_end() && peek() == ')') {
            ++position_;
            return values;
        }
        for (;;) {
            skip_blank();
            if (at_end()) fail("unexpected end of file in an argument list");
            if (peek() == '"') {
                values.push_back(quoted());
            } else {
                size_t begin = position_;
                while (!at_end() && peek() != ',' && peek() != ')' && peek() != '\n' && peek() != ';' &&
                       peek() != '{' && peek() != '}' && peek() != '"')
                    ++position_;
                std::string value = trimmed(text_.substr(begin, position_ - begin));
                if (value.empty()) fail("missing argument");
                values.push_back(value);
            }
            skip_blank();
            if (at_end()) fail("unexpected end of file in an argument list");
            if (peek() == ',') {
                ++position_;
                continue;
            }
            if (peek() == ')') {
                ++position_;
                return values;
            }
            fail(std::string("expected ',' or ')' in an argument list, found '") + peek() + "'");
        }
    }

    void statement(LibertyGroup& parent) {
        int start = line_;
        std::string key = name();
        skip_spaces();
        if (at_end()) fail("unexpected end of file after '" + key + "'");

        // SIMPLE ATTRIBUTE
        if (peek() == ':') {
            ++position_;
            std::string value = simple_value(key);
            skip_spaces();
            if (!at_end() && peek() == ';') ++position_;
            parent.simple.emplace_back(std::move(key), std::move(value));
            return;
        }
        if (peek() != '(') fail("expected ':' or '(' after '" + key + "'");

        // GROUP OR COMPLEX ATTRIBUTE
        std::vector<std::string> values = arguments();
        skip_blank();
        if (!at_end() && peek() == '{') {
            ++position_;
            LibertyGroup group;
            group.type = std::move(key);
            group.args = std::move(values);
            group.line = start;
            for (;;) {
                skip_blank();
                if (at_end()) fail_at(start, "group '" + group.type + "' is not closed");
                if (peek() == '}') {
                    ++position_;
                    break;
                }
                statement(group);
            }
            skip_spaces();
            if (!at_end() && peek() == ';') ++position_;
            parent.groups.push_back(std::move(group));
            return;
        }
        if (!at_end() && peek() == ';') ++position_;
        parent.complex.emplace_back(std::move(key), std::move(values));
    }

    const std::string& text_;
    const std::string& name_;
    size_t position_ = 0;
    int line_ = 1;
};

}  // namespace

LibertyGroup read_liberty_text(const std::string& text, const std::string& name) { return Parser(text, name).parse(); }

LibertyGroup read_liberty_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path, 0, "cannot open Liberty file");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return read_liberty_text(buffer.str(), path);
}

}  // namespace stackarc::liberty
