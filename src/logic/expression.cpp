#include "logic/expression.h"

#include <algorithm>
#include <cctype>
#include <set>

namespace stackarc::logic {

class ExpressionParser {
public:
    explicit ExpressionParser(const std::string& text) : text_(text) {}

    Expression parse() {
        skip_space();
        if (at_end()) throw ExpressionError("empty expression");
        auto node = parse_or();
        skip_space();
        if (!at_end()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return Expression(node);
    }

private:
    using NodePointer = std::shared_ptr<const Expression::Node>;

    bool at_end() const { return position_ >= text_.size(); }

    void skip_space() {
        while (!at_end() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw ExpressionError("expression \"" + text_ + "\": " + what + " at column " + std::to_string(position_ + 1));
    }

    static NodePointer combine(Expression::Kind kind, std::vector<NodePointer> operands) {
        if (operands.size() == 1) return operands[0];
        auto node = std::make_shared<Expression::Node>();
        node->kind = kind;
        node->operands = std::move(operands);
        return node;
    }

    bool starts_operand() {
        skip_space();
        if (at_end()) return false;
        char c = text_[position_];
        return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    NodePointer parse_or() {
        std::vector<NodePointer> operands{parse_and()};
        for (;;) {
            skip_space();
            if (at_end() || (text_[position_] != '|' && text_[position_] != '+')) break;
            ++position_;
            operands.push_back(parse_and());
        }
        return combine(Expression::Kind::disjunction, std::move(operands));
    }

    // Liberty reads "A B" and "A(B)" as A&B
    NodePointer parse_and() {
        std::vector<NodePointer> operands{parse_xor()};
        for (;;) {
            skip_space();
            if (!at_end() && (text_[position_] == '&' || text_[position_] == '*')) {
                ++position_;
                operands.push_back(parse_xor());
            } else if (starts_operand()) {
                operands.push_back(parse_xor());
            } else {
                break;
            }
        }
        return combine(Expression::Kind::conjunction, std::move(operands));
    }

    NodePointer parse_xor() {
        std::vector<NodePointer> operands{parse_unary()};
        for (;;) {
            skip_space();
            if (at_end() || text_[position_] != '^') break;
            ++position_;
            operands.push_back(parse_unary());
        }
        return combine(Expression::Kind::exclusive_or, std::move(operands));
    }

    NodePointer parse_unary() {
        skip_space();
        if (!at_end() && text_[position_] == '!') {
            ++position_;
            return negate(parse_unary());
        }
        NodePointer node = parse_primary();
        for (;;) {
            skip_space();
            if (at_end() || text_[position_] != '\'') break;
            ++position_;
            node = negate(node);
        }
        return node;
    }

    static NodePointer negate(NodePointer operand) {
        auto node = std::make_shared<Expression::Node>();
        node->kind = Expression::Kind::negation;
        node->operands.push_back(std::move(operand));
        return node;
    }

    NodePointer parse_primary() {
        skip_space();
        if (at_end()) fail("missing operand");
        char c = text_[position_];
        if (c == '(') {
            ++position_;
            auto node = parse_or();
            skip_space();
            if (at_end() || text_[position_] != ')') fail("missing ')'");
            ++position_;
            return node;
        }
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') fail("missing operand");

        // NAME
        size_t begin = position_;
        while (!at_end()) {
            char d = text_[position_];
            if (std::isalnum(static_cast<unsigned char>(d)) || d == '_' || d == '[' || d == ']' || d == '.') ++position_;
            else break;
        }
        std::string word = text_.substr(begin, position_ - begin);
        auto node = std::make_shared<Expression::Node>();
        if (word == "0" || word == "1") {
            node->kind = Expression::Kind::constant;
            node->value = word == "1";
            return node;
        }
        if (std::isdigit(static_cast<unsigned char>(word[0]))) {
            position_ = begin;
            fail("'" + word + "' is neither a pin name nor 0 or 1");
        }
        if (std::count(word.begin(), word.end(), '[') != std::count(word.begin(), word.end(), ']')) {
            position_ = begin;
            fail("unbalanced bus index in '" + word + "'");
        }
        node->kind = Expression::Kind::variable;
        node->name = word;
        return node;
    }

    const std::string& text_;
    size_t position_ = 0;
};

Expression parse_expression(const std::string& text) { return ExpressionParser(text).parse(); }

bool Expression::evaluate_node(const Node& node, const std::map<std::string, bool>& values) {
    switch (node.kind) {
    case Kind::constant: return node.value;
    case Kind::variable: {
        auto found = values.find(node.name);
        if (found == values.end()) throw ExpressionError("no value for '" + node.name + "'");
        return found->second;
    }
    case Kind::negation: return !evaluate_node(*node.operands[0], values);
    case Kind::conjunction:
        for (const auto& operand : node.operands)
            if (!evaluate_node(*operand, values)) return false;
        return true;
    case Kind::disjunction:
        for (const auto& operand : node.operands)
            if (evaluate_node(*operand, values)) return true;
        return false;
    case Kind::exclusive_or: {
        bool result = false;
        for (const auto& operand : node.operands) result ^= evaluate_node(*operand, values);
        return result;
    }
    }
    return false;
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const { return evaluate_node(*node_, values); }

std::vector<std::string> Expression::variables() const {
    std::set<std::string> names;
    std::vector<const Node*> pending{node_.get()};
    while (!pending.empty()) {
        const Node* node = pending.back();
        pending.pop_back();
        if (node->kind == Kind::variable) names.insert(node->name);
        for (const auto& operand : node->operands) pending.push_back(operand.get());
    }
    return {names.begin(), names.end()};
}

uint64_t truth_mask(const Expression& expression, const std::vector<std::string>& inputs) {
    if (inputs.size() > 6) throw ExpressionError("truth table of more than 6 inputs");
    uint64_t mask = 0;
    size_t rows = size_t(1) << inputs.size();
    for (size_t row = 0; row < rows; ++row) {
        std::map<std::string, bool> values;
        for (size_t k = 0; k < inputs.size(); ++k) values[inputs[k]] = (row >> k) & 1;
        if (expression.evaluate(values)) mask |= uint64_t(1) << row;
    }
    return mask;
}

}  // namespace stackarc::logic
