#include "agave/char.hpp"

#include <cmath>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "agave/toml_read.hpp"
#include "run.hpp"

namespace agave {

using detail::format;

namespace {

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
                       "bisection_steps", "constraint_range_ns", "width_high_ns", "preamble_ns", "clocked_step_ps",
                       "constraint_step_ps"});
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
    g.constraint_step_ps = bounded(in, table, "constraint_step_ps", kLeastStep, kMostStep, " ps");
    return g;
}

}  // namespace agave
