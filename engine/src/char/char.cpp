#include "agave/char.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <ngspice/sharedspice.h>
#include <toml++/toml.hpp>

#include "agave/function.hpp"
#include "agave/toml_read.hpp"

namespace fs = std::filesystem;

namespace agave {

namespace {

std::string format(double value)
{
    std::ostringstream s;
    s.precision(6);
    s << value;
    return s.str();
}

// a finite number within [least, most], whose messages name the key, the
// entry of a list ("" or "entry 3 ") and the unit
double bounded(const Reader& reader, const toml::node* node, const std::string& key, const std::string& entry,
               double least, double most, const std::string& unit)
{
    if (!node)
        reader.fail(key, "is missing");
    double value = 0;
    if (auto real = node->value_exact<double>())
        value = *real;
    else if (auto whole = node->value_exact<int64_t>())
        value = static_cast<double>(*whole);
    else
        reader.fail(key, entry + "is not a number");
    if (!std::isfinite(value))
        reader.fail(key, entry + "is not a finite number");
    if (value < least || value > most)
        reader.fail(key, entry + "= " + format(value) + unit + " is outside " + format(least) + " to " + format(most) +
                             unit);
    return value;
}

double bounded(const Reader& reader, const toml::table& table, const std::string& key, double least, double most,
               const std::string& unit)
{
    return bounded(reader, table.get(key), key, "", least, most, unit);
}

// the index values of one table axis, rising from entry to entry
std::vector<double> axis(const Reader& reader, const toml::table& table, const std::string& key, double least,
                          double most, const std::string& unit)
{
    const toml::array* array = table[key].as_array();
    if (!array)
        reader.fail(key, reader.has(key) ? "is not a list of numbers" : "is missing");
    if (array->size() < kLeastIndexEntries || array->size() > kMostIndexEntries)
        reader.fail(key, "holds " + std::to_string(array->size()) + " entries, outside " +
                             std::to_string(kLeastIndexEntries) + " to " + std::to_string(kMostIndexEntries));
    std::vector<double> out;
    for (std::size_t k = 0; k < array->size(); ++k) {
        const std::string entry = "entry " + std::to_string(k + 1) + " ";
        const double value = bounded(reader, array->get(k), key, entry, least, most, unit);
        if (!out.empty() && value <= out.back())
            reader.fail(key, entry + "= " + format(value) + unit + " does not rise above the entry before");
        out.push_back(value);
    }
    return out;
}

}  // namespace

Corner load_corner(const std::string& limits_path, const std::string& name)
{
    const toml::table limits = parse_toml_file(limits_path);
    const toml::array* corners = limits["corner"].as_array();
    if (!corners)
        Reader(limits, limits_path).fail("corner", "is missing or not a list of tables");

    // the corner named `name`, once
    const toml::table* found = nullptr;
    for (std::size_t k = 0; k < corners->size(); ++k) {
        const toml::table* table = corners->get(k)->as_table();
        if (!table || (*table)["name"].value_or(std::string()) != name)
            continue;
        const Reader in(*table, limits_path, "corner " + std::to_string(k + 1));
        if (found)
            in.fail("name", "\"" + name + "\" names a second corner");
        found = table;
        in.port_name("name");
    }
    if (!found)
        throw std::runtime_error(limits_path + ": corner: no corner is named \"" + name + "\"");

    const Reader in(*found, limits_path, "corner " + name);
    in.refuse_unknown({"name", "process", "vdd", "temp"});
    Corner c;
    c.name = name;
    c.process = in.name("process");
    c.vdd = bounded(in, *found, "vdd", kLeastSupply, kMostSupply, " V");
    c.temp = bounded(in, *found, "temp", kLeastTemperature, kMostTemperature, " C");
    c.source = limits_path;
    return c;
}

Grid load_grid(const std::string& path)
{
    const toml::table table = parse_toml_file(path);
    const Reader in(table, path);
    in.refuse_unknown({"slews_ns", "loads_ff", "delay_threshold", "slew_lower_threshold", "slew_upper_threshold",
                       "driver", "settle_ns", "step_ps", "edge_points", "constraint_slews_ns", "pushout",
                       "bisection_steps", "constraint_range_ns", "width_high_ns", "preamble_ns", "clocked_step_ps"});
    Grid g;
    g.source = path;
    g.slews_ns = axis(in, table, "slews_ns", kLeastSlew, kMostSlew, " ns");
    g.loads_ff = axis(in, table, "loads_ff", kLeastLoad, kMostLoad, " fF");

    g.slew_lower = bounded(in, table, "slew_lower_threshold", kLeastThreshold, kMostThreshold, "");
    g.delay_threshold = bounded(in, table, "delay_threshold", kLeastThreshold, kMostThreshold, "");
    g.slew_upper = bounded(in, table, "slew_upper_threshold", kLeastThreshold, kMostThreshold, "");
    if (g.delay_threshold <= g.slew_lower)
        in.fail("delay_threshold", "= " + format(g.delay_threshold) + " does not lie above slew_lower_threshold");
    if (g.slew_upper <= g.delay_threshold)
        in.fail("slew_upper_threshold", "= " + format(g.slew_upper) + " does not lie above delay_threshold");
    if (in.text("driver") != "ramp")
        in.fail("driver", "= \"" + in.text("driver") + "\" is not \"ramp\", the only waveform written");

    g.settle_ns = bounded(in, table, "settle_ns", kLeastSettle, kMostSettle, " ns");
    g.step_ps = bounded(in, table, "step_ps", kLeastStep, kMostStep, " ps");
    g.edge_points = static_cast<int>(in.count("edge_points", kLeastEdgePoints, kMostEdgePoints));

    g.constraint_slews_ns = axis(in, table, "constraint_slews_ns", kLeastSlew, kMostSlew, " ns");
    g.pushout = bounded(in, table, "pushout", kLeastPushout, kMostPushout, "");
    g.bisection_steps = static_cast<int>(in.count("bisection_steps", kLeastBisections, kMostBisections));
    const toml::array* range = table["constraint_range_ns"].as_array();
    if (!range || range->size() != 2)
        in.fail("constraint_range_ns", in.has("constraint_range_ns") ? "is not a list of two numbers" : "is missing");
    g.constraint_low_ns = bounded(in, range->get(0), "constraint_range_ns", "entry 1 ", -kMostConstraint,
                                  kMostConstraint, " ns");
    g.constraint_high_ns = bounded(in, range->get(1), "constraint_range_ns", "entry 2 ", -kMostConstraint,
                                   kMostConstraint, " ns");
    if (g.constraint_high_ns <= g.constraint_low_ns)
        in.fail("constraint_range_ns", "entry 2 = " + format(g.constraint_high_ns) +
                                           " ns does not rise above the entry before");
    g.width_high_ns = bounded(in, table, "width_high_ns", kLeastWidth, kMostWidth, " ns");
    g.preamble_ns = bounded(in, table, "preamble_ns", kLeastPreamble, kMostPreamble, " ns");
    g.clocked_step_ps = bounded(in, table, "clocked_step_ps", kLeastStep, kMostStep, " ps");
    return g;
}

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

std::vector<std::string> input_names(const Cell& cell)
{
    std::vector<std::string> names;
    for (const Pin& pin : cell.pins)
        if (pin.direction == Direction::input)
            names.push_back(pin.name);
    return names;
}

// every assignment of the inputs other than `input`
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

}  // namespace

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

