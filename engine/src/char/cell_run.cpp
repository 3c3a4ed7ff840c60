#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "run.hpp"

namespace agave::detail {

CellRun::CellRun(Spice& spice, const Cell& cell, const Corner& corner, const Grid& grid, const std::string& models,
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
CellModel CellRun::run()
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

void CellRun::load()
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

std::string CellRun::hold(const std::string& input, bool high) const
{
    const std::string level = format(high ? vdd() : 0);
    return "alter @vin_" + lower(input) + "[pwl] = [ 0 " + level + " 1 " + level + " ]";
}

// a straight ramp that starts at 0.2 ns
std::string CellRun::ramp(const std::string& input, bool rises, double slew_ns) const
{
    const std::string from = format(rises ? 0 : vdd());
    const std::string to = format(rises ? vdd() : 0);
    return "alter @vin_" + lower(input) + "[pwl] = [ 0 " + from + " " + seconds(0.2) + " " + from + " " +
           seconds(0.2 + grid_.ramp_ns(slew_ns)) + " " + to + " ]";
}

std::vector<std::string> CellRun::changes(const Stimulus& s) const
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

// One edge of one input with its output's delay, slew and energy. The
// run is repeated at a finer step where the output edge holds fewer
// than edge_points time points.
EdgeResult CellRun::edge(const Stimulus& s, bool output_rises, const std::string& where)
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
bool CellRun::too_sparse(const std::vector<double>& time, const std::vector<double>& output, bool rises,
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

std::string CellRun::arc_name(const Sensitisation& s) const
{
    return cell_.name + " " + s.input + " to " + s.output + (s.side.empty() ? "" : " when " + s.when());
}

Arc CellRun::measure_arc(const Sensitisation& s, CellModel& model)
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
PinPower CellRun::measure_quiet(const std::string& input, const std::map<std::string, bool>& side)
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
double CellRun::measure_leakage(const std::map<std::string, bool>& state)
{
    const std::string where = cell_.name + " leakage when " + condition(state);
    std::vector<std::string> holds;
    for (const auto& [input, high] : state)
        holds.push_back(hold(input, high));
    const Trace trace = spice_.run(holds, "op", {"vdd#branch"}, where);
    const auto& current = trace.get("vdd#branch", where);
    return -current.front() * vdd() * 1e9;
}

std::string CellRun::first_output() const
{
    for (const Pin& pin : cell_.pins)
        if (pin.direction == Direction::output)
            return pin.name;
    throw CharError(cell_.name + " has no output");
}

}  // namespace agave::detail

namespace agave {

namespace fs = std::filesystem;

CharacterisedLibrary characterise(const std::vector<Cell>& cells, const Template& t, const Corner& corner, const Grid& grid,
                     const std::string& models, const std::string& netlists, const std::string& run_folder,
                     std::vector<CellFailure>& failures, int& transient_runs)
{
    CharacterisedLibrary library;
    library.corner = corner;
    library.grid = grid;
    fs::create_directories(run_folder);
    detail::Spice spice;
    for (const Cell& cell : cells) {
        CellModel model;
        model.cell = &cell;
        model.area = cell.sites * (t.site_width * kUmPerDbu) * (t.row_height * kUmPerDbu);
        if (cell.kind == CellKind::logic) {
            const fs::path netlist = fs::path(netlists) / (cell.name + ".spice");
            try {
                CellModel measured = detail::CellRun(spice, cell, corner, grid, models, netlist, run_folder, transient_runs).run();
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
