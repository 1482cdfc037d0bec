#include "spice/deck.h"

#include <cstdio>
#include <set>

#include "spice/thresholds.h"
#include "timing/words.h"
#include "util/error.h"
#include "util/files.h"

namespace stackarc {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& template_name) {
    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    int line = 1;
    while (position < text.size()) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out.append(text, position, std::string::npos);
            break;
        }
        // a brace of a SPICE expression just before the field, as in {{{RAMP_START}}+slew}
        while (open + 2 < text.size() && text[open + 2] == '{') ++open;
        for (size_t k = position; k < open; ++k)
            if (text[k] == '\n') ++line;
        out.append(text, position, open - position);
        size_t close = text.find("}}", open + 2);
        if (close == std::string::npos) throw InputError(template_name, line, "unterminated {{ field");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = fields.find(name);
        if (found == fields.end()) throw InputError(template_name, line, "no value for field {{" + name + "}}");
        out += found->second;
        used.insert(name);
        position = close + 2;
    }
    for (const auto& field : fields)
        if (!used.count(field.first))
            throw InputError(template_name, 0, "template has no field {{" + field.first + "}}");
    return out;
}

std::string read_template(const std::string& template_dir, const std::string& name) {
    std::string path = template_dir + "/" + name;
    try {
        return read_text(path);
    } catch (const std::exception&) {
        throw InputError(path, 0, "deck template is missing");
    }
}

std::string spice_number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::map<std::string, std::string> edge_measure_fields(const std::string& output, bool input_rises, bool output_rises,
                                                       double vdd) {
    return {{"OUTPUT", output},
            {"INPUT_EDGE", name(rise_fall(input_rises))},
            {"OUTPUT_EDGE", name(rise_fall(output_rises))},
            {"V_HALF", spice_number(vdd * kDelayShare)},
            {"V_FROM", spice_number(vdd * (output_rises ? kSlewLowerShare : kSlewUpperShare))},
            {"V_TO", spice_number(vdd * (output_rises ? kSlewUpperShare : kSlewLowerShare))}};
}

}  // namespace stackarc