double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                double from, double to, const std::string& where)
{
    if (time.size() != value.size() || time.size() < 2)
        throw CharError(where + ": the waveform is garbled");
    for (std::size_t k = 1; k < time.size(); ++k) {
        if (time[k] < from || time[k - 1] > to)
            continue;
        const double a = value[k - 1];
        const double b = value[k];
        const bool crosses = rising ? (a < level && b >= level) : (a > level && b <= level);
        if (!crosses)
            continue;
        const double t = time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]);
        if (t >= from && t <= to)
            return t;
    }
    throw CharError(where + ": no " + (rising ? "rising" : "falling") + " crossing of " + format(level) +
                    " V between " + format(from) + " and " + format(to));
}

Edge measure_edge(const std::vector<double>& time, const std::vector<double>& input,
                  const std::vector<double>& output, double vdd, const Grid& grid, bool input_rises,
                  bool output_rises, double from, double to, const std::string& where)
{
    const double in = crossing(time, input, grid.delay_threshold * vdd, input_rises, from, to, where + " input");
    const double out = crossing(time, output, grid.delay_threshold * vdd, output_rises, from, to, where + " output");
    const double lower = crossing(time, output, grid.slew_lower * vdd, output_rises, from, to, where + " output");
    const double upper = crossing(time, output, grid.slew_upper * vdd, output_rises, from, to, where + " output");
    return {out - in, std::abs(upper - lower)};
}

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    double sum = 0;
    for (std::size_t k = 1; k < time.size() && k < value.size(); ++k) {
        const double a = std::max(time[k - 1], from);
        const double b = std::min(time[k], to);
        if (b <= a)
            continue;
        const double span = time[k] - time[k - 1];
        auto at = [&](double t) { return value[k - 1] + (value[k] - value[k - 1]) * (t - time[k - 1]) / span; };
        sum += 0.5 * (at(a) + at(b)) * (b - a);
    }
    return sum;
}

double bisect(const std::function<bool(double)>& passes, double low, double high, int steps, const std::string& where)
{
    if (!passes(high))
        throw CharError(where + ": the search does not bracket, it fails at " + format(high) + " ns");
    if (passes(low))
        throw CharError(where + ": the search does not bracket, it passes at " + format(low) + " ns");
    for (int k = 0; k < steps; ++k) {
        const double middle = 0.5 * (low + high);
        (passes(middle) ? high : low) = middle;
    }
    return high;
}

double widest(const std::function<double(bool)>& search)
{
    return std::max(search(true), search(false));
}

bool within_pushout(double delay, double reference, double pushout)
{
    return delay <= (1 + pushout) * reference;
}

std::size_t edge_point_count(const std::vector<double>& time, const std::vector<double>& output, double vdd,
                             const Grid& grid, bool rising, const std::string& where)
{
    const double lower = crossing(time, output, grid.slew_lower * vdd, rising, time.front(), time.back(), where);
    const double upper = crossing(time, output, grid.slew_upper * vdd, rising, time.front(), time.back(), where);
    const double from = std::min(lower, upper);
    const double to = std::max(lower, upper);
    return std::count_if(time.begin(), time.end(), [&](double t) { return t >= from && t <= to; });
}

bool enough_edge_points(std::size_t points, const Grid& grid)
{
    return points >= static_cast<std::size_t>(grid.edge_points);
}

void Trace::add(const std::string& name, std::vector<double> values)
{
    vectors_[name] = std::move(values);
}

const std::vector<double>& Trace::get(const std::string& name, const std::string& where) const
{
    const auto time = vectors_.find("time");
    const auto found = vectors_.find(name);
    if (found == vectors_.end())
        throw CharError(where + ": ngspice gave no vector " + name);
    if (time == vectors_.end() && found->second.empty())
        throw CharError(where + ": vector " + name + " is empty");
    if (time != vectors_.end() && (found->second.size() != time->second.size() || found->second.size() < 2))
        throw CharError(where + ": vector " + name + " is garbled, its length is not that of time");
    for (double v : found->second)
        if (!std::isfinite(v))
            throw CharError(where + ": vector " + name + " is garbled, it holds a value that is not finite");
    return found->second;
}

// the ngspice session
namespace {

struct Session {
    std::vector<std::string> errors;
    bool exited = false;
};

Session* active = nullptr;

int on_print(char* text, int, void*)
{
    const std::string line = text ? text : "";
    if (active && line.rfind("stderr", 0) == 0) {
        const std::string message = line.substr(std::min<std::size_t>(line.size(), 7));
        const bool serious = message.find("rror") != std::string::npos || message.find("failed") != std::string::npos ||
                             message.find("too small") != std::string::npos ||
                             message.find("aborted") != std::string::npos;
        if (serious)
            active->errors.push_back(message);
    }
    return 0;
}

int on_status(char*, int, void*)
{
    return 0;
}

int on_exit(int, NG_BOOL, NG_BOOL, int, void*)
{
    if (active)
        active->exited = true;
    return 0;
}

int on_running(NG_BOOL, int, void*)
{
    return 0;
}

class Spice {
public:
    Spice()
    {
        active = &session_;
        ngSpice_Init(on_print, on_status, on_exit, nullptr, nullptr, on_running, nullptr);
        command("set num_threads=1");
        session_.errors.clear();
    }

