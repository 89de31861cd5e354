#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace em12t::character {

// A Liberty boolean function: ! & | ^, parentheses, 0 and 1.
class Expression {
public:
    explicit Expression(const std::string &text);

    bool evaluate(const std::map<std::string, bool> &values) const;
    const std::vector<std::string> &names() const { return names_; }
    const std::string &text() const { return text_; }

    struct Node;

private:
    std::shared_ptr<Node> root_;
    std::vector<std::string> names_;
    std::string text_;
};

}  // namespace em12t::character
