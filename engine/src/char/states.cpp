#include "agave/char.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

#include "agave/function.hpp"
#include "run.hpp"

namespace agave {

// recursive descent over the grammar that parse_function checks
namespace {

class Evaluator {
public:
    Evaluator(const std::string& text, const std::map<std::string, bool>& inputs) : text_(text), inputs_(inputs) {}

    bool run()
    {
        const bool value = either();
        skip();
        if (at_ < text_.size())
            throw std::runtime_error("function " + text_ + ": unexpected " + text_.substr(at_, 1));
        return value;
    }

private:
    void skip()
    {
        while (at_ < text_.size() && text_[at_] == ' ')
            ++at_;
    }

    bool either()
    {
        bool value = exclusive();
        for (skip(); at_ < text_.size() && (text_[at_] == '|' || text_[at_] == '+'); skip()) {
            ++at_;
            value = exclusive() || value;
        }
        return value;
    }

    bool exclusive()
    {
        bool value = both();
        for (skip(); at_ < text_.size() && text_[at_] == '^'; skip()) {
            ++at_;
            value = value != both();
        }
        return value;
    }

    bool both()
    {
        bool value = negation();
        for (;;) {
            skip();
            if (at_ < text_.size() && (text_[at_] == '&' || text_[at_] == '*')) {
                ++at_;
                value = negation() && value;
            } else if (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) ||
                                              text_[at_] == '_' || text_[at_] == '(' || text_[at_] == '!')) {
                value = negation() && value;
            } else {
                return value;
            }
        }
    }

    bool negation()
    {
        skip();
        if (at_ < text_.size() && text_[at_] == '!') {
            ++at_;
            return !negation();
        }
        bool value = operand();
        for (skip(); at_ < text_.size() && text_[at_] == '\''; skip()) {
            ++at_;
            value = !value;
        }
        return value;
    }

    bool operand()
    {
        skip();
        if (at_ >= text_.size())
            throw std::runtime_error("function " + text_ + " ends early");
        if (text_[at_] == '(') {
            ++at_;
            const bool value = either();
            skip();
            if (at_ >= text_.size() || text_[at_] != ')')
                throw std::runtime_error("function " + text_ + " misses a )");
            ++at_;
            return value;
        }
        const std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        const std::string name = text_.substr(start, at_ - start);
        if (name == "0" || name == "1")
            return name == "1";
        const auto found = inputs_.find(name);
        if (found == inputs_.end())
            throw std::runtime_error("function " + text_ + " names " + (name.empty() ? "nothing" : name) +
                                     ", which is no input");
        return found->second;
    }

    const std::string& text_;
    const std::map<std::string, bool>& inputs_;
    std::size_t at_ = 0;
};

}  // namespace

namespace detail {

std::vector<std::string> input_names(const Cell& cell)
{
    std::vector<std::string> names;
    for (const Pin& pin : cell.pins)
        if (pin.direction == Direction::input)
            names.push_back(pin.name);
    return names;
}

std::vector<std::map<std::string, bool>> side_states(const std::vector<std::string>& inputs,
                                                     const std::string& input)
{
    std::vector<std::string> side;
    for (const std::string& name : inputs)
        if (name != input)
            side.push_back(name);
    std::vector<std::map<std::string, bool>> states;
    for (unsigned code = 0; code < (1u << side.size()); ++code) {
        std::map<std::string, bool> state;
        for (std::size_t k = 0; k < side.size(); ++k)
            state[side[k]] = (code >> (side.size() - 1 - k)) & 1u;
        states.push_back(state);
    }
    return states;
}

std::string condition(const std::map<std::string, bool>& side)
{
    std::string text;
    for (const auto& [name, value] : side)
        text += (text.empty() ? "" : "&") + std::string(value ? "" : "!") + name;
    return text;
}

}  // namespace detail

using detail::condition;
using detail::input_names;
using detail::side_states;

bool evaluate_function(const std::string& text, const std::map<std::string, bool>& inputs)
{
    return Evaluator(text, inputs).run();
}

std::string Sensitisation::when() const
{
    return condition(side);
}

std::vector<Sensitisation> sensitisations(const Cell& cell)
{
    const std::vector<std::string> inputs = input_names(cell);
    std::vector<Sensitisation> out;
    for (const Pin& pin : cell.pins) {
        if (pin.direction != Direction::output || pin.function.empty())
            continue;
        parse_function(pin.function, inputs);
        for (const std::string& input : inputs) {
            for (auto side : side_states(inputs, input)) {
                auto low = side;
                low[input] = false;
                auto high = side;
                high[input] = true;
                const bool from = evaluate_function(pin.function, low);
                const bool to = evaluate_function(pin.function, high);
                if (from != to)
                    out.push_back({input, pin.name, side, to});
            }
        }
    }
    return out;
}

std::vector<std::map<std::string, bool>> quiet_states(const Cell& cell, const std::string& input)
{
    const std::vector<std::string> inputs = input_names(cell);
    std::vector<std::map<std::string, bool>> out;
    for (auto side : side_states(inputs, input)) {
        bool moves = false;
        for (const Pin& pin : cell.pins) {
            if (pin.direction != Direction::output || pin.function.empty())
                continue;
            auto low = side;
            low[input] = false;
            auto high = side;
            high[input] = true;
            moves = moves || evaluate_function(pin.function, low) != evaluate_function(pin.function, high);
        }
        if (!moves)
            out.push_back(side);
    }
    return out;
}

Arc slowest(const std::vector<Arc>& states)
{
    if (states.empty())
        throw std::runtime_error("no side state to take the slowest of");
    Arc out = states.front();
    out.when.clear();
    auto widen = [](Table& into, const Table& from) {
        if (from.values.size() != into.values.size())
            throw std::runtime_error("side states with tables of different sizes");
        for (std::size_t k = 0; k < into.values.size(); ++k)
            into.values[k] = std::max(into.values[k], from.values[k]);
    };
    for (std::size_t n = 1; n < states.size(); ++n) {
        const Arc& s = states[n];
        widen(out.cell_rise, s.cell_rise);
        widen(out.cell_fall, s.cell_fall);
        widen(out.rise_transition, s.rise_transition);
        widen(out.fall_transition, s.fall_transition);
        widen(out.rise_power, s.rise_power);
        widen(out.fall_power, s.fall_power);
    }
    return out;
}

}  // namespace agave