    void command(const std::string& text)
    {
        std::vector<char> line(text.begin(), text.end());
        line.push_back('\0');
        if (ngSpice_Command(line.data()) != 0)
            session_.errors.push_back("ngspice refused: " + text);
    }

    // The circuit stays loaded for every run until unload, so that the kit's
    // models are read once per cell.
    void load(const fs::path& deck, const std::string& where)
    {
        unload();
        session_.errors.clear();
        command("source '" + deck.string() + "'");
        loaded_ = true;
        if (!session_.errors.empty())
            throw CharError(where + ": ngspice could not load " + deck.string() + ": " + session_.errors.front());
    }

    void unload()
    {
        if (!loaded_)
            return;
        command("destroy all");
        command("remcirc");
        loaded_ = false;
    }

    // Applies the changes to the loaded circuit, runs the analysis and reads
    // the vectors. Throws naming `where`.
    Trace run(const std::vector<std::string>& changes, const std::string& analysis,
              const std::vector<std::string>& vectors, const std::string& where)
    {
        session_.errors.clear();
        for (const std::string& change : changes)
            command(change);
        if (!session_.errors.empty())
            throw CharError(where + ": ngspice refused a change of the circuit: " + session_.errors.front());
        command(analysis);
        if (!session_.errors.empty() || session_.exited) {
            const std::string reason = session_.errors.empty() ? "ngspice quit" : session_.errors.front();
            command("destroy all");
            throw CharError(where + ": the simulation failed: " + reason);
        }
        Trace trace;
        std::vector<std::string> names = vectors;
        if (analysis.rfind("tran", 0) == 0)
            names.push_back("time");
        for (const std::string& name : names) {
            std::vector<char> text(name.begin(), name.end());
            text.push_back('\0');
            pvector_info info = ngGet_Vec_Info(text.data());
            if (!info || !info->v_realdata)
                continue;
            trace.add(name, std::vector<double>(info->v_realdata, info->v_realdata + info->v_length));
        }
        command("destroy all");
        return trace;
    }

    ~Spice()
    {
        unload();
        active = nullptr;
    }

private:
    Session session_;
    bool loaded_ = false;
};

std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell)
{
    std::ifstream file(netlist);
    if (!file)
        throw CharError("the netlist cannot be read");
    std::string line;
    std::vector<std::string> ports;
    bool inside = false;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (inside && first != "+")
            break;
        std::string lower = first;
        std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
        if (!inside && lower == ".subckt") {
            std::string name;
            words >> name;
            if (name != cell)
                continue;
            inside = true;
        }
        if (inside)
            for (std::string word; words >> word;)
                ports.push_back(word);
    }
    if (!inside)
        throw CharError("the netlist has no subcircuit " + cell);
    return ports;
}

// a path as a deck names it, quoted so that it may hold spaces
std::string deck_path(const std::string& path)
{
    if (path.find_first_of("\"\n") != std::string::npos)
        throw CharError(path + ": a path that the deck names cannot hold a double quote or a line break");
    return "\"" + path + "\"";
}

}  // namespace

std::string kit_models(const Corner& corner)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw CharError("PDK_ROOT is not set, so the kit's models cannot be found");
    const std::string library = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    if (!fs::is_regular_file(library))
        throw CharError(library + ": the kit's models are missing under PDK_ROOT " + root);
    try {
        model_section(library, corner.process);
    } catch (const CharError& error) {
        throw CharError(corner.source + ": corner " + corner.name + ": process " + error.what());
    }
    return library;
}

std::string model_section(const std::string& library, const std::string& process)
{
    std::ifstream file(library);
    if (!file)
        throw CharError("the kit's models " + library + " cannot be read");
    const fs::path folder = fs::path(library).parent_path();
    std::string text;
    bool inside = false;
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string first;
        std::string name;
        words >> first >> name;
        const std::string keyword = [&] {
            std::string k = first;
            std::transform(k.begin(), k.end(), k.begin(), ::tolower);
            return k;
        }();
        if (!inside) {
            inside = keyword == ".lib" && name == process;
            continue;
        }
        if (keyword == ".endl")
            return text;
        if (keyword == ".include" || keyword == ".inc") {
            std::string path = name;
            if (path.size() > 1 && (path.front() == '"' || path.front() == '\''))
                path = path.substr(1, path.size() - 2);
            if (fs::path(path).is_relative())
                path = (folder / path).string();
            text += ".include " + deck_path(path) + "\n";
        } else {
            text += line + "\n";
        }
    }
    throw CharError(library + " has no " + (inside ? "end of the section " : "section ") + process);
}

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), ::tolower);
    return text;
}

// seconds in the plain notation that ngspice's alter takes
std::string seconds(double ns)
{
    return format(ns * 1e-9);
}

// An output edge too sparse in time points is run again at a finer step at
// most this many times.
constexpr int kFinerRuns = 2;

// One edge of one input, with the other inputs held and every output loaded.
struct Stimulus {
    std::string input;
    bool rises = true;
    std::map<std::string, bool> side;
    double slew_ns = 0;
    std::string output;
    double load_ff = 0;
};

struct EdgeResult {
    Edge edge;
    double energy = 0;
    double input_charge = 0;
};

// a piecewise-linear waveform, in ns and volts
class Wave {
public:
    Wave(double level) { points_.emplace_back(0, level); }

    // a full swing whose middle is at `middle`
    void swing(double middle, double level, double ramp)
    {
        add(middle - ramp / 2, points_.back().second);
        add(middle + ramp / 2, level);
    }

    void add(double time, double level)
    {
        if (time <= points_.back().first)
            throw std::logic_error("a waveform point at " + format(time) + " ns does not follow the one before");
        points_.emplace_back(time, level);
    }

    double level() const { return points_.back().second; }

    std::string alter(const std::string& source) const
    {
        std::string text = "alter @" + source + "[pwl] = [";
        for (const auto& [time, level] : points_)
            text += " " + seconds(time) + " " + format(level);

        // ngspice reads a source of one point as garbage, so the last level is held to 1 s
        return text + " 1 " + format(points_.back().second) + " ]";
    }

private:
    std::vector<std::pair<double, double>> points_;
};

