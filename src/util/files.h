#pragma once

#include <string>

#include <nlohmann/json.hpp>

namespace stackarc {

std::string read_text(const std::string& path);

// Writes through a temporary file and a rename, so a reader never sees half a file.
// Returns false when the file already held exactly this text and was left alone.
bool write_if_changed(const std::string& path, const std::string& text);

std::string sha256_hex(const std::string& data);

// Parses a JSON file; a missing or unreadable file throws InputError naming it and `what` it is
nlohmann::json read_json_file(const std::string& path, const std::string& what);

}  // namespace stackarc
