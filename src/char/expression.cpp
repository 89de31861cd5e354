#include "expression.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace em12t::character {

struct Expression::Node {
    char op = 0;            // 0 for a name or a constant
    std::string name;
    bool constant = false;
    std::shared_ptr<Node> left, right;
};

namespace {

class Parser {
public:
    Parser(const std::string &text, std::vector<std::string> &names) : text_(text), names_(names) {}

    std::shared_ptr<Expression::Node> parse() {
        auto node = either();
        skip();
        if (at_ != text_.size())
            fail("unexpected '" + text_.substr(at_, 1) + "'");
        return node;
    }

private:
    using Node = Expression::Node;

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool take(char symbol) {
        skip();
        if (at_ < text_.size() && text_[at_] == symbol) {
            ++at_;
            return true;
        }
        return false;
    }

    [[noreturn]] void fail(const std::string &why) const {
        throw std::runtime_error("function \"" + text_ + "\": " + why);
    }

    std::shared_ptr<Node> join(char op, std::shared_ptr<Node> left, std::shared_ptr<Node> right) {
        auto node = std::make_shared<Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    std::shared_ptr<Node> either() {
        auto node = exclusive();
        while (take('|') || take('+'))
            node = join('|', node, exclusive());
        return node;
    }

    std::shared_ptr<Node> exclusive() {
        auto node = both();
        while (take('^'))
            node = join('^', node, both());
        return node;
    }

    std::shared_ptr<Node> both() {
        auto node = unary();
        while (take('&') || take('*'))
            node = join('&', node, unary());
        return node;
    }

    std::shared_ptr<Node> unary() {
        if (take('!'))
            return join('!', unary(), nullptr);
        if (take('(')) {
            auto node = either();
            if (!take(')'))
                fail("missing ')'");
            return node;
        }
        skip();
        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (start == at_)
            fail(at_ < text_.size() ? "unexpected '" + text_.substr(at_, 1) + "'" : "ends early");
        auto node = std::make_shared<Node>();
        node->name = text_.substr(start, at_ - start);
        if (node->name == "0" || node->name == "1") {
            node->constant = node->name == "1";
            node->name.clear();
        } else if (std::isdigit(static_cast<unsigned char>(node->name[0]))) {
            fail("cannot read '" + node->name + "'");
        } else if (std::find(names_.begin(), names_.end(), node->name) == names_.end()) {
            names_.push_back(node->name);
        }
        return node;
    }

    const std::string &text_;
    std::vector<std::string> &names_;
    size_t at_ = 0;
};

bool value(const Expression::Node &node, const std::map<std::string, bool> &values) {
    switch (node.op) {
    case '!':
        return !value(*node.left, values);
    case '&':
        return value(*node.left, values) && value(*node.right, values);
    case '|':
        return value(*node.left, values) || value(*node.right, values);
    case '^':
        return value(*node.left, values) != value(*node.right, values);
    default:
        break;
    }
    if (node.name.empty())
        return node.constant;
    auto found = values.find(node.name);
    if (found == values.end())
        throw std::runtime_error("no value for " + node.name);
    return found->second;
}

}  // namespace

Expression::Expression(const std::string &text) : text_(text) {
    root_ = Parser(text_, names_).parse();
}

bool Expression::evaluate(const std::map<std::string, bool> &values) const {
    return value(*root_, values);
}

}  // namespace em12t::character
