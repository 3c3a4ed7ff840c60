#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "agave/cell.hpp"
#include "agave/template.hpp"

namespace agave {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    std::string source;
};

// Ranges of the corner and the grid, given with their reasons in
// Characterisation, section Ranges. Each table axis holds kLeastIndexEntries to
// kMostIndexEntries values.
constexpr double kLeastSupply = 1.5;
constexpr double kMostSupply = 5.5;
constexpr double kLeastTemperature = -55;
constexpr double kMostTemperature = 150;
constexpr std::size_t kLeastIndexEntries = 2;
constexpr std::size_t kMostIndexEntries = 10;
constexpr double kLeastSlew = 0.01;
constexpr double kMostSlew = 10;
constexpr double kLeastLoad = 0.1;
constexpr double kMostLoad = 1000;
constexpr double kLeastThreshold = 0.1;
constexpr double kMostThreshold = 0.9;
constexpr double kLeastSettle = 0.5;
constexpr double kMostSettle = 50;
constexpr double kLeastStep = 1;
constexpr double kMostStep = 500;
constexpr long kLeastEdgePoints = 2;
constexpr long kMostEdgePoints = 100;
constexpr double kLeastPushout = 0.01;
constexpr double kMostPushout = 0.5;
constexpr long kLeastBisections = 1;
constexpr long kMostBisections = 20;
constexpr double kMostConstraint = 10;
constexpr double kLeastWidth = 0.1;
constexpr double kMostWidth = 20;
constexpr double kLeastPreamble = 0.1;
constexpr double kMostPreamble = 20;

// Reads one [[corner]] of the locked limits file, whose name must be able to
// name a folder and a Liberty operating condition.
Corner load_corner(const std::string& limits_path, const std::string& name);

struct Grid {
    std::string source;
    std::vector<double> slews_ns;
    std::vector<double> loads_ff;
    double delay_threshold = 0.5;
    double slew_lower = 0.2;
    double slew_upper = 0.8;
    double settle_ns = 0;
    double step_ps = 0;
    int edge_points = 10;

    // flip-flop constraints
    std::vector<double> constraint_slews_ns;
    double pushout = 0;
    int bisection_steps = 0;
    double constraint_low_ns = 0;
    double constraint_high_ns = 0;
    double width_high_ns = 0;
    double preamble_ns = 0;
    double clocked_step_ps = 0;
    double constraint_step_ps = 0;

    // time for the straight ramp to go from rail to rail
    double ramp_ns(double slew_ns) const { return slew_ns / (slew_upper - slew_lower); }
};

Grid load_grid(const std::string& path);

// A failed measurement or simulation, named by cell and arc.
class CharError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Evaluates a Liberty function that parse_function accepts.
bool evaluate_function(const std::string& text, const std::map<std::string, bool>& inputs);

// One sensitising side state of an input towards an output.
struct Sensitisation {
    std::string input;
    std::string output;
    std::map<std::string, bool> side;
    bool positive = false;

    std::string when() const;
};

// every input in every side state that lets it move the output
std::vector<Sensitisation> sensitisations(const Cell& cell);

// side states in which the input toggles and no output moves
std::vector<std::map<std::string, bool>> quiet_states(const Cell& cell, const std::string& input);

// Tables are indexed [slew][load] and flattened row by row.
struct Table {
    std::vector<double> values;
};

struct Arc {
    std::string input;
    std::string output;
    std::string when;
    bool positive = false;
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
    Table rise_power;
    Table fall_power;

    // an arc from the clock's rising edge, which Liberty calls rising_edge
    bool clocked = false;
};

// A setup_rising, hold_rising or min_pulse_width group. Setup and hold are
// indexed [clock slew][data slew], pulse width by clock slew alone. rise is
// the constrained pin rising or the clock's high pulse, fall the other.
struct Constraint {
    std::string pin;
    std::string related;
    std::string type;
    Table rise;
    Table fall;
};

// Least value in [low, high] at which `passes` holds, after `steps` halvings
// of the bracket. It holds at high and fails at low, or the search fails
// naming `where`. The value returned has passed.
double bisect(const std::function<bool(double)>& passes, double low, double high, int steps,
              const std::string& where);

