#include "agave/char.hpp"

#include <algorithm>
#include <cmath>

#include "run.hpp"

namespace agave {

using detail::format;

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

Trace run_at_step(const std::function<Trace(double)>& run, double step_ps)
{
    try {
        return run(step_ps);
    } catch (const TimestepError&) {
        return run(step_ps * kRetryStep);
    }
}

}  // namespace agave
