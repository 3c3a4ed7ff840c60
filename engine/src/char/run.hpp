#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "agave/char.hpp"

namespace agave::detail {

namespace fs = std::filesystem;

std::string format(double value);
std::string lower(std::string text);

// seconds in the plain notation that ngspice's alter takes
std::string seconds(double ns);

// a path as a deck names it, quoted so that it may hold spaces
std::string deck_path(const std::string& path);

std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell);
std::vector<std::string> input_names(const Cell& cell);

// every assignment of the inputs other than `input`
std::vector<std::map<std::string, bool>> side_states(const std::vector<std::string>& inputs,
                                                     const std::string& input);

std::string condition(const std::map<std::string, bool>& side);

struct Session {
    std::vector<std::string> errors;
    bool exited = false;
};

// One ngspice session through libngspice, held to one thread.
class Spice {
public:
    Spice();
    ~Spice();
    Spice(const Spice&) = delete;
    Spice& operator=(const Spice&) = delete;

    void command(const std::string& text);

    // The circuit stays loaded for every run until unload, so that the kit's
    // models are read once per cell.
    void load(const fs::path& deck, const std::string& where);
    void unload();

    // Applies the changes to the loaded circuit, runs the analysis and reads
    // the vectors. Throws naming `where`.
    Trace run(const std::vector<std::string>& changes, const std::string& analysis,
              const std::vector<std::string>& vectors, const std::string& where);

private:
    Session session_;
    bool loaded_ = false;
};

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

// The runs of one cell, loaded once into the session.
class CellRun {
public:
    CellRun(Spice& spice, const Cell& cell, const Corner& corner, const Grid& grid, const std::string& models,
            const fs::path& netlist, const fs::path& folder, int& runs);
    CellModel run();

private:
    void load();
    double vdd() const { return corner_.vdd; }
    std::string hold(const std::string& input, bool high) const;
    std::string ramp(const std::string& input, bool rises, double slew_ns) const;
    std::vector<std::string> changes(const Stimulus& s) const;
    double stop_ns(double slew_ns) const { return 0.2 + grid_.ramp_ns(slew_ns) + grid_.settle_ns; }
    EdgeResult edge(const Stimulus& s, bool output_rises, const std::string& where);
    bool too_sparse(const std::vector<double>& time, const std::vector<double>& output, bool rises,
                    double transition, int attempt, double& step_ps, const std::string& where) const;
    std::string arc_name(const Sensitisation& s) const;
    Arc measure_arc(const Sensitisation& s, CellModel& model);
    PinPower measure_quiet(const std::string& input, const std::map<std::string, bool>& side);
    double measure_leakage(const std::map<std::string, bool>& state);

    // flip-flop runs

    // Every run starts with a preamble that stores `stored` at a rising clock
    // edge at P1, since the operating point of a flip-flop may take either
    // state. The clock falls again at P2 unless the run keeps it high.
    double fast_ramp() const { return grid_.ramp_ns(grid_.slews_ns.front()); }
    double preamble_rise() const { return 0.2 + fast_ramp() / 2; }
    double preamble_fall() const { return preamble_rise() + grid_.preamble_ns; }
    Capture preamble(bool stored, bool clock_stays_high, double load_ff) const;
    double after_preamble(bool clock_stays_high) const;
    Trace simulate(const Capture& c, const std::string& where);
    const std::vector<double>& output_of(const Trace& trace, const std::string& where) const;
    double capture_delay(const Trace& trace, double edge, double ramp, bool stored, double stop,
                         const std::string& where) const;
    double energy(const Trace& trace, double from, double to, const std::string& where) const;
    double charge(const Trace& trace, const std::string& pin, double from, double to, const std::string& where) const;
    CellModel run_flip_flop();
    Arc clock_to_output();
    EdgeResult clocked_edge(Capture c, double edge, double ramp, bool stored, const std::string& where);
    Constraint setup_or_hold(const std::string& type);
    Constraint pulse_width();
    void pulse(Wave& wave, double first, double width, double ramp, double level) const;
    std::vector<PinPower> clock_power(CellModel& model);
    std::vector<PinPower> data_power(CellModel& model);
    PinPower toggle(CellModel& model, const std::string& pin, bool stored, bool clock_high, const std::string& when);
    void keep_capacitance(CellModel& model, const std::string& pin, double rise_charge, double fall_charge) const;
    double flip_flop_leakage(bool clock_high, bool data_high, bool stored);
    std::string first_output() const;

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

}  // namespace agave::detail