// The clock and data of one flip-flop run, with the output's load.
struct Capture {
    Wave clock{0};
    Wave data{0};
    double load_ff = 0;
    double stop = 0;
    double step_ps = 0;
};

class CellRun {
public:
    CellRun(Spice& spice, const Cell& cell, const Corner& corner, const Grid& grid, const std::string& models,
            const fs::path& netlist, const fs::path& folder, int& runs)
        : spice_(spice), cell_(cell), corner_(corner), grid_(grid), netlist_(netlist), folder_(folder), runs_(runs),
          models_(models)
    {
        if (!fs::is_regular_file(netlist))
            throw CharError("the netlist is missing");
        ports_ = subckt_ports(netlist, cell.name);
    }

    // The cell is loaded once, and each edge is its own transient run that
    // starts from the operating point, as a cell in a design sees it after a
    // long quiet spell.
    CellModel run()
    {
        load();
        if (cell_.state)
            return run_flip_flop();
        CellModel model;
        model.cell = &cell_;

        std::map<std::string, std::vector<Arc>> by_pair;
        std::vector<std::string> order;
        for (const Sensitisation& s : sensitisations(cell_)) {
            const std::string key = s.input + " " + s.output;
            if (!by_pair.count(key))
                order.push_back(key);
            by_pair[key].push_back(measure_arc(s, model));
        }
        for (const std::string& key : order) {
            const std::vector<Arc>& group = by_pair[key];
            model.arcs.push_back(slowest(group));
            if (group.size() > 1)
                model.arcs.insert(model.arcs.end(), group.begin(), group.end());
        }

        for (const std::string& input : input_names(cell_))
            for (const auto& side : quiet_states(cell_, input))
                model.pin_power[input].push_back(measure_quiet(input, side));

        for (const auto& state : side_states(input_names(cell_), ""))
            model.leakage.emplace_back(condition(state), measure_leakage(state));
        return model;
    }

private:
    void load()
    {
        std::ostringstream deck;
        deck << "* " << cell_.name << " with a source on every input and a load on every output\n"
             << model_section(models_, corner_.process)
             << ".include " << deck_path(fs::absolute(netlist_).string()) << "\n"
             << ".temp " << format(corner_.temp) << "\n"
             << "vdd sup 0 " << format(corner_.vdd) << "\n"
             << "vgnd vgnd 0 0\n"
             << ".option method=gear\n";
        for (const Pin& pin : cell_.pins) {
            if (pin.direction == Direction::input)
                deck << "vin_" << lower(pin.name) << " in_" << lower(pin.name) << " 0 pwl(0 0 1 0)\n";
            else if (pin.direction == Direction::output)
                deck << "cload_" << lower(pin.name) << " out_" << lower(pin.name) << " 0 "
                     << format(grid_.loads_ff.front()) << "f\n";
        }
        deck << "xdut";
        for (const std::string& port : ports_) {
            const Pin* pin = cell_.pin(port);
            if (port == "VGND" || port == "VNB")
                deck << " vgnd";
            else if (port == "VPWR" || port == "VPB")
                deck << " sup";
            else if (pin && pin->direction == Direction::input)
                deck << " in_" << lower(port);
            else if (pin && pin->direction == Direction::output)
                deck << " out_" << lower(port);
            else
                throw CharError(cell_.name + ": port " + port + " of the netlist is not in the cell source");
        }
        deck << " " << cell_.name << "\n.end\n";
        const fs::path path = folder_ / (cell_.name + ".sp");
        std::ofstream file(path);
        file << deck.str();
        file.close();
        if (!file)
            throw CharError(cell_.name + ": the deck " + path.string() + " cannot be written");
        spice_.load(path, cell_.name);
    }

    double vdd() const { return corner_.vdd; }

    std::string hold(const std::string& input, bool high) const
    {
        const std::string level = format(high ? vdd() : 0);
        return "alter @vin_" + lower(input) + "[pwl] = [ 0 " + level + " 1 " + level + " ]";
    }

    // a straight ramp that starts at 0.2 ns
    std::string ramp(const std::string& input, bool rises, double slew_ns) const
    {
        const std::string from = format(rises ? 0 : vdd());
        const std::string to = format(rises ? vdd() : 0);
        return "alter @vin_" + lower(input) + "[pwl] = [ 0 " + from + " " + seconds(0.2) + " " + from + " " +
               seconds(0.2 + grid_.ramp_ns(slew_ns)) + " " + to + " ]";
    }

    std::vector<std::string> changes(const Stimulus& s) const
    {
        std::vector<std::string> out;
        for (const Pin& pin : cell_.pins) {
            if (pin.direction == Direction::input)
                out.push_back(pin.name == s.input ? ramp(pin.name, s.rises, s.slew_ns)
                                                  : hold(pin.name, s.side.count(pin.name) && s.side.at(pin.name)));
            else if (pin.direction == Direction::output)
                out.push_back("alter cload_" + lower(pin.name) + " = " +
                              format((pin.name == s.output ? s.load_ff : grid_.loads_ff.front()) * 1e-15));
        }
        return out;
    }

    double stop_ns(double slew_ns) const { return 0.2 + grid_.ramp_ns(slew_ns) + grid_.settle_ns; }

    // One edge of one input with its output's delay, slew and energy. The
    // run is repeated at a finer step where the output edge holds fewer
    // than edge_points time points.
    EdgeResult edge(const Stimulus& s, bool output_rises, const std::string& where)
    {
        const std::string in = "v(in_" + lower(s.input) + ")";
        const std::string out = "v(out_" + lower(s.output) + ")";
        const std::string drive = "vin_" + lower(s.input) + "#branch";
        const double stop = stop_ns(s.slew_ns);
        double step_ps = std::min(grid_.step_ps, grid_.ramp_ns(s.slew_ns) * 1e3 / grid_.edge_points);
        for (int attempt = 0;; ++attempt) {
            ++runs_;
            const Trace trace =
                spice_.run(changes(s), "tran " + format(step_ps / 10) + "p " + format(stop) + "n 0 " + format(step_ps) + "p",
                           {in, out, "vdd#branch", drive}, where);
            const auto& time = trace.get("time", where);
            const auto& input = trace.get(in, where);
            const auto& output = trace.get(out, where);
            const auto& supply = trace.get("vdd#branch", where);
            EdgeResult r;
            r.edge = measure_edge(time, input, output, vdd(), grid_, s.rises, output_rises, 0, stop * 1e-9, where);
            const double settled = output.back() - (output_rises ? vdd() : 0);
            if (std::abs(settled) > 0.05 * vdd())
                throw CharError(where + ": the output has not settled by " + format(stop) + " ns");
            if (too_sparse(time, output, output_rises, r.edge.transition, attempt, step_ps, where))
                continue;
            const double span = time.back() - time.front();
            const double leak = -supply.back() * vdd() * span;
            r.energy = -vdd() * integrate(time, supply, time.front(), time.back()) - leak;
            if (output_rises)
                r.energy -= s.load_ff * 1e-15 * vdd() * vdd();
            r.input_charge = std::abs(integrate(time, trace.get(drive, where), time.front(), time.back()));
            return r;
        }
    }

