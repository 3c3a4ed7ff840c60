#include "agave/function.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace agave {

namespace {

class Parser {
public:
    Parser(const std::string& text, const std::vector<std::string>& inputs) : text_(text), inputs_(inputs) {}

    std::vector<std::string> run()
    {
        translate();
        return used_;
    }

    std::string translate()
    {
        skip_spaces();
        if (at_end())
            fail("is empty");
        std::string verilog = either();
        if (!at_end())
            fail("has " + std::string(1, text_[at_]) + " where an operator belongs");
        return verilog;
    }

private:
    std::string either()
    {
        std::string verilog = exclusive();
        while (peek('|') || peek('+')) {
            ++at_;
            skip_spaces();
            verilog += " | " + exclusive();
        }
        return verilog;
    }

    std::string exclusive()
    {
        std::string verilog = both();
        while (peek('^')) {
            ++at_;
            skip_spaces();
            verilog += " ^ " + both();
        }
        return verilog;
    }

    // a space between two operands is an AND in Liberty
    std::string both()
    {
        std::string verilog = negation();
        while (true) {
            if (peek('&') || peek('*')) {
                ++at_;
                skip_spaces();
                verilog += " & " + negation();
            } else if (starts_operand()) {
                verilog += " & " + negation();
            } else {
                return verilog;
            }
        }
    }

    std::string negation()
    {
        if (peek('!')) {
            ++at_;
            skip_spaces();
            return "~" + negation();
        }
        std::string verilog = operand();
        while (peek('\'')) {
            ++at_;
            skip_spaces();
            verilog = "~" + verilog;
        }
        return verilog;
    }

    std::string operand()
    {
        if (at_end())
            fail("ends where an operand belongs");
        const char c = text_[at_];
        if (c == '(') {
            const size_t open = at_;
            ++at_;
            skip_spaces();
            const std::string inner = either();
            if (!peek(')'))
                fail("has no ) for the ( at column " + std::to_string(open + 1), false);
            ++at_;
            skip_spaces();
            return "(" + inner + ")";
        }
        if (c == '0' || c == '1') {
            ++at_;
            skip_spaces();
            return std::string("1'b") + c;
        }
        if (!std::isalpha(static_cast<unsigned char>(c)))
            fail("has " + std::string(1, c) + " where an operand belongs");
        const size_t start = at_;
        while (!at_end() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        const std::string name = text_.substr(start, at_ - start);
        if (std::find(inputs_.begin(), inputs_.end(), name) == inputs_.end()) {
            at_ = start;
            fail("names " + name + ", which is not an input pin");
        }
        if (std::find(used_.begin(), used_.end(), name) == used_.end())
            used_.push_back(name);
        skip_spaces();
        return name;
    }

    bool starts_operand() const
    {
        if (at_end())
            return false;
        const char c = text_[at_];
        return c == '(' || c == '!' || c == '0' || c == '1' || std::isalpha(static_cast<unsigned char>(c));
    }

    bool peek(char c) const { return !at_end() && text_[at_] == c; }
    bool at_end() const { return at_ >= text_.size(); }

    void skip_spaces()
    {
        while (!at_end() && text_[at_] == ' ')
            ++at_;
    }

    [[noreturn]] void fail(const std::string& what, bool place = true) const
    {
        const std::string column = place ? " (column " + std::to_string(at_ + 1) + ")" : "";
        throw std::runtime_error("\"" + text_ + "\" " + what + column);
    }

    const std::string& text_;
    const std::vector<std::string>& inputs_;
    size_t at_ = 0;
    std::vector<std::string> used_;
};

}  // namespace

std::vector<std::string> parse_function(const std::string& text, const std::vector<std::string>& inputs)
{
    return Parser(text, inputs).run();
}

std::string verilog_expression(const std::string& text, const std::vector<std::string>& inputs)
{
    return Parser(text, inputs).translate();
}

}  // namespace agave
