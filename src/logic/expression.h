#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace stackarc::logic {

class ExpressionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Liberty boolean expression. Precedence from high to low: ! and ', ^, & * and juxtaposition, | +
class Expression {
public:
    enum class Kind { constant, variable, negation, conjunction, disjunction, exclusive_or };

    bool evaluate(const std::map<std::string, bool>& values) const;  // throws ExpressionError for a missing variable
    std::vector<std::string> variables() const;                      // sorted, each once
    Kind kind() const { return node_->kind; }

private:
    struct Node {
        Kind kind = Kind::constant;
        bool value = false;
        std::string name;
        std::vector<std::shared_ptr<const Node>> operands;
    };
    explicit Expression(std::shared_ptr<const Node> node) : node_(std::move(node)) {}
    static bool evaluate_node(const Node& node, const std::map<std::string, bool>& values);

    std::shared_ptr<const Node> node_;
    friend class ExpressionParser;
};

// Throws ExpressionError for an empty or garbled text
Expression parse_expression(const std::string& text);

// Bit r holds the value in row r, where inputs[k] is (r >> k) & 1; at most 6 inputs
uint64_t truth_mask(const Expression& expression, const std::vector<std::string>& inputs);

}  // namespace stackarc::logic