    // Whether an output edge needs another run, at the finer step written
    // into step_ps. It fails once kFinerRuns have not been enough.
    bool too_sparse(const std::vector<double>& time, const std::vector<double>& output, bool rises,
                    double transition, int attempt, double& step_ps, const std::string& where) const
    {
        const std::size_t points = edge_point_count(time, output, vdd(), grid_, rises, where);
        if (enough_edge_points(points, grid_))
            return false;
        if (attempt == kFinerRuns)
            throw CharError(where + ": the output edge holds " + std::to_string(points) + " time points at a step of " +
                            format(step_ps) + " ps");
        step_ps = std::min(step_ps / 2, transition * 1e12 / (grid_.edge_points + 2));
        return true;
    }

    std::string arc_name(const Sensitisation& s) const
    {
        return cell_.name + " " + s.input + " to " + s.output + (s.side.empty() ? "" : " when " + s.when());
    }

    Arc measure_arc(const Sensitisation& s, CellModel& model)
    {
        const std::size_t slews = grid_.slews_ns.size();
        const std::size_t loads = grid_.loads_ff.size();
        Arc a;
        a.input = s.input;
        a.output = s.output;
        a.when = s.when();
        a.positive = s.positive;
        for (Table* t : {&a.cell_rise, &a.cell_fall, &a.rise_transition, &a.fall_transition, &a.rise_power,
                         &a.fall_power})
            t->values.assign(slews * loads, 0);
        double rise_charge = 0;
        double fall_charge = 0;
        for (std::size_t i = 0; i < slews; ++i) {
            for (std::size_t j = 0; j < loads; ++j) {
                const std::size_t k = i * loads + j;
                for (const bool input_rises : {true, false}) {
                    const bool output_rises = input_rises == s.positive;
                    const std::string where = arc_name(s) + " at " + format(grid_.slews_ns[i]) + " ns and " +
                                              format(grid_.loads_ff[j]) + " fF, " +
                                              (input_rises ? "rising input" : "falling input");
                    const Stimulus stimulus{s.input, input_rises, s.side, grid_.slews_ns[i], s.output, grid_.loads_ff[j]};
                    const EdgeResult r = edge(stimulus, output_rises, where);
                    (output_rises ? a.cell_rise : a.cell_fall).values[k] = r.edge.delay * 1e9;
                    (output_rises ? a.rise_transition : a.fall_transition).values[k] = r.edge.transition * 1e9;
                    (output_rises ? a.rise_power : a.fall_power).values[k] = r.energy * 1e12;
                    if (i == slews / 2 && j == loads / 2)
                        (input_rises ? rise_charge : fall_charge) = r.input_charge;
                }
            }
        }
        auto keep_most = [](std::map<std::string, double>& into, const std::string& pin, double value) {
            into[pin] = std::max(into.count(pin) ? into[pin] : 0.0, value);
        };
        keep_most(model.rise_capacitance, s.input, rise_charge / vdd() * 1e12);
        keep_most(model.fall_capacitance, s.input, fall_charge / vdd() * 1e12);
        return a;
    }

    // energy of an input edge that moves no output, per input slew
    PinPower measure_quiet(const std::string& input, const std::map<std::string, bool>& side)
    {
        const std::string where = cell_.name + " " + input + " with no output moving when " + condition(side);
        const std::string output = first_output();
        PinPower power;
        power.when = condition(side);
        for (const double slew : grid_.slews_ns) {
            for (const bool rises : {true, false}) {
                const Stimulus s{input, rises, side, slew, output, grid_.loads_ff.front()};
                const double stop = stop_ns(slew);
                const double step_ps = std::min(grid_.step_ps, grid_.ramp_ns(slew) * 1e3 / grid_.edge_points);
                const std::string point = where + " at " + format(slew) + " ns, " + (rises ? "rising" : "falling");
                ++runs_;
                const Trace trace = spice_.run(
                    changes(s), "tran " + format(step_ps / 10) + "p " + format(stop) + "n 0 " + format(step_ps) + "p",
                    {"vdd#branch"}, point);
                const auto& time = trace.get("time", point);
                const auto& supply = trace.get("vdd#branch", point);
                const double leak = -supply.back() * vdd() * (time.back() - time.front());
                const double energy = -vdd() * integrate(time, supply, time.front(), time.back()) - leak;
                (rises ? power.rise : power.fall).push_back(energy * 1e12);
            }
        }
        return power;
    }

    // power drawn from the supply at the operating point, in nW
    double measure_leakage(const std::map<std::string, bool>& state)
    {
        const std::string where = cell_.name + " leakage when " + condition(state);
        std::vector<std::string> holds;
        for (const auto& [input, high] : state)
            holds.push_back(hold(input, high));
        const Trace trace = spice_.run(holds, "op", {"vdd#branch"}, where);
        const auto& current = trace.get("vdd#branch", where);
        return -current.front() * vdd() * 1e9;
    }

    // flip-flop runs

    // Every run starts with a preamble that stores `stored` at a rising clock
    // edge at P1, since the operating point of a flip-flop may take either
    // state. The clock falls again at P2 unless the run keeps it high.
    double fast_ramp() const { return grid_.ramp_ns(grid_.slews_ns.front()); }
    double preamble_rise() const { return 0.2 + fast_ramp() / 2; }
    double preamble_fall() const { return preamble_rise() + grid_.preamble_ns; }

