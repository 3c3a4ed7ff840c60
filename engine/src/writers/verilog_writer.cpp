#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "agave/function.hpp"
#include "agave/liberty.hpp"

namespace agave {

namespace {

// A reason that a cell cannot be modelled, at a line of its Liberty file.
// verilog_model adds the file and the cell.
class ModelError : public std::runtime_error {
public:
    ModelError(int line, const std::string& reason) : std::runtime_error(reason), line(line) {}

    int line;
};

size_t nearest(const std::vector<double>& index, double target)
{
    size_t best = 0;
    for (size_t k = 1; k < index.size(); ++k)
        if (std::fabs(index[k] - target) < std::fabs(index[best] - target))
            best = k;
    return best;
}

// the fewest significant digits that give the value back
std::string shortest(double value)
{
    char text[40];
    for (int digits = 1; digits <= 17; ++digits) {
        std::snprintf(text, sizeof text, "%.*g", digits, value);
        if (std::fabs(std::strtod(text, nullptr) - value) <= 1e-12 * std::fabs(value))
            break;
    }
    return text;
}

struct Entry {
    double delay = 0;
    double slew = 0;
    double load = 0;
};

Entry entry(const DelayTable& table, double slew, double pin_capacitance)
{
    const TablePoint p = fanout4_point(table, slew, pin_capacitance);
    return {table.values[p.slew][p.load], table.slews[p.slew], table.loads[p.load]};
}

std::string point_text(const Entry& e)
{
    return shortest(e.slew) + " ns, " + shortest(e.load) + " pF";
}

std::string points_text(const Entry& rise, const Entry& fall)
{
    if (rise.slew == fall.slew && rise.load == fall.load)
        return "at " + point_text(rise);
    return "rise at " + point_text(rise) + ", fall at " + point_text(fall);
}

struct Parts {
    std::string note;
    std::string logic;
    std::string specify;
};

Parts combinational_parts(const LibertyCell& cell, const std::map<std::string, const LibertyPin*>& pins,
                          const std::vector<std::string>& ports, const std::vector<std::string>& inputs, double slew)
{
    std::ostringstream logic;
    std::ostringstream paths;
    for (const LibertyPin& pin : cell.pins)
        if (!pin.checks.empty())
            throw ModelError(pin.checks.front().line,
                             "the " + pin.checks.front().type + " check stands in a cell without an ff group");
    for (const std::string& name : ports) {
        const LibertyPin& pin = *pins.at(name);
        if (pin.direction != "output")
            continue;
        if (pin.function.empty())
            throw ModelError(pin.line, "output " + pin.name + " has no function");
        try {
            logic << "    assign " << pin.name << " = " << verilog_expression(pin.function, inputs) << ";\n";
        } catch (const std::exception& error) {
            throw ModelError(pin.line, "the function of " + pin.name + " " + error.what());
        }

        // The default arc stays unconditional beside the when arcs, because
        // Yosys refuses ifnone. It is the slowest state, and a simulator takes
        // the least delay of the paths whose conditions hold.
        std::map<std::string, int> plain;
        for (const TimingArc& arc : pin.arcs)
            plain[arc.related_pin] += arc.when.empty();

        for (const TimingArc& arc : pin.arcs) {
            if (arc.type != "combinational")
                throw ModelError(arc.line, "the " + arc.type + " arc stands in a cell without an ff group");
            const auto related = pins.find(arc.related_pin);
            if (related == pins.end() || related->second->direction != "input")
                throw ModelError(arc.line, "the arc starts at " + arc.related_pin + ", which is not an input");
            if (plain[arc.related_pin] > 1)
                throw ModelError(arc.line, arc.related_pin + " to " + pin.name +
                                               " has more than one arc without a when condition");
            const double capacitance = related->second->capacitance;
            const Entry rise = entry(arc.rise, slew, capacitance);
            const Entry fall = entry(arc.fall, slew, capacitance);

            std::string condition;
            if (!arc.when.empty()) {
                try {
                    condition = "if (" + verilog_expression(arc.when, inputs) + ") ";
                } catch (const std::exception& error) {
                    throw ModelError(arc.line, std::string("the when condition ") + error.what());
                }
            }
            paths << "        " << condition << "(" << arc.related_pin << " => " << pin.name << ") = ("
                  << shortest(rise.delay) << ", " << shortest(fall.delay) << ");  // " << points_text(rise, fall)
                  << "\n";
        }
    }

    Parts parts;
    parts.logic = logic.str();
    parts.specify = paths.str();
    parts.note = "Each delay is the entry nearest a " + shortest(slew) +
                 " ns input slew and four times the switching input's capacitance.";
    return parts;
}

const LibertyPin& ff_input(const LibertyCell& cell, const std::map<std::string, const LibertyPin*>& pins,
                           const std::string& attribute, const std::string& name)
{
    const auto found = pins.find(name);
    if (found == pins.end() || found->second->direction != "input")
        throw ModelError(cell.ff->line, attribute + " \"" + name + "\" of the ff group is not an input pin");
    return *found->second;
}

// setup_rising, hold_rising and min_pulse_width, each once, of the data and
// the clock against the clock
std::map<std::string, const TimingCheck*> ff_checks(const LibertyCell& cell, const std::string& clock,
                                                    const std::string& data)
{
    std::map<std::string, const TimingCheck*> checks;
    for (const LibertyPin& pin : cell.pins)
        for (const TimingCheck& check : pin.checks) {
            const std::string& owner = check.type == "min_pulse_width" ? clock : data;
            const std::string what = "the " + check.type + " check";
            if (pin.name != owner || check.related_pin != clock)
                throw ModelError(check.line, what + " constrains " + pin.name + " against " + check.related_pin +
                                                 " where " + owner + " against " + clock + " belongs");
            if (!checks.emplace(check.type, &check).second)
                throw ModelError(check.line, what + " is the second of its type");
        }
    for (const char* type : {"setup_rising", "hold_rising", "min_pulse_width"})
        if (!checks.count(type))
            throw ModelError(cell.line, std::string("the cell has no ") + type +
                                            " check, which the model's timing checks need");
    return checks;
}

Parts flip_flop_parts(const LibertyCell& cell, const std::map<std::string, const LibertyPin*>& pins,
                      const std::vector<std::string>& ports, double slew)
{
    const FlipFlop& ff = *cell.ff;
    const LibertyPin& clock = ff_input(cell, pins, "clocked_on", ff.clocked_on);
    const LibertyPin& data = ff_input(cell, pins, "next_state", ff.next_state);
    const std::map<std::string, const TimingCheck*> checks = ff_checks(cell, clock.name, data.name);

    std::ostringstream logic;
    logic << "    reg " << ff.state << ";\n    reg notifier;\n";
    logic << "\n";
    logic << "    always @(posedge " << clock.name << ")\n        " << ff.state << " <= " << data.name << ";\n\n";
    logic << "    // A violated timing check toggles the notifier and the state becomes\n"
             "    // unknown. The #0 puts this after a clock edge of the same instant.\n";
    logic << "    always @(notifier)\n        #0 " << ff.state << " <= 1'bx;\n\n";

    std::ostringstream paths;
    for (const std::string& name : ports) {
        const LibertyPin& pin = *pins.at(name);
        if (pin.direction != "output")
            continue;
        std::string polarity;
        if (pin.function == ff.state)
            polarity = "+:";
        else if (pin.function == ff.complement || pin.function == "!" + ff.state)
            polarity = "-:";
        else
            throw ModelError(pin.line, "output " + pin.name + " has function \"" + pin.function +
                                           "\", and an ff cell's output is " + ff.state + " or " + ff.complement);
        logic << "    assign " << pin.name << " = " << (polarity == "+:" ? "" : "~") << ff.state << ";\n";

        if (pin.arcs.size() != 1 || pin.arcs.front().type != "rising_edge" ||
            pin.arcs.front().related_pin != clock.name || !pin.arcs.front().when.empty())
            throw ModelError(pin.line, "output " + pin.name + " needs one rising_edge arc from " + clock.name +
                                           " without a when condition");
        const TimingArc& arc = pin.arcs.front();
        const Entry rise = entry(arc.rise, slew, data.capacitance);
        const Entry fall = entry(arc.fall, slew, data.capacitance);
        paths << "        (posedge " << clock.name << " => (" << pin.name << " " << polarity << " " << data.name
              << ")) = (" << shortest(rise.delay) << ", " << shortest(fall.delay) << ");  // "
              << points_text(rise, fall) << "\n";
    }

    const auto larger = [&](const TimingCheck& check) {
        const ConstraintPoint p = constraint_point(check.rise, slew);
        const ConstraintPoint q = constraint_point(check.fall, slew);
        if (check.rise.clock_slews[p.clock] != check.fall.clock_slews[q.clock] ||
            check.rise.data_slews[p.data] != check.fall.data_slews[q.data])
            throw ModelError(check.line, "the " + check.type + " check has rise and fall tables of other indices");
        const double value = std::max(check.rise.values[p.clock][p.data], check.fall.values[q.clock][q.data]);
        std::string text = shortest(std::max(value, 0.0)) + ", notifier);  // the larger of " + data.name +
                           " rising and falling, at " + clock.name + " " + shortest(check.rise.clock_slews[p.clock]) +
                           " ns, " + data.name + " " + shortest(check.rise.data_slews[p.data]) + " ns";
        // $setup and $hold take no negative limit, and a negative hold is
        // usual for a flip-flop
        if (value < 0)
            text += ", whose " + shortest(value) + " ns is written as 0";
        return text;
    };
    const auto width = [&](const ConstraintTable& table) {
        const ConstraintPoint p = constraint_point(table, slew);
        const double value = table.values[p.clock][0];
        if (!(value > 0))
            throw ModelError(table.line, "the min_pulse_width table gives " + shortest(value) +
                                             " ns, and a pulse width is positive");
        return shortest(value) + ", 0, notifier);  // at " + clock.name + " " + shortest(table.clock_slews[p.clock]) +
               " ns";
    };
    const TimingCheck& pulse = *checks.at("min_pulse_width");
    paths << "        $setup(" << data.name << ", posedge " << clock.name << ", " << larger(*checks.at("setup_rising"))
          << "\n";
    paths << "        $hold(posedge " << clock.name << ", " << data.name << ", " << larger(*checks.at("hold_rising"))
          << "\n";
    paths << "        $width(posedge " << clock.name << ", " << width(pulse.rise) << "\n";
    paths << "        $width(negedge " << clock.name << ", " << width(pulse.fall) << "\n";

    Parts parts;
    parts.logic = logic.str();
    parts.specify = paths.str();
    parts.note = "The delay is the entry nearest a " + shortest(slew) + " ns clock slew and four times the capacitance of " +
                 data.name + ",\n    // and each check the entry nearest a " + shortest(slew) + " ns slew of " +
                 clock.name + " and of " + data.name + ".";
    return parts;
}

}  // namespace

double nominal_slew(const Library& library)
{
    return kBenchRampNs * (library.slew_upper_pct - library.slew_lower_pct) / 100 * library.slew_derate;
}

TablePoint fanout4_point(const DelayTable& table, double slew, double pin_capacitance)
{
    if (table.slews.empty() || table.loads.empty())
        throw std::invalid_argument("a delay table needs a slew and a load index");
    return {nearest(table.slews, slew), nearest(table.loads, 4 * pin_capacitance)};
}

ConstraintPoint constraint_point(const ConstraintTable& table, double slew)
{
    if (table.clock_slews.empty())
        throw std::invalid_argument("a constraint table needs a clock index");
    return {nearest(table.clock_slews, slew), table.data_slews.empty() ? 0 : nearest(table.data_slews, slew)};
}

namespace {

// The names that the model declares besides its ports, which no pin may
// take.
void check_names(const LibertyCell& cell, const std::vector<std::string>& port_order)
{
    std::set<std::string> own = {"VPWR", "VGND", "VPB", "VNB"};
    if (cell.ff) {
        own.insert("notifier");
        if (own.count(cell.ff->state))
            throw ModelError(cell.ff->line, "the state " + cell.ff->state + " has a name that the model declares");
    }
    std::set<std::string> names;
    for (const LibertyPin& pin : cell.pins) {
        if (cell.ff && pin.name == cell.ff->state)
            throw ModelError(pin.line, "pin " + pin.name + " has the name of the ff group's state");
        if (own.count(pin.name))
            throw ModelError(pin.line, "pin " + pin.name + " has a name that the model declares");
        names.insert(pin.name);
    }
    if (port_order.empty())
        return;
    std::set<std::string> ports;
    for (const std::string& port : port_order)
        if (!names.count(port) || !ports.insert(port).second)
            throw ModelError(cell.line,
                             "port " + port + " is " + (names.count(port) ? "given twice" : "no pin of the cell"));
    for (const LibertyPin& pin : cell.pins)
        if (!ports.count(pin.name))
            throw ModelError(pin.line, "pin " + pin.name + " is not among the ports");
}

std::string model_text(const LibertyCell& cell, const Library& library, const std::vector<std::string>& port_order)
{
    if (cell.sequential && !cell.ff)
        throw ModelError(cell.line,
                         "a latch or a state table is not modelled, only flip-flops and combinational cells");
    check_names(cell, port_order);

    std::vector<std::string> inputs;
    std::map<std::string, const LibertyPin*> pins;
    for (const LibertyPin& pin : cell.pins) {
        pins[pin.name] = &pin;
        if (pin.direction == "input")
            inputs.push_back(pin.name);
    }

    // outputs first, as in the kit's models
    std::vector<std::string> ports = port_order;
    if (ports.empty()) {
        for (const LibertyPin& pin : cell.pins)
            if (pin.direction == "output")
                ports.push_back(pin.name);
        ports.insert(ports.end(), inputs.begin(), inputs.end());
    }

    std::ostringstream out;
    out << "// " << cell.name << " written by agave verilog from " << library.path << "\n";
    out << "`timescale 1ns / 1ps\n\n";
    out << "`celldefine\n";
    out << "module " << cell.name << " (";
    for (size_t k = 0; k < ports.size(); ++k)
        out << (k ? ", " : "") << ports[k];
    out << ");\n";
    for (const std::string& name : ports)
        out << "    " << pins.at(name)->direction << " " << name << ";\n";
    if (!ports.empty())
        out << "\n";
    out << "    supply1 VPWR;\n    supply0 VGND;\n    supply1 VPB;\n    supply0 VNB;\n";

    const double slew = nominal_slew(library);
    const Parts parts = cell.ff ? flip_flop_parts(cell, pins, ports, slew)
                                : combinational_parts(cell, pins, ports, inputs, slew);
    if (!parts.logic.empty())
        out << "\n" << parts.logic;
    if (!parts.specify.empty()) {
        out << "\n    // " << parts.note << "\n";
        out << "    specify\n" << parts.specify << "    endspecify\n";
    }
    out << "endmodule\n`endcelldefine\n";
    return out.str();
}

}  // namespace

std::string verilog_model(const LibertyCell& cell, const Library& library, const std::vector<std::string>& port_order)
{
    try {
        return model_text(cell, library, port_order);
    } catch (const ModelError& error) {
        throw std::runtime_error(library.path + ":" + std::to_string(error.line) + ": cell " + cell.name + ": " +
                                 error.what());
    }
}

}  // namespace agave
