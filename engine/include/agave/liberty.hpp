#pragma once

#include <istream>
#include <optional>
#include <string>
#include <vector>

namespace agave {

// One attribute of a Liberty group. A simple attribute `name : value ;` has
// one value, and a complex attribute `name ("a", "b") ;` has one per argument.
struct LibertyAttribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
};

struct LibertyGroup {
    std::string kind;
    std::vector<std::string> names;
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup> groups;
    int line = 0;

    const LibertyAttribute* attribute(const std::string& name) const;
    std::vector<const LibertyGroup*> children(const std::string& kind) const;
    std::string label() const;
};

// groups nested deeper than this are refused, which bounds the reader's stack
constexpr int kLibertyDepth = 64;

// Reads the Liberty that the project writes: one library group holding
// groups, simple and complex attributes, C comments and backslash line
// continuations. A form feed or vertical tab is white space. A file that
// breaks this form is refused with its path and the line of the fault.
LibertyGroup parse_liberty(std::istream& in, const std::string& path);
LibertyGroup read_liberty(const std::string& path);

// A delay table in ns, values[slew][load], with slews in ns and loads in pF
// whichever order the template gives its variables.
struct DelayTable {
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<std::vector<double>> values;
    int line = 0;
};

// A combinational arc, or a rising_edge arc from the clock of a flip-flop.
// The transition tables are optional.
struct TimingArc {
    std::string related_pin;
    std::string type = "combinational";
    std::string sense;
    std::string when;
    DelayTable rise;
    DelayTable fall;
    std::optional<DelayTable> rise_transition;
    std::optional<DelayTable> fall_transition;
    int line = 0;
};

// A constraint table in ns, values[clock][data], with the transitions of the
// related (clock) pin and of the constrained pin in ns. A pulse width table
// has no data index and one value for each clock transition.
struct ConstraintTable {
    std::vector<double> clock_slews;
    std::vector<double> data_slews;
    std::vector<std::vector<double>> values;
    int line = 0;
};

// A setup_rising, hold_rising or min_pulse_width group of a pin. rise is the
// rise_constraint and fall the fall_constraint.
struct TimingCheck {
    std::string type;
    std::string related_pin;
    ConstraintTable rise;
    ConstraintTable fall;
    int line = 0;
};

// Capacitances are in pF and transitions in ns. An input has a capacitance,
// and the other figures are read where they are given.
struct LibertyPin {
    std::string name;
    std::string direction;
    std::string function;
    double capacitance = 0;
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::optional<double> max_capacitance;
    std::optional<double> max_transition;
    std::vector<TimingArc> arcs;
    std::vector<TimingCheck> checks;
    int line = 0;
};

// The ff group of a cell, as ff ("IQ", "IQN") names its state and complement.
struct FlipFlop {
    std::string state;
    std::string complement;
    std::string clocked_on;
    std::string next_state;
    int line = 0;
};

struct LibertyCell {
    std::string name;
    double area = 0;
    bool sequential = false;
    std::optional<FlipFlop> ff;
    std::vector<LibertyPin> pins;
    int line = 0;
};

// A cell left out of the library, with a message that names the file, the
// line and the cell.
struct RefusedCell {
    std::string name;
    std::string message;
};

struct Library {
    std::string name;
    std::string path;
    double slew_lower_pct = 0;
    double slew_upper_pct = 0;
    double slew_derate = 1;
    std::optional<double> default_max_capacitance;
    std::optional<double> default_max_transition;
    std::vector<LibertyCell> cells;
    std::vector<RefusedCell> refused;
};

// The cells of a Liberty file with their pins, functions, delay and
// transition tables, ff groups and constraint tables. A header or template
// fault refuses the file, and so does a library name that is no port name.
// A cell whose own groups are faulty is left out with its reason in refused,
// as is a cell or pin whose name is no port name, a pin given twice, a
// negative delay, transition or capacitance, and both places of a cell given
// twice.
Library load_library(const LibertyGroup& root, const std::string& path);

// the point of a table that a Verilog delay is taken from
struct TablePoint {
    size_t slew = 0;
    size_t load = 0;
};

// the balance bench's 0 to 100% input ramp, in ns
constexpr double kBenchRampNs = 1.0;

// The input slew that the bench's ramp gives between the library's slew
// thresholds, scaled by its slew derate, in ns.
double nominal_slew(const Library& library);

// The entry whose slew index is nearest the nominal slew and whose load index
// is nearest four times the related pin's capacitance. A tie takes the lower.
TablePoint fanout4_point(const DelayTable& table, double slew, double pin_capacitance);

// the point of a constraint table that a timing check is taken from
struct ConstraintPoint {
    size_t clock = 0;
    size_t data = 0;
};

// The entry whose clock and data indices are each nearest the slew, with data
// 0 for a pulse width table. A tie takes the lower.
ConstraintPoint constraint_point(const ConstraintTable& table, double slew);

// The model of a cell, with its ports in port_order, or outputs first when
// port_order is empty. A cell that cannot be modelled is refused with the
// library's path, the line and the cell.
std::string verilog_model(const LibertyCell& cell, const Library& library, const std::vector<std::string>& port_order);

}  // namespace agave
