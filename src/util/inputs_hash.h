#pragma once

#include <optional>
#include <string>
#include <vector>

namespace stackarc {

// Files and folders under the project root whose content can change what the flow writes
const std::vector<std::string>& flow_inputs();

// sha256 over the lines "sha256(content)  path" of every file of the flow inputs, sorted by path.
// It equals `find CMakeLists.txt config extract src templates -type f | LC_ALL=C sort | xargs sha256sum
// | sha256sum` where no name starts with a dot, so a shell can recompute it. A missing input fails.
std::string flow_inputs_hash(const std::string& root);

// Header comment of a library that names the hash
std::string inputs_hash_line(const std::string& hash);

// The hash named in a library's header. A file without the line, with it twice or with a
// garbled hash throws InputError naming the file.
std::string library_inputs_hash(const std::string& library_path);

}  // namespace stackarc