    Capture preamble(bool stored, bool clock_stays_high, double load_ff) const
    {
        Capture c;
        c.data = Wave(stored ? vdd() : 0);
        c.clock.swing(preamble_rise(), vdd(), fast_ramp());
        if (!clock_stays_high)
            c.clock.swing(preamble_fall(), 0, fast_ramp());
        c.load_ff = load_ff;
        c.step_ps = grid_.clocked_step_ps;
        return c;
    }

    // The preamble's last clock edge is followed by preamble_ns of quiet,
    // so that its output edge and clock buffer are done before a run's
    // energy window opens.
    double after_preamble(bool clock_stays_high) const
    {
        return (clock_stays_high ? preamble_rise() : preamble_fall()) + fast_ramp() / 2 + grid_.preamble_ns;
    }

    Trace simulate(const Capture& c, const std::string& where)
    {
        const std::vector<std::string> changes = {
            c.clock.alter("vin_" + lower(clock_)), c.data.alter("vin_" + lower(data_)),
            "alter cload_" + lower(output_) + " = " + format(c.load_ff * 1e-15)};
        ++runs_;
        return spice_.run(changes,
                          "tran " + format(c.step_ps / 10) + "p " + format(c.stop) + "n 0 " + format(c.step_ps) + "p",
                          {"v(in_" + lower(clock_) + ")", "v(in_" + lower(data_) + ")", "v(out_" + lower(output_) + ")",
                           "vdd#branch", "vin_" + lower(clock_) + "#branch", "vin_" + lower(data_) + "#branch"},
                          where);
    }

    const std::vector<double>& output_of(const Trace& trace, const std::string& where) const
    {
        return trace.get("v(out_" + lower(output_) + ")", where);
    }

    // The delay from the clock edge's middle at `edge` to the output's delay
    // threshold towards `stored`, or a negative value where the output does
    // not get there or does not stay.
    double capture_delay(const Trace& trace, double edge, double ramp, bool stored, double stop,
                         const std::string& where) const
    {
        const auto& time = trace.get("time", where);
        const auto& output = output_of(trace, where);
        if (std::abs(output.back() - (stored ? vdd() : 0)) > 0.1 * vdd())
            return -1;
        try {
            const double at = crossing(time, output, grid_.delay_threshold * vdd(), stored,
                                       (edge - ramp / 2) * 1e-9, stop * 1e-9, where);
            return at * 1e9 - edge;
        } catch (const CharError&) {
            return -1;
        }
    }

    // Energy from the supply over [from, to] in ns, less the leakage, in fJ.
    // The leakage is read a picosecond before `to`, since a window ends where
    // the next edge starts and the point at its start already carries current.
    double energy(const Trace& trace, double from, double to, const std::string& where) const
    {
        const auto& time = trace.get("time", where);
        const auto& supply = trace.get("vdd#branch", where);
        const std::size_t after = std::lower_bound(time.begin(), time.end(), (to - 1e-3) * 1e-9) - time.begin();
        const double leak = -supply[std::max<std::size_t>(after, 1) - 1] * vdd();
        return (-vdd() * integrate(time, supply, from * 1e-9, to * 1e-9) - leak * (to - from) * 1e-9) * 1e15;
    }

    double charge(const Trace& trace, const std::string& pin, double from, double to, const std::string& where) const
    {
        const auto& time = trace.get("time", where);
        return std::abs(integrate(time, trace.get("vin_" + lower(pin) + "#branch", where), from * 1e-9, to * 1e-9));
    }

    CellModel run_flip_flop()
    {
        const State& state = *cell_.state;
        if (state.kind != StateKind::flip_flop)
            throw CharError(cell_.name + ": only flip-flops are characterised, and this cell stores in a latch");
        clock_ = state.clock;
        data_ = state.data;
        output_ = first_output();
        if (cell_.pin(output_)->function != "IQ")
            throw CharError(cell_.name + ": the output " + output_ + " must give IQ, the stored value");

        CellModel model;
        model.cell = &cell_;
        model.arcs.push_back(clock_to_output());
        model.constraints.push_back(setup_or_hold("setup_rising"));
        model.constraints.push_back(setup_or_hold("hold_rising"));
        model.constraints.push_back(pulse_width());
        model.pin_power[clock_] = clock_power(model);
        model.pin_power[data_] = data_power(model);
        for (const bool clock_high : {false, true})
            for (const bool data_high : {false, true})
                for (const bool stored : {false, true})
                    model.leakage.emplace_back(
                        std::string(clock_high ? "" : "!") + clock_ + "&" + (data_high ? "" : "!") + data_ + "&" +
                            (stored ? "" : "!") + output_,
                        flip_flop_leakage(clock_high, data_high, stored));
        return model;
    }

    // CLK to Q with D settled constraint_high_ns before the clock's ramp
    Arc clock_to_output()
    {
        const std::size_t slews = grid_.slews_ns.size();
        const std::size_t loads = grid_.loads_ff.size();
        Arc a;
        a.input = clock_;
        a.output = output_;
        a.clocked = true;
        for (Table* t : {&a.cell_rise, &a.cell_fall, &a.rise_transition, &a.fall_transition, &a.rise_power,
                         &a.fall_power})
            t->values.assign(slews * loads, 0);
        for (std::size_t i = 0; i < slews; ++i) {
            const double ramp = grid_.ramp_ns(grid_.slews_ns[i]);
            for (std::size_t j = 0; j < loads; ++j) {
                for (const bool stored : {true, false}) {
                    const std::string where = cell_.name + " " + clock_ + " to " + output_ + " at " +
                                              format(grid_.slews_ns[i]) + " ns and " + format(grid_.loads_ff[j]) +
                                              " fF, " + (stored ? "rising output" : "falling output");
                    Capture c = preamble(!stored, false, grid_.loads_ff[j]);
                    const double data_edge = after_preamble(false) + fast_ramp() / 2;
                    c.data.swing(data_edge, stored ? vdd() : 0, fast_ramp());
                    const double edge = data_edge + fast_ramp() / 2 + grid_.constraint_high_ns + ramp / 2;
                    c.clock.swing(edge, vdd(), ramp);
                    c.stop = edge + ramp / 2 + grid_.settle_ns;
                    const EdgeResult r = clocked_edge(c, edge, ramp, stored, where);
                    const std::size_t k = i * loads + j;
                    (stored ? a.cell_rise : a.cell_fall).values[k] = r.edge.delay;
                    (stored ? a.rise_transition : a.fall_transition).values[k] = r.edge.transition;
                    (stored ? a.rise_power : a.fall_power).values[k] = r.energy * 1e-3;
                }
            }
        }
        return a;
    }

