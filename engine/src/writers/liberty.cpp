#include "agave/liberty.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>

#include "agave/toml_read.hpp"

namespace agave {

namespace {

struct Token {
    enum Kind { word, text, mark, end } kind = end;
    std::string value;
    int line = 0;
};

// A fault at a line of the file. The reason is kept apart so that a cell's
// name can be put between the line and the reason.
class LibertyError : public std::runtime_error {
public:
    LibertyError(const std::string& path, int line, const std::string& reason)
        : std::runtime_error(path + ":" + std::to_string(line) + ": " + reason), line(line), reason(reason)
    {
    }

    int line;
    std::string reason;
};

[[noreturn]] void fail_at(const std::string& path, int line, const std::string& reason)
{
    throw LibertyError(path, line, reason);
}

// White space within a line. The word scan below stops at exactly these, so
// that every token takes at least one character.
bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

bool is_mark(char c)
{
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

// Returns the length of a backslash continuation at `at`, counting the spaces
// that may stand between the backslash and the line end, or 0.
size_t continuation(const std::string& s, size_t at)
{
    if (s[at] != '\\')
        return 0;
    size_t k = at + 1;
    while (k < s.size() && is_space(s[k]))
        ++k;
    return k < s.size() && s[k] == '\n' ? k + 1 - at : 0;
}

std::vector<Token> tokenize(const std::string& s, const std::string& path)
{
    std::vector<Token> tokens;
    int line = 1;
    size_t at = 0;
    while (at < s.size()) {
        const char c = s[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (is_space(c)) {
            ++at;
        } else if (c == '\\') {
            const size_t skip = continuation(s, at);
            if (!skip)
                fail_at(path, line, "a backslash that does not end the line");
            at += skip;
            ++line;
        } else if (s.compare(at, 2, "/*") == 0) {
            const size_t close = s.find("*/", at + 2);
            if (close == std::string::npos)
                fail_at(path, line, "the comment opened here is not closed");
            for (size_t k = at; k < close; ++k)
                line += s[k] == '\n';
            at = close + 2;
        } else if (s.compare(at, 2, "//") == 0) {
            while (at < s.size() && s[at] != '\n')
                ++at;
        } else if (c == '"') {
            Token token{Token::text, "", line};
            ++at;
            while (true) {
                if (at >= s.size() || s[at] == '\n')
                    fail_at(path, token.line, "the string opened here is not closed on its line");
                if (s[at] == '"')
                    break;
                if (const size_t skip = continuation(s, at)) {
                    at += skip;
                    ++line;
                    continue;
                }
                token.value += s[at++];
            }
            ++at;
            tokens.push_back(token);
        } else if (is_mark(c)) {
            tokens.push_back({Token::mark, std::string(1, c), line});
            ++at;
        } else {
            Token token{Token::word, "", line};
            while (at < s.size() && !is_mark(s[at]) && s[at] != '"' && s[at] != '\\' && s[at] != '\n' &&
                   !is_space(s[at]) && s.compare(at, 2, "/*") != 0)
                token.value += s[at++];
            tokens.push_back(token);
        }
    }
    tokens.push_back({Token::end, "", line});
    return tokens;
}

class Parser {
public:
    Parser(std::vector<Token> tokens, const std::string& path) : tokens_(std::move(tokens)), path_(path) {}

    LibertyGroup run()
    {
        const Token& first = tokens_[at_];
        if (first.kind != Token::word || first.value != "library")
            fail_at(path_, first.line, "a Liberty file starts with a library group");
        ++at_;
        LibertyGroup library = group_after_name("library", first.line, 1);
        if (tokens_[at_].kind != Token::end)
            fail_at(path_, tokens_[at_].line, "text after the end of the library group");
        return library;
    }

private:
    LibertyGroup group_after_name(const std::string& kind, int line, int depth)
    {
        if (depth > kLibertyDepth)
            fail_at(path_, line, "group " + kind + " opened here lies " + std::to_string(depth) +
                                     " groups deep, past the " + std::to_string(kLibertyDepth) + " that are read");
        LibertyGroup group;
        group.kind = kind;
        group.line = line;
        group.names = arguments(kind);
        expect("{", "after the name of group " + group.label());
        while (true) {
            const Token& t = tokens_[at_];
            if (t.kind == Token::end)
                fail_at(path_, t.line, "the file ends inside group " + group.label() + " opened at line " +
                                           std::to_string(group.line));
            if (t.kind == Token::mark && t.value == "}") {
                ++at_;
                return group;
            }
            statement(group, depth);
        }
    }

    void statement(LibertyGroup& group, int depth)
    {
        const Token name = tokens_[at_];
        if (name.kind != Token::word)
            fail_at(path_, name.line, "\"" + name.value + "\" where an attribute or group name belongs in " +
                                          group.label());
        ++at_;
        const Token& next = tokens_[at_];
        if (next.kind == Token::mark && next.value == ":") {
            ++at_;
            const Token value = tokens_[at_];
            if (value.kind != Token::word && value.kind != Token::text)
                fail_at(path_, value.line, "attribute " + name.value + " has no value");
            ++at_;
            expect_semicolon(name.value, value.line);
            group.attributes.push_back({name.value, {value.value}, false, name.line});
            return;
        }
        if (next.kind == Token::mark && next.value == "(") {
            const size_t start = at_;
            std::vector<std::string> values = arguments(name.value);
            const Token& after = tokens_[at_];
            if (after.kind == Token::mark && after.value == "{") {
                at_ = start;
                group.groups.push_back(group_after_name(name.value, name.line, depth + 1));
                return;
            }
            expect_semicolon(name.value, tokens_[at_ - 1].line);
            group.attributes.push_back({name.value, values, true, name.line});
            return;
        }
        fail_at(path_, next.kind == Token::end ? name.line : next.line,
                "expected : or ( after " + name.value + " in " + group.label());
    }

    std::vector<std::string> arguments(const std::string& owner)
    {
        const int line = tokens_[at_].line;
        expect("(", "after " + owner);
        std::vector<std::string> values;
        if (tokens_[at_].kind == Token::mark && tokens_[at_].value == ")") {
            ++at_;
            return values;
        }
        while (true) {
            const Token& t = tokens_[at_];
            if (t.kind != Token::word && t.kind != Token::text)
                fail_at(path_, t.kind == Token::end ? line : t.line,
                        "the arguments of " + owner + " opened at line " + std::to_string(line) + " are not closed");
            values.push_back(t.value);
            ++at_;
            const Token& separator = tokens_[at_];
            if (separator.kind == Token::mark && separator.value == ",") {
                ++at_;
                continue;
            }
            if (separator.kind == Token::mark && separator.value == ")") {
                ++at_;
                return values;
            }
            fail_at(path_, separator.kind == Token::end ? t.line : separator.line,
                    "the arguments of " + owner + " opened at line " + std::to_string(line) + " are not closed");
        }
    }

    // A missing semicolon is reported on the line of the value it should end.
    void expect_semicolon(const std::string& name, int line)
    {
        const Token& t = tokens_[at_];
        if (t.kind != Token::mark || t.value != ";")
            fail_at(path_, line, "attribute " + name + " is not ended by ;");
        ++at_;
    }

    void expect(const std::string& mark, const std::string& where)
    {
        const Token& t = tokens_[at_];
        if (t.kind != Token::mark || t.value != mark)
            fail_at(path_, t.line, "expected " + mark + " " + where);
        ++at_;
    }

    std::vector<Token> tokens_;
    const std::string& path_;
    size_t at_ = 0;
};

// a Liberty number, all of the text and finite
double number(const std::string& text, const std::string& what, const std::string& path, int line)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    size_t end = text.find_last_not_of(" \t");
    if (used == 0 || end == std::string::npos || used != end + 1 || !std::isfinite(value))
        fail_at(path, line, what + " \"" + text + "\" is not a number");
    return value;
}

std::vector<double> number_list(const LibertyAttribute& a, const std::string& path)
{
    std::vector<double> values;
    for (const std::string& argument : a.values) {
        std::stringstream items(argument);
        std::string item;
        while (std::getline(items, item, ',')) {
            const size_t start = item.find_first_not_of(" \t");
            values.push_back(number(start == std::string::npos ? "" : item.substr(start), a.name, path, a.line));
        }
    }
    return values;
}

const LibertyAttribute& required(const LibertyGroup& g, const std::string& name, const std::string& path)
{
    const LibertyAttribute* a = g.attribute(name);
    if (!a)
        fail_at(path, g.line, g.label() + " has no " + name);
    return *a;
}

std::string simple(const LibertyGroup& g, const std::string& name, const std::string& path)
{
    const LibertyAttribute& a = required(g, name, path);
    if (a.complex || a.values.size() != 1)
        fail_at(path, a.line, name + " takes one value");
    return a.values.front();
}

double simple_number(const LibertyGroup& g, const std::string& name, const std::string& path)
{
    return number(simple(g, name, path), name, path, required(g, name, path).line);
}

std::string figure(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// an attribute that may be left out and is not negative, with context
// leading the message
std::optional<double> optional_figure(const LibertyGroup& g, const std::string& name, const std::string& context,
                                      const std::string& path)
{
    if (!g.attribute(name))
        return std::nullopt;
    const double value = simple_number(g, name, path);
    if (value < 0)
        fail_at(path, g.attribute(name)->line, context + name + " " + figure(value) + " is negative");
    return value;
}

// time_unit in ns
double time_scale(const LibertyGroup& library, const std::string& path)
{
    const std::string unit = simple(library, "time_unit", path);
    static const std::map<std::string, double> units = {{"1ns", 1}, {"100ps", 0.1}, {"10ps", 0.01}, {"1ps", 0.001}};
    const auto it = units.find(unit);
    if (it == units.end())
        fail_at(path, required(library, "time_unit", path).line, "time_unit \"" + unit + "\" is not 1ns, 100ps, 10ps or 1ps");
    return it->second;
}

// capacitive_load_unit in pF
double capacitance_scale(const LibertyGroup& library, const std::string& path)
{
    const LibertyAttribute& a = required(library, "capacitive_load_unit", path);
    if (a.values.size() != 2)
        fail_at(path, a.line, "capacitive_load_unit takes a number and pf or ff");
    const double count = number(a.values[0], a.name, path, a.line);
    if (!(count > 0))
        fail_at(path, a.line, "capacitive_load_unit " + figure(count) + " is not positive");
    if (a.values[1] == "pf")
        return count;
    if (a.values[1] == "ff")
        return count * 1e-3;
    fail_at(path, a.line, "capacitive_load_unit \"" + a.values[1] + "\" is not pf or ff");
}

struct Template {
    std::string variable_1;
    std::string variable_2;
    const LibertyAttribute* index_1 = nullptr;
    const LibertyAttribute* index_2 = nullptr;
};

// the entries of an index, rising from zero or more; what names the quantity
std::vector<double> rising(const LibertyAttribute& a, const std::string& what, const std::string& path)
{
    std::vector<double> values = number_list(a, path);
    if (values.empty())
        fail_at(path, a.line, a.name + " is empty");
    if (values.front() < 0)
        fail_at(path, a.line, a.name + " starts at " + figure(values.front()) + ", and a " + what + " is not negative");
    for (size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1]))
            fail_at(path, a.line, a.name + " does not rise at its entry " + std::to_string(k + 1));
    return values;
}

struct Scales {
    double time = 1;
    double capacitance = 1;
};

// the values of a table of two variables, one row for each index_1 entry
std::vector<std::vector<double>> value_rows(const LibertyGroup& g, size_t first, size_t second, const std::string& path)
{
    const LibertyAttribute& values = required(g, "values", path);
    std::vector<std::vector<double>> rows;
    for (const std::string& row : values.values) {
        LibertyAttribute one = values;
        one.values = {row};
        rows.push_back(number_list(one, path));
        if (rows.back().size() != second)
            fail_at(path, values.line, g.kind + " has a row of " + std::to_string(rows.back().size()) +
                                           " values for " + std::to_string(second) + " index_2 entries");
    }
    if (rows.size() != first)
        fail_at(path, values.line, g.kind + " has " + std::to_string(rows.size()) + " rows of values for " +
                                       std::to_string(first) + " index_1 entries");
    return rows;
}

// A table of delays or of transitions, which quantity names. Neither is
// negative.
DelayTable delay_table(const LibertyGroup& g, const std::map<std::string, Template>& templates, const Scales& scale,
                       const std::string& quantity, const std::string& path)
{
    if (g.names.size() != 1)
        fail_at(path, g.line, g.kind + " names no template");
    const auto found = templates.find(g.names.front());
    if (found == templates.end())
        fail_at(path, g.line, g.kind + " uses template " + g.names.front() + ", which is no template of slew and load");
    const Template& t = found->second;

    const LibertyAttribute* first = g.attribute("index_1") ? g.attribute("index_1") : t.index_1;
    const LibertyAttribute* second = g.attribute("index_2") ? g.attribute("index_2") : t.index_2;
    if (!first || !second)
        fail_at(path, g.line, g.kind + " has no index_1 or index_2, nor does its template");
    const bool slew_first = t.variable_1 == "input_net_transition";
    const std::vector<double> index_1 = rising(*first, slew_first ? "transition" : "capacitance", path);
    const std::vector<double> index_2 = rising(*second, slew_first ? "capacitance" : "transition", path);

    const std::vector<std::vector<double>> rows = value_rows(g, index_1.size(), index_2.size(), path);
    for (const std::vector<double>& row : rows)
        for (double value : row)
            if (value < 0)
                fail_at(path, g.attribute("values")->line,
                        g.kind + " holds " + figure(value) + ", and a " + quantity + " is not negative");

    DelayTable table;
    table.line = g.line;
    table.slews = slew_first ? index_1 : index_2;
    table.loads = slew_first ? index_2 : index_1;
    for (double& s : table.slews)
        s *= scale.time;
    for (double& c : table.loads)
        c *= scale.capacitance;
    table.values.assign(table.slews.size(), std::vector<double>(table.loads.size()));
    for (size_t i = 0; i < index_1.size(); ++i)
        for (size_t j = 0; j < index_2.size(); ++j)
            (slew_first ? table.values[i][j] : table.values[j][i]) = rows[i][j] * scale.time;
    return table;
}

// A template of constraint tables has the related pin's transition and may
// have the constrained pin's, in either order.
bool constraint_variables(const Template& t)
{
    const std::string related = "related_pin_transition";
    const std::string constrained = "constrained_pin_transition";
    return (t.variable_1 == related && (t.variable_2.empty() || t.variable_2 == constrained)) ||
           (t.variable_1 == constrained && t.variable_2 == related);
}

// A table of setup or hold has both transitions and a pulse width table only
// the clock's.
ConstraintTable constraint_table(const LibertyGroup& g, const std::map<std::string, Template>& templates,
                                 const std::string& type, double time, const std::string& path)
{
    if (g.names.size() != 1)
        fail_at(path, g.line, g.kind + " names no template");
    const auto found = templates.find(g.names.front());
    if (found == templates.end())
        fail_at(path, g.line, g.kind + " uses template " + g.names.front() + ", which is no template of pin transitions");
    const Template& t = found->second;
    const bool width = type == "min_pulse_width";
    if (width != t.variable_2.empty())
        fail_at(path, g.line, g.kind + " of " + type + " uses template " + g.names.front() +
                                  (width ? ", and a pulse width depends on the clock's transition alone"
                                         : ", which lacks the transition of the clock or of the data"));

    const LibertyAttribute* first = g.attribute("index_1") ? g.attribute("index_1") : t.index_1;
    const LibertyAttribute* second = g.attribute("index_2") ? g.attribute("index_2") : t.index_2;
    if (!first || (!width && !second))
        fail_at(path, g.line, g.kind + " lacks an index, as does its template");
    const std::vector<double> index_1 = rising(*first, "transition", path);

    ConstraintTable table;
    table.line = g.line;
    if (width) {
        const LibertyAttribute& values = required(g, "values", path);
        if (values.values.size() != 1)
            fail_at(path, values.line, g.kind + " has " + std::to_string(values.values.size()) +
                                           " rows of values, and a table of one variable has one");
        const std::vector<double> row = number_list(values, path);
        if (row.size() != index_1.size())
            fail_at(path, values.line, g.kind + " has " + std::to_string(row.size()) + " values for " +
                                           std::to_string(index_1.size()) + " index_1 entries");
        table.clock_slews = index_1;
        for (double value : row)
            table.values.push_back({value * time});
    } else {
        const std::vector<double> index_2 = rising(*second, "transition", path);
        const std::vector<std::vector<double>> rows = value_rows(g, index_1.size(), index_2.size(), path);
        const bool clock_first = t.variable_1 == "related_pin_transition";
        table.clock_slews = clock_first ? index_1 : index_2;
        table.data_slews = clock_first ? index_2 : index_1;
        table.values.assign(table.clock_slews.size(), std::vector<double>(table.data_slews.size()));
        for (size_t i = 0; i < index_1.size(); ++i)
            for (size_t j = 0; j < index_2.size(); ++j)
                (clock_first ? table.values[i][j] : table.values[j][i]) = rows[i][j] * time;
    }
    for (double& s : table.clock_slews)
        s *= time;
    for (double& s : table.data_slews)
        s *= time;
    return table;
}

struct Templates {
    std::map<std::string, Template> delays;
    std::map<std::string, Template> constraints;
};

TimingCheck timing_check(const LibertyGroup& timing, const std::string& type, const Templates& templates,
                         const Scales& scale, const std::string& path)
{
    TimingCheck check;
    check.type = type;
    check.line = timing.line;
    check.related_pin = simple(timing, "related_pin", path);
    const std::vector<const LibertyGroup*> rise = timing.children("rise_constraint");
    const std::vector<const LibertyGroup*> fall = timing.children("fall_constraint");
    if (rise.size() != 1 || fall.size() != 1)
        fail_at(path, timing.line, "the " + type + " check needs one rise_constraint and one fall_constraint table");
    check.rise = constraint_table(*rise.front(), templates.constraints, type, scale.time, path);
    check.fall = constraint_table(*fall.front(), templates.constraints, type, scale.time, path);
    return check;
}

LibertyPin read_pin(const LibertyGroup& g, const Templates& templates, const Scales& scale, const std::string& path)
{
    LibertyPin pin;
    pin.line = g.line;
    if (g.names.size() != 1)
        fail_at(path, g.line, "a pin group names one pin");
    pin.name = g.names.front();
    if (const std::string fault = port_name_fault(pin.name); !fault.empty())
        fail_at(path, g.line, "pin " + fault);
    const std::string context = "pin " + pin.name + ": ";
    pin.direction = simple(g, "direction", path);
    if (pin.direction != "input" && pin.direction != "output")
        fail_at(path, required(g, "direction", path).line, "pin " + pin.name + " has direction " + pin.direction +
                                                               ", and only input and output are modelled");
    if (g.attribute("function"))
        pin.function = simple(g, "function", path);
    if (pin.direction == "input")
        required(g, "capacitance", path);
    if (g.attribute("capacitance"))
        pin.capacitance = *optional_figure(g, "capacitance", context, path) * scale.capacitance;
    pin.rise_capacitance = optional_figure(g, "rise_capacitance", context, path);
    pin.fall_capacitance = optional_figure(g, "fall_capacitance", context, path);
    pin.max_capacitance = optional_figure(g, "max_capacitance", context, path);
    pin.max_transition = optional_figure(g, "max_transition", context, path);
    for (std::optional<double>* c : {&pin.rise_capacitance, &pin.fall_capacitance, &pin.max_capacitance})
        if (*c)
            **c *= scale.capacitance;
    if (pin.max_transition)
        *pin.max_transition *= scale.time;

    for (const LibertyGroup* timing : g.children("timing")) {
        std::string type = "combinational";
        if (timing->attribute("timing_type"))
            type = simple(*timing, "timing_type", path);
        if (type == "setup_rising" || type == "hold_rising" || type == "min_pulse_width") {
            pin.checks.push_back(timing_check(*timing, type, templates, scale, path));
            continue;
        }
        if (type != "combinational" && type != "rising_edge")
            fail_at(path, timing->attribute("timing_type")->line,
                    "timing_type " + type + " is not modelled, only combinational, rising_edge, setup_rising, "
                    "hold_rising and min_pulse_width");

        TimingArc arc;
        arc.line = timing->line;
        arc.type = type;
        arc.related_pin = simple(*timing, "related_pin", path);
        if (timing->attribute("timing_sense"))
            arc.sense = simple(*timing, "timing_sense", path);
        if (timing->attribute("when"))
            arc.when = simple(*timing, "when", path);
        const std::vector<const LibertyGroup*> rise = timing->children("cell_rise");
        const std::vector<const LibertyGroup*> fall = timing->children("cell_fall");
        if (rise.size() != 1 || fall.size() != 1)
            fail_at(path, timing->line, "the arc from " + arc.related_pin + " to " + pin.name +
                                            " needs one cell_rise and one cell_fall table");
        arc.rise = delay_table(*rise.front(), templates.delays, scale, "delay", path);
        arc.fall = delay_table(*fall.front(), templates.delays, scale, "delay", path);
        for (const auto& [kind, table] : {std::pair{"rise_transition", &arc.rise_transition},
                                          std::pair{"fall_transition", &arc.fall_transition}}) {
            const std::vector<const LibertyGroup*> found = timing->children(kind);
            if (found.size() > 1)
                fail_at(path, found[1]->line, "the arc from " + arc.related_pin + " to " + pin.name +
                                                  " has more than one " + kind + " table");
            if (found.size() == 1)
                *table = delay_table(*found.front(), templates.delays, scale, "transition", path);
        }
        pin.arcs.push_back(arc);
    }
    return pin;
}

FlipFlop flip_flop(const LibertyGroup& g, const std::string& path)
{
    if (g.names.size() != 2)
        fail_at(path, g.line, "an ff group names its state and the complement");
    FlipFlop ff;
    ff.line = g.line;
    ff.state = g.names[0];
    ff.complement = g.names[1];
    if (const std::string fault = port_name_fault(ff.state); !fault.empty())
        fail_at(path, g.line, "the state " + fault);
    ff.clocked_on = simple(g, "clocked_on", path);
    ff.next_state = simple(g, "next_state", path);
    return ff;
}

}  // namespace

const LibertyAttribute* LibertyGroup::attribute(const std::string& name) const
{
    for (const LibertyAttribute& a : attributes)
        if (a.name == name)
            return &a;
    return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& wanted) const
{
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup& g : groups)
        if (g.kind == wanted)
            found.push_back(&g);
    return found;
}