// the wider of a pulse width search storing a high and one storing a low
double widest(const std::function<double(bool)>& search);

// whether a capture's delay stays within the reference pushed out by `pushout`
bool within_pushout(double delay, double reference, double pushout);

// The default arc of several side states takes the slowest state at each
// table entry, separately for rise and fall.
Arc slowest(const std::vector<Arc>& states);

// Time at which value crosses level in the given direction within
// [from, to], interpolated between points. Throws naming `where`.
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                double from, double to, const std::string& where);

struct Edge {
    double delay = 0;
    double transition = 0;
};

// delay from the input's delay threshold to the output's, and the output's
// slew between the slew thresholds, all in the time unit of `time`
Edge measure_edge(const std::vector<double>& time, const std::vector<double>& input,
                  const std::vector<double>& output, double vdd, const Grid& grid, bool input_rises,
                  bool output_rises, double from, double to, const std::string& where);

// time points of an output edge between its slew thresholds, which the
// characteriser holds to at least Grid::edge_points
std::size_t edge_point_count(const std::vector<double>& time, const std::vector<double>& output, double vdd,
                             const Grid& grid, bool rising, const std::string& where);

// whether an output edge of `points` time points needs no run at a finer step
bool enough_edge_points(std::size_t points, const Grid& grid);

// integral of value over [from, to] by the trapezoid rule
double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// The lines of one section of the kit's model library, with relative
// includes made absolute. ngspice reads a deck that includes these lines
// several times faster than one that names the section with .lib, and its
// .lib reading slows with every circuit loaded in one session.
std::string model_section(const std::string& library, const std::string& process);

// The kit's model library under PDK_ROOT, which must hold a section for the
// corner's process. Throws naming PDK_ROOT or the file.
std::string kit_models(const Corner& corner);

// The vectors of one analysis, checked on reading.
class Trace {
public:
    void add(const std::string& name, std::vector<double> values);

    // a vector as long as the time vector, finite throughout, or a
    // CharError naming `where` and the vector
    const std::vector<double>& get(const std::string& name, const std::string& where) const;

private:
    std::map<std::string, std::vector<double>> vectors_;
};

// A transient run that ngspice stopped because its time step fell below the
// least that it takes.
class TimestepError : public CharError {
public:
    using CharError::CharError;
};

// share of the step at which a run stopped on its time step is made again
constexpr double kRetryStep = 0.9;

// The trace of run(step_ps). At a step of a few picoseconds a time point can
// fall a few hundred ulps short of a waveform corner, and the step that
// ngspice then takes to the corner is too short for Newton's method to
// converge. A run stopped so is made once more at kRetryStep of the step,
// which puts its time points elsewhere. Any other failure, and a second stop,
// is thrown.
Trace run_at_step(const std::function<Trace(double)>& run, double step_ps);

struct PinPower {
    std::string when;
    std::vector<double> rise;
    std::vector<double> fall;
};

struct CellModel {
    const Cell* cell = nullptr;
    double area = 0;
    std::vector<Arc> arcs;
    std::map<std::string, double> rise_capacitance;
    std::map<std::string, double> fall_capacitance;
    std::map<std::string, std::vector<PinPower>> pin_power;
    std::vector<std::pair<std::string, double>> leakage;
    std::vector<Constraint> constraints;
};

struct CharacterisedLibrary {
    std::string name;
    Corner corner;
    Grid grid;
    std::vector<CellModel> cells;
};

// a cell left out, with a reason that begins with its netlist
struct CellFailure {
    std::string cell;
    std::string reason;
};

// Characterises every logic cell in one ngspice session with the kit's model
// library that kit_models finds. Cells that fail are named in `failures` and
// left out.
CharacterisedLibrary characterise(const std::vector<Cell>& cells, const Template& t, const Corner& corner, const Grid& grid,
                     const std::string& models, const std::string& netlists, const std::string& run_folder,
                     std::vector<CellFailure>& failures, int& transient_runs);

std::string write_liberty(const CharacterisedLibrary& library);

}  // namespace agave
