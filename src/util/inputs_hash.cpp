#include "util/inputs_hash.h"

#include <algorithm>
#include <filesystem>
#include <sstream>

#include "util/error.h"
#include "util/files.h"

namespace stackarc {

namespace fs = std::filesystem;

namespace {

const std::string kLinePrefix = "/* flow inputs sha256 ";

bool hidden(const fs::path& path) {
    std::string name = path.filename().string();
    return !name.empty() && name[0] == '.';
}

bool hex_digest(const std::string& text) {
    return text.size() == 64 && std::all_of(text.begin(), text.end(), [](char c) {
               return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f');
           });
}

}  // namespace

const std::vector<std::string>& flow_inputs() {
    static const std::vector<std::string> inputs = {"CMakeLists.txt", "config", "extract", "src", "templates"};
    return inputs;
}

std::string flow_inputs_hash(const std::string& root) {
    std::vector<std::string> files;
    for (const auto& input : flow_inputs()) {
        fs::path path = fs::path(root) / input;
        if (fs::is_regular_file(path)) {
            files.push_back(input);
            continue;
        }
        if (!fs::is_directory(path)) throw InputError(path.string(), 0, "flow input is missing");

        // hidden files (editor swap files) are no input of the flow
        for (auto it = fs::recursive_directory_iterator(path); it != fs::recursive_directory_iterator(); ++it) {
            if (hidden(it->path())) {
                if (it->is_directory()) it.disable_recursion_pending();
                continue;
            }
            if (it->is_regular_file()) files.push_back(fs::relative(it->path(), root).generic_string());
        }
    }
    std::sort(files.begin(), files.end());

    std::string manifest;
    for (const auto& file : files) manifest += sha256_hex(read_text((fs::path(root) / file).string())) + "  " + file + "\n";
    return sha256_hex(manifest);
}

std::string inputs_hash_line(const std::string& hash) {
    std::string names;
    for (const auto& input : flow_inputs()) names += (names.empty() ? "" : ", ") + input;
    return kLinePrefix + hash + " (" + names + ") */";
}

std::string library_inputs_hash(const std::string& library_path) {
    std::istringstream text(read_text(library_path));
    std::string line, hash;
    int number = 0, found_at = 0;
    while (std::getline(text, line)) {
        ++number;
        if (line.rfind(kLinePrefix, 0) != 0) continue;
        if (found_at) throw InputError(library_path, number, "a second flow inputs line (the first is line " + std::to_string(found_at) + ")");
        found_at = number;
        std::string rest = line.substr(kLinePrefix.size());
        hash = rest.substr(0, rest.find(' '));
        if (!hex_digest(hash)) throw InputError(library_path, number, "garbled flow inputs hash '" + hash + "'");
    }
    if (!found_at) throw InputError(library_path, 0, "no flow inputs line in the header");
    return hash;
}

}  // namespace stackarc