std::string LibertyGroup::label() const
{
    std::string text = kind + " (";
    for (size_t k = 0; k < names.size(); ++k)
        text += (k ? ", " : "") + names[k];
    return text + ")";
}

LibertyGroup parse_liberty(std::istream& in, const std::string& path)
{
    const std::string text{std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
    return Parser(tokenize(text, path), path).run();
}

LibertyGroup read_liberty(const std::string& path)
{
    std::error_code ignored;
    if (std::filesystem::is_directory(path, ignored))
        throw std::runtime_error(path + ": is a folder, not a Liberty file");
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error(path + ": cannot be read");
    std::string text;
    try {
        text.assign(std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>());
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": cannot be read (" + error.what() + ")");
    }
    return Parser(tokenize(text, path), path).run();
}

Library load_library(const LibertyGroup& root, const std::string& path)
{
    Library library;
    library.path = path;
    if (root.names.size() != 1)
        fail_at(path, root.line, "the library group names one library");
    library.name = root.names.front();
    if (const std::string fault = port_name_fault(library.name); !fault.empty())
        fail_at(path, root.line, "library " + fault);

    Scales scale;
    scale.time = time_scale(root, path);
    scale.capacitance = capacitance_scale(root, path);

    // the bench's ramp rises and falls, so both edges need the same thresholds
    library.slew_lower_pct = simple_number(root, "slew_lower_threshold_pct_rise", path);
    library.slew_upper_pct = simple_number(root, "slew_upper_threshold_pct_rise", path);
    if (simple_number(root, "slew_lower_threshold_pct_fall", path) != library.slew_lower_pct ||
        simple_number(root, "slew_upper_threshold_pct_fall", path) != library.slew_upper_pct)
        fail_at(path, root.line, "the slew thresholds of rise and fall differ");
    if (!(library.slew_lower_pct >= 0 && library.slew_lower_pct < library.slew_upper_pct &&
          library.slew_upper_pct <= 100))
        fail_at(path, required(root, "slew_lower_threshold_pct_rise", path).line,
                "the slew thresholds are not a lower and an upper share of the swing");
    if (root.attribute("slew_derate_from_library"))
        library.slew_derate = simple_number(root, "slew_derate_from_library", path);
    if (!(library.slew_derate > 0 && library.slew_derate <= 1))
        fail_at(path, required(root, "slew_derate_from_library", path).line,
                "slew_derate_from_library lies outside (0, 1]");
    library.default_max_capacitance = optional_figure(root, "default_max_capacitance", "", path);
    if (library.default_max_capacitance)
        *library.default_max_capacitance *= scale.capacitance;
    library.default_max_transition = optional_figure(root, "default_max_transition", "", path);
    if (library.default_max_transition)
        *library.default_max_transition *= scale.time;

    Templates templates;
    for (const LibertyGroup* g : root.children("lu_table_template")) {
        if (g->names.size() != 1)
            fail_at(path, g->line, "a lu_table_template names one template");
        Template t;
        t.variable_1 = simple(*g, "variable_1", path);
        if (g->attribute("variable_2"))
            t.variable_2 = simple(*g, "variable_2", path);
        t.index_1 = g->attribute("index_1");
        t.index_2 = g->attribute("index_2");
        const bool delay = (t.variable_1 == "input_net_transition" && t.variable_2 == "total_output_net_capacitance") ||
                           (t.variable_2 == "input_net_transition" && t.variable_1 == "total_output_net_capacitance");
        // a template of other variables, such as the driver waveform's,
        // serves no table and a table that names it is refused
        if (delay)
            templates.delays[g->names.front()] = t;
        else if (constraint_variables(t))
            templates.constraints[g->names.front()] = t;
    }

    // both places of a cell given twice are left out
    std::map<std::string, std::vector<int>> places;
    for (const LibertyGroup* g : root.children("cell"))
        if (g->names.size() == 1)
            places[g->names.front()].push_back(g->line);

    for (const LibertyGroup* g : root.children("cell")) {
        LibertyCell cell;
        cell.line = g->line;
        cell.name = g->names.size() == 1 ? g->names.front() : g->label();
        const std::string at = path + ":" + std::to_string(g->line) + ": ";
        if (g->names.size() != 1) {
            library.refused.push_back({cell.name, at + cell.name + ": a cell group names one cell"});
            continue;
        }
        if (const std::string fault = port_name_fault(cell.name); !fault.empty()) {
            library.refused.push_back({cell.name, at + "cell " + fault});
            continue;
        }
        if (const std::vector<int>& lines = places[cell.name]; lines.size() > 1) {
            if (lines.front() != g->line)
                library.refused.push_back({cell.name, at + "cell " + cell.name + " is given again, first at line " +
                                                          std::to_string(lines.front())});
            continue;
        }
        try {
            cell.area = simple_number(*g, "area", path);
            cell.sequential = !g->children("ff").empty() || !g->children("latch").empty() ||
                              !g->children("statetable").empty();
            const std::vector<const LibertyGroup*> ffs = g->children("ff");
            if (ffs.size() > 1)
                fail_at(path, ffs[1]->line, "a cell holds one ff group");
            if (ffs.size() == 1)
                cell.ff = flip_flop(*ffs.front(), path);
            std::map<std::string, int> pin_lines;
            for (const LibertyGroup* p : g->children("pin")) {
                cell.pins.push_back(read_pin(*p, templates, scale, path));
                const auto [first, added] = pin_lines.emplace(cell.pins.back().name, p->line);
                if (!added)
                    fail_at(path, p->line, "pin " + first->first + " is given again, first at line " +
                                               std::to_string(first->second));
            }
            library.cells.push_back(cell);
        } catch (const LibertyError& error) {
            library.refused.push_back({cell.name, path + ":" + std::to_string(error.line) + ": cell " + cell.name +
                                                      ": " + error.reason});
        }
    }
    return library;
}

}  // namespace agave