    // one measured clock edge, rerun at a finer step where the output's edge
    // is too sparse; times in ns and energy in fJ
    EdgeResult clocked_edge(Capture c, double edge, double ramp, bool stored, const std::string& where)
    {
        for (int attempt = 0;; ++attempt) {
            const Trace trace = simulate(c, where);
            const auto& time = trace.get("time", where);
            const auto& clock = trace.get("v(in_" + lower(clock_) + ")", where);
            const auto& output = output_of(trace, where);
            const double from = edge - ramp / 2;
            EdgeResult r;
            const Edge e = measure_edge(time, clock, output, vdd(), grid_, true, stored, from * 1e-9, c.stop * 1e-9, where);
            if (std::abs(output.back() - (stored ? vdd() : 0)) > 0.05 * vdd())
                throw CharError(where + ": the output has not settled by " + format(c.stop) + " ns");
            if (too_sparse(time, output, stored, e.transition, attempt, c.step_ps, where))
                continue;
            r.edge = {e.delay * 1e9, e.transition * 1e9};
            r.energy = energy(trace, from, c.stop, where);
            if (stored)
                r.energy -= c.load_ff * vdd() * vdd();
            return r;
        }
    }

    // setup or hold of the data pin against the clock's rising edge
    Constraint setup_or_hold(const std::string& type)
    {
        const bool setup = type == "setup_rising";
        const std::vector<double>& slews = grid_.constraint_slews_ns;
        Constraint out{data_, clock_, type, {}, {}};
        out.rise.values.assign(slews.size() * slews.size(), 0);
        out.fall.values.assign(slews.size() * slews.size(), 0);
        const double low = grid_.constraint_low_ns;
        const double high = grid_.constraint_high_ns;
        for (std::size_t i = 0; i < slews.size(); ++i) {
            const double clock_ramp = grid_.ramp_ns(slews[i]);
            for (std::size_t k = 0; k < slews.size(); ++k) {
                const double data_ramp = grid_.ramp_ns(slews[k]);
                for (const bool rises : {true, false}) {
                    const std::string where = cell_.name + " " + (setup ? "setup" : "hold") + " of " + data_ +
                                              (rises ? " rising" : " falling") + " at " + format(slews[i]) +
                                              " ns clock and " + format(slews[k]) + " ns data slew";

                    // Setup stores the new level, and the preamble the old.
                    // Hold stores the level before the data edge, and the
                    // preamble its opposite, so that the output moves.
                    const bool stored = setup ? rises : !rises;
                    double reference = 0;
                    auto run = [&](double offset) {
                        Capture c = preamble(!stored, false, grid_.loads_ff.front());
                        double edge = 0;
                        if (setup) {
                            edge = after_preamble(false) + std::max(high + data_ramp / 2, clock_ramp / 2);
                            c.data.swing(edge - offset, rises ? vdd() : 0, data_ramp);
                            c.stop = edge + std::max(clock_ramp / 2, -low + data_ramp / 2) + grid_.settle_ns;
                        } else {
                            const double settled = after_preamble(false) + fast_ramp() / 2;
                            c.data.swing(settled, rises ? 0 : vdd(), fast_ramp());
                            edge = settled + fast_ramp() / 2 + 0.2 + std::max(-low + data_ramp / 2, clock_ramp / 2);
                            c.data.swing(edge + offset, rises ? vdd() : 0, data_ramp);
                            c.stop = edge + std::max(clock_ramp / 2, high + data_ramp / 2) + grid_.settle_ns;
                        }
                        c.clock.swing(edge, vdd(), clock_ramp);
                        return capture_delay(simulate(c, where), edge, clock_ramp, stored, c.stop, where);
                    };
                    auto passes = [&](double offset) {
                        const double delay = run(offset);
                        return delay >= 0 && within_pushout(delay, reference, grid_.pushout);
                    };
                    reference = run(high);
                    if (reference < 0)
                        throw CharError(where + ": the search does not bracket, the flip-flop does not store at " +
                                        format(high) + " ns");
                    const double value = bisect(passes, low, high, grid_.bisection_steps, where);
                    (rises ? out.rise : out.fall).values[i * slews.size() + k] = value;
                }
            }
        }
        return out;
    }

    // Least high and low pulse of the clock that still stores a new level,
    // the wider of storing a high and storing a low.
    Constraint pulse_width()
    {
        const std::vector<double>& slews = grid_.constraint_slews_ns;
        Constraint out{clock_, clock_, "min_pulse_width", {}, {}};
        out.rise.values.assign(slews.size(), 0);
        out.fall.values.assign(slews.size(), 0);
        for (std::size_t i = 0; i < slews.size(); ++i) {
            const double ramp = grid_.ramp_ns(slews[i]);
            for (const bool high_pulse : {true, false}) {
                auto search = [&](bool stored) {
                    const std::string where = cell_.name + " " + (high_pulse ? "high" : "low") + " pulse of " +
                                              clock_ + " at " + format(slews[i]) + " ns, storing " +
                                              (stored ? "a high" : "a low");
                    double reference = 0;
                    auto run = [&](double width) {
                        Capture c = preamble(!stored, !high_pulse, grid_.loads_ff.front());
                        const double data_edge = after_preamble(!high_pulse) + fast_ramp() / 2;
                        c.data.swing(data_edge, stored ? vdd() : 0, fast_ramp());
                        const double first = data_edge + fast_ramp() / 2 + grid_.constraint_high_ns + ramp / 2;
                        pulse(c.clock, first, width, ramp, high_pulse ? vdd() : 0);
                        const double edge = high_pulse ? first : first + width;
                        c.stop = first + width + ramp / 2 + grid_.settle_ns;
                        return capture_delay(simulate(c, where), edge, ramp, stored, c.stop, where);
                    };
                    auto passes = [&](double width) {
                        const double delay = run(width);
                        return delay >= 0 && within_pushout(delay, reference, grid_.pushout);
                    };
                    reference = run(grid_.width_high_ns);
                    if (reference < 0)
                        throw CharError(where + ": the search does not bracket, the flip-flop does not store at " +
                                        format(grid_.width_high_ns) + " ns");
                    return bisect(passes, 0, grid_.width_high_ns, grid_.bisection_steps, where);
                };
                (high_pulse ? out.rise : out.fall).values[i] = widest(search);
            }
        }
        return out;
    }

