#pragma once

#include <stdexcept>
#include <string>

namespace stackarc {

// Bad input from a file: the message names the file and, where known, the line
class InputError : public std::runtime_error {
public:
    InputError(const std::string& file, int line, const std::string& what)
        : std::runtime_error(file + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + what),
          file_(file), line_(line) {}
    const std::string& file() const { return file_; }
    int line() const { return line_; }

private:
    std::string file_;
    int line_;
};

// A simulation or measurement that did not give a value
class RunError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace stackarc
