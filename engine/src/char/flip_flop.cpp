#include <algorithm>
#include <cmath>

#include "run.hpp"

namespace agave::detail {

Capture CellRun::preamble(bool stored, bool clock_stays_high, double load_ff) const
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
double CellRun::after_preamble(bool clock_stays_high) const
{
    return (clock_stays_high ? preamble_rise() : preamble_fall()) + fast_ramp() / 2 + grid_.preamble_ns;
}

Trace CellRun::simulate(const Capture& c, const std::string& where)
{
    const std::vector<std::string> changes = {
        c.clock.alter("vin_" + lower(clock_)), c.data.alter("vin_" + lower(data_)),
        "alter cload_" + lower(output_) + " = " + format(c.load_ff * 1e-15)};
    const std::vector<std::string> vectors = {
        "v(in_" + lower(clock_) + ")", "v(in_" + lower(data_) + ")", "v(out_" + lower(output_) + ")", "vdd#branch",
        "vin_" + lower(clock_) + "#branch", "vin_" + lower(data_) + "#branch"};
    return run_at_step(
        [&](double step_ps) {
            ++runs_;
            return spice_.run(changes,
                              "tran " + format(step_ps / 10) + "p " + format(c.stop) + "n 0 " + format(step_ps) + "p",
                              vectors, where);
        },
        c.step_ps);
}

const std::vector<double>& CellRun::output_of(const Trace& trace, const std::string& where) const
{
    return trace.get("v(out_" + lower(output_) + ")", where);
}

// The delay from the clock edge's middle at `edge` to the output's delay
// threshold towards `stored`, or a negative value where the output does
// not get there or does not stay.
double CellRun::capture_delay(const Trace& trace, double edge, double ramp, bool stored, double stop,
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
double CellRun::energy(const Trace& trace, double from, double to, const std::string& where) const
{
    const auto& time = trace.get("time", where);
    const auto& supply = trace.get("vdd#branch", where);
    const std::size_t after = std::lower_bound(time.begin(), time.end(), (to - 1e-3) * 1e-9) - time.begin();
    const double leak = -supply[std::max<std::size_t>(after, 1) - 1] * vdd();
    return (-vdd() * integrate(time, supply, from * 1e-9, to * 1e-9) - leak * (to - from) * 1e-9) * 1e15;
}

double CellRun::charge(const Trace& trace, const std::string& pin, double from, double to, const std::string& where) const
{
    const auto& time = trace.get("time", where);
    return std::abs(integrate(time, trace.get("vin_" + lower(pin) + "#branch", where), from * 1e-9, to * 1e-9));
}

CellModel CellRun::run_flip_flop()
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
Arc CellRun::clock_to_output()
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
EdgeResult CellRun::clocked_edge(Capture c, double edge, double ramp, bool stored, const std::string& where)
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
Constraint CellRun::setup_or_hold(const std::string& type)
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
                    c.step_ps = grid_.constraint_step_ps;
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
Constraint CellRun::pulse_width()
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
                    c.step_ps = grid_.constraint_step_ps;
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
void CellRun::pulse(Wave& wave, double first, double width, double ramp, double level) const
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
std::vector<PinPower> CellRun::clock_power(CellModel& model)
{
    std::vector<PinPower> out;
    for (const bool stored : {false, true})
        out.push_back(toggle(model, clock_, stored, false,
                             std::string(stored ? "" : "!") + data_ + "&" + (stored ? "" : "!") + output_));
    return out;
}

// the data pin's rise and fall energy with the clock held, storing a low
std::vector<PinPower> CellRun::data_power(CellModel& model)
{
    std::vector<PinPower> out;
    for (const bool clock_high : {false, true})
        out.push_back(toggle(model, data_, false, clock_high, std::string(clock_high ? "" : "!") + clock_));
    return out;
}

// One pin rises and falls once per slew while the output holds the
// stored level. Its charge at the middle slew gives the pin capacitance.
PinPower CellRun::toggle(CellModel& model, const std::string& pin, bool stored, bool clock_high, const std::string& when)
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

void CellRun::keep_capacitance(CellModel& model, const std::string& pin, double rise_charge, double fall_charge) const
{
    auto keep_most = [](std::map<std::string, double>& into, const std::string& name, double value) {
        into[name] = std::max(into.count(name) ? into[name] : 0.0, value);
    };
    keep_most(model.rise_capacitance, pin, rise_charge / vdd() * 1e12);
    keep_most(model.fall_capacitance, pin, fall_charge / vdd() * 1e12);
}

// power drawn at the end of a quiet spell in one state, in nW
double CellRun::flip_flop_leakage(bool clock_high, bool data_high, bool stored)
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

}  // namespace agave::detail