    // A pulse towards `level` whose middles are `width` apart. A pulse
    // narrower than its ramp turns back before it reaches the rail.
    void pulse(Wave& wave, double first, double width, double ramp, double level) const
    {
        const double from = wave.level();
        if (width > ramp) {
            wave.swing(first, level, ramp);
            wave.swing(first + width, from, ramp);
            return;
        }
        const double turn = from + (level - from) * 0.5 * (1 + width / ramp);
        wave.add(first - ramp / 2, from);
        wave.add(first + width / 2, turn);
        wave.add(first + width + ramp / 2, from);
    }

    // the clock's rise and fall energy with D at the stored level
    std::vector<PinPower> clock_power(CellModel& model)
    {
        std::vector<PinPower> out;
        for (const bool stored : {false, true})
            out.push_back(toggle(model, clock_, stored, false,
                                 std::string(stored ? "" : "!") + data_ + "&" + (stored ? "" : "!") + output_));
        return out;
    }

    // the data pin's rise and fall energy with the clock held, storing a low
    std::vector<PinPower> data_power(CellModel& model)
    {
        std::vector<PinPower> out;
        for (const bool clock_high : {false, true})
            out.push_back(toggle(model, data_, false, clock_high, std::string(clock_high ? "" : "!") + clock_));
        return out;
    }

    // One pin rises and falls once per slew while the output holds the
    // stored level. Its charge at the middle slew gives the pin capacitance.
    PinPower toggle(CellModel& model, const std::string& pin, bool stored, bool clock_high, const std::string& when)
    {
        PinPower power;
        power.when = when;
        for (std::size_t i = 0; i < grid_.slews_ns.size(); ++i) {
            const double ramp = grid_.ramp_ns(grid_.slews_ns[i]);
            const std::string where =
                cell_.name + " " + pin + " power when " + when + " at " + format(grid_.slews_ns[i]) + " ns";
            Capture c = preamble(stored, clock_high, grid_.loads_ff.front());
            const double rise = after_preamble(clock_high) + ramp / 2;
            const double fall = rise + ramp + grid_.settle_ns;
            Wave& wave = pin == clock_ ? c.clock : c.data;
            wave.swing(rise, vdd(), ramp);
            wave.swing(fall, 0, ramp);
            c.stop = fall + ramp / 2 + grid_.settle_ns;
            const Trace trace = simulate(c, where);
            if (std::abs(output_of(trace, where).back() - (stored ? vdd() : 0)) > 0.05 * vdd())
                throw CharError(where + ": the output has moved");
            power.rise.push_back(energy(trace, rise - ramp / 2, fall - ramp / 2, where) * 1e-3);
            power.fall.push_back(energy(trace, fall - ramp / 2, c.stop, where) * 1e-3);
            if (i == grid_.slews_ns.size() / 2)
                keep_capacitance(model, pin, charge(trace, pin, rise - ramp / 2, fall - ramp / 2, where),
                                 charge(trace, pin, fall - ramp / 2, c.stop, where));
        }
        return power;
    }

    void keep_capacitance(CellModel& model, const std::string& pin, double rise_charge, double fall_charge) const
    {
        auto keep_most = [](std::map<std::string, double>& into, const std::string& name, double value) {
            into[name] = std::max(into.count(name) ? into[name] : 0.0, value);
        };
        keep_most(model.rise_capacitance, pin, rise_charge / vdd() * 1e12);
        keep_most(model.fall_capacitance, pin, fall_charge / vdd() * 1e12);
    }

    // power drawn at the end of a quiet spell in one state, in nW
    double flip_flop_leakage(bool clock_high, bool data_high, bool stored)
    {
        const std::string where = cell_.name + " leakage when " + (clock_high ? "" : "!") + clock_ + "&" +
                                  (data_high ? "" : "!") + data_ + "&" + (stored ? "" : "!") + output_;
        Capture c = preamble(stored, clock_high, grid_.loads_ff.front());
        const double edge = after_preamble(clock_high) + fast_ramp() / 2;
        if (data_high != stored)
            c.data.swing(edge, data_high ? vdd() : 0, fast_ramp());
        c.stop = edge + fast_ramp() / 2 + grid_.settle_ns;
        const Trace trace = simulate(c, where);
        if (std::abs(output_of(trace, where).back() - (stored ? vdd() : 0)) > 0.05 * vdd())
            throw CharError(where + ": the output does not hold the stored level");
        return -trace.get("vdd#branch", where).back() * vdd() * 1e9;
    }

    std::string first_output() const
    {
        for (const Pin& pin : cell_.pins)
            if (pin.direction == Direction::output)
                return pin.name;
        throw CharError(cell_.name + " has no output");
    }

    Spice& spice_;
    const Cell& cell_;
    const Corner& corner_;
    const Grid& grid_;
    fs::path netlist_;
    fs::path folder_;
    int& runs_;
    std::vector<std::string> ports_;
    std::string models_;
    std::string clock_;
    std::string data_;
    std::string output_;
};

}  // namespace

CharacterisedLibrary characterise(const std::vector<Cell>& cells, const Template& t, const Corner& corner, const Grid& grid,
                     const std::string& models, const std::string& netlists, const std::string& run_folder,
                     std::vector<CellFailure>& failures, int& transient_runs)
{
    CharacterisedLibrary library;
    library.corner = corner;
    library.grid = grid;
    fs::create_directories(run_folder);
    Spice spice;
    for (const Cell& cell : cells) {
        CellModel model;
        model.cell = &cell;
        model.area = cell.sites * (t.site_width * kUmPerDbu) * (t.row_height * kUmPerDbu);
        if (cell.kind == CellKind::logic) {
            const fs::path netlist = fs::path(netlists) / (cell.name + ".spice");
            try {
                CellModel measured = CellRun(spice, cell, corner, grid, models, netlist, run_folder, transient_runs).run();
                measured.area = model.area;
                model = measured;
            } catch (const std::exception& error) {
                failures.push_back({cell.name, netlist.string() + ": " + error.what()});
                continue;
            }
        }
        library.cells.push_back(model);
    }
    return library;
}

}  // namespace agave
