#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <limits>

#include "agave/char.hpp"
#include "support.hpp"

using namespace agave;
using agave::testing::scratch;
using agave::testing::scratch_folder;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

// a ramp from `low` to `high` between t = 1 and t = 2
std::vector<double> ramp(const std::vector<double>& time, double low, double high)
{
    std::vector<double> v;
    for (double t : time)
        v.push_back(t <= 1 ? low : t >= 2 ? high : low + (high - low) * (t - 1));
    return v;
}

std::vector<double> steps()
{
    std::vector<double> time;
    for (int k = 0; k <= 300; ++k)
        time.push_back(k * 0.01);
    return time;
}

Grid grid()
{
    Grid g;
    g.slews_ns = {1};
    g.loads_ff = {1};
    return g;
}

Arc arc(double rise, double fall)
{
    Arc a;
    a.cell_rise.values = {rise};
    a.cell_fall.values = {fall};
    a.rise_transition.values = {rise};
    a.fall_transition.values = {fall};
    a.rise_power.values = {rise};
    a.fall_power.values = {fall};
    return a;
}

}  // namespace

TEST_CASE("a crossing just inside the threshold is found")
{
    const auto time = steps();
    const auto wave = ramp(time, 0, 0.8001);
    REQUIRE_THAT(crossing(time, wave, 0.8, true, 0, 3, "inv_1 A to Y"), WithinAbs(1.99988, 1e-4));
}

TEST_CASE("a crossing just past the threshold fails naming the arc")
{
    const auto time = steps();
    const auto wave = ramp(time, 0, 0.7999);
    REQUIRE_THROWS_WITH(crossing(time, wave, 0.8, true, 0, 3, "agave__inv_1 A to Y"),
                        ContainsSubstring("agave__inv_1 A to Y") && ContainsSubstring("no rising crossing"));
}

TEST_CASE("a falling crossing just inside and just past the lower threshold")
{
    const auto time = steps();
    REQUIRE_NOTHROW(crossing(time, ramp(time, 1, 0.1999), 0.2, false, 0, 3, "nand2_1 A to Y"));
    REQUIRE_THROWS_AS(crossing(time, ramp(time, 1, 0.2001), 0.2, false, 0, 3, "nand2_1 A to Y"), CharError);
}

TEST_CASE("a crossing outside the window is not taken")
{
    const auto time = steps();
    const auto wave = ramp(time, 0, 1);
    REQUIRE_THROWS_AS(crossing(time, wave, 0.5, true, 0, 1.49, "inv_1 A to Y"), CharError);
    REQUIRE_THAT(crossing(time, wave, 0.5, true, 0, 1.51, "inv_1 A to Y"), WithinAbs(1.5, 1e-9));
}

TEST_CASE("delay and slew are taken at the library's thresholds")
{
    const auto time = steps();
    const auto input = ramp(time, 0, 1);
    std::vector<double> output;
    for (double t : time)
        output.push_back(t <= 1.5 ? 1 : t >= 2.5 ? 0 : 1 - (t - 1.5));
    Grid g = grid();
    g.delay_threshold = 0.5;
    g.slew_lower = 0.2;
    g.slew_upper = 0.8;
    const Edge e = measure_edge(time, input, output, 1, g, true, false, 0, 3, "inv_1 A to Y");
    REQUIRE_THAT(e.delay, WithinAbs(0.5, 1e-9));
    REQUIRE_THAT(e.transition, WithinAbs(0.6, 1e-9));
}

TEST_CASE("the default arc takes the slower rise of one state and the slower fall of another")
{
    const Arc first = arc(2, 1);
    const Arc second = arc(1, 3);
    for (const auto& states : {std::vector<Arc>{first, second}, std::vector<Arc>{second, first}}) {
        const Arc a = slowest(states);
        REQUIRE(a.cell_rise.values.front() == 2);
        REQUIRE(a.cell_fall.values.front() == 3);
        REQUIRE(a.rise_transition.values.front() == 2);
        REQUIRE(a.fall_transition.values.front() == 3);
        REQUIRE(a.when.empty());
    }
}

TEST_CASE("aoi21 B1 moves the output in three side states, each slowest picked")
{
    Cell cell;
    cell.name = "agave__aoi21_1";
    cell.pins = {{"A1", Direction::input}, {"A2", Direction::input}, {"B1", Direction::input},
                 {"Y", Direction::output, 0, "!((A1&A2)|B1)"}};
    int b1 = 0;
    for (const Sensitisation& s : sensitisations(cell))
        if (s.input == "B1") {
            ++b1;
            REQUIRE(!s.positive);
            REQUIRE(!(s.side.at("A1") && s.side.at("A2")));
        }
    REQUIRE(b1 == 3);
    REQUIRE(quiet_states(cell, "B1").size() == 1);
}

TEST_CASE("a garbled ngspice vector fails naming the cell and arc")
{
    Trace trace;
    trace.add("time", {0, 1, 2});
    trace.add("v(out_0_0)", {0, 1});
    trace.add("v(in_0_0)", {0, 1, std::numeric_limits<double>::quiet_NaN()});
    REQUIRE_THROWS_WITH(trace.get("v(out_0_0)", "agave__nand2_1 A to Y"),
                        ContainsSubstring("agave__nand2_1 A to Y") && ContainsSubstring("garbled"));
    REQUIRE_THROWS_WITH(trace.get("v(in_0_0)", "agave__nand2_1 A to Y"),
                        ContainsSubstring("agave__nand2_1 A to Y") && ContainsSubstring("garbled"));
    REQUIRE_THROWS_WITH(trace.get("v(out_1_1)", "agave__nand2_1 A to Y"),
                        ContainsSubstring("agave__nand2_1 A to Y") && ContainsSubstring("no vector"));
}

TEST_CASE("a failed measurement names the cell and arc")
{
    const auto time = steps();
    const auto input = ramp(time, 0, 1);
    const std::vector<double> stuck(time.size(), 1.0);
    REQUIRE_THROWS_WITH(measure_edge(time, input, stuck, 1, grid(), true, false, 0, 3, "agave__aoi21_1 B1 to Y"),
                        ContainsSubstring("agave__aoi21_1 B1 to Y output"));
}

TEST_CASE("a missing netlist leaves that cell out, named, and keeps the others")
{
    Cell missing;
    missing.name = "agave__nand2_1";
    missing.pins = {{"A", Direction::input}, {"B", Direction::input}, {"Y", Direction::output, 0, "!(A&B)"}};
    Cell tap;
    tap.name = "agave__tap_1";
    tap.kind = CellKind::tap;
    const std::vector<Cell> cells = {missing, tap};
    std::vector<std::string> failures;
    int runs = 0;
    const CharacterisedLibrary library = characterise(cells, Template(), Corner{"tt_025C_3v30", "tt", 3.3, 25}, grid(),
                                         "no/such/folder", scratch("run").string(), failures, runs);
    REQUIRE(failures.size() == 1);
    REQUIRE_THAT(failures.front(), ContainsSubstring("agave__nand2_1") && ContainsSubstring("missing"));
    REQUIRE(library.cells.size() == 1);
    REQUIRE(library.cells.front().cell->name == "agave__tap_1");
    REQUIRE(runs == 0);
}

TEST_CASE("an output edge is held to edge_points time points between the slew thresholds")
{
    // a ramp from t = 1 to t = 2 at a step of 0.01 puts 0.2 to 0.8 on 61 points
    Grid g = grid();
    g.edge_points = 10;
    const auto fine = steps();
    REQUIRE(edge_point_count(fine, ramp(fine, 0, 1), 1, g, true, "inv_1 A to Y") == 61);

    // nine and ten points between the crossings at 1.2 and 1.8, just past and just inside the limit
    auto coarse = [](int points) {
        std::vector<double> time = {0, 1};
        for (int k = 0; k < points; ++k)
            time.push_back(1.21 + 0.58 * k / (points - 1));
        time.insert(time.end(), {2, 3});
        return time;
    };
    const auto nine = coarse(9);
    const auto ten = coarse(10);
    REQUIRE(edge_point_count(nine, ramp(nine, 1, 0), 1, g, false, "inv_1 A to Y") == 9);
    REQUIRE(edge_point_count(ten, ramp(ten, 1, 0), 1, g, false, "inv_1 A to Y") == 10);
}

TEST_CASE("an output edge that never reaches the upper threshold has no point count")
{
    const auto time = steps();
    REQUIRE_THROWS_WITH(edge_point_count(time, ramp(time, 0, 0.79), 1, grid(), true, "agave__inv_2 A to Y"),
                        ContainsSubstring("agave__inv_2 A to Y"));
}

TEST_CASE("the operating point's vectors need no time vector but must not be empty")
{
    Trace trace;
    trace.add("vdd#branch", {-1e-11});
    trace.add("vin_a#branch", {});
    REQUIRE(trace.get("vdd#branch", "agave__inv_1 leakage when A").front() == -1e-11);
    REQUIRE_THROWS_WITH(trace.get("vin_a#branch", "agave__inv_1 leakage when A"),
                        ContainsSubstring("agave__inv_1 leakage when A") && ContainsSubstring("empty"));
}

namespace {

std::string write_file(const std::string& name, const std::string& text)
{
    const std::string path = scratch(name).string();
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST_CASE("a model section is copied with its includes made absolute")
{
    const std::string library = write_file("models.lib.spice",
                                           "* two sections\n.lib tt\n.param corner_factor=1\n.include "
                                           "continuous/fet_tt.spice\n.endl tt\n.lib ss\n.include "
                                           "\"/abs/fet_ss.spice\"\n.endl ss\n");
    const std::string folder = scratch_folder().string();
    const std::string tt = model_section(std::filesystem::absolute(library).string(), "tt");
    REQUIRE(tt == ".param corner_factor=1\n.include " + folder + "/continuous/fet_tt.spice\n");
    REQUIRE(model_section(library, "ss") == ".include /abs/fet_ss.spice\n");
}

TEST_CASE("a model section that is absent or not closed fails")
{
    const std::string library = write_file("open.lib.spice", ".lib tt\n.include fet_tt.spice\n");
    REQUIRE_THROWS_WITH(model_section(library, "nokit"), ContainsSubstring("no section nokit"));
    REQUIRE_THROWS_WITH(model_section(library, "tt"), ContainsSubstring("no end of the section tt"));
    REQUIRE_THROWS_WITH(model_section(scratch("none.lib.spice").string(), "tt"),
                        ContainsSubstring("cannot be read"));
}

TEST_CASE("a grid without edge_points or with too few fails")
{
    const std::string body = "slews_ns = [0.04, 0.1]\nloads_ff = [1, 4]\ndelay_threshold = 0.5\n"
                             "slew_lower_threshold = 0.2\nslew_upper_threshold = 0.8\ndriver = \"ramp\"\n"
                             "settle_ns = 5\nstep_ps = 25\nconstraint_slews_ns = [0.04, 2]\npushout = 0.1\n"
                             "bisection_steps = 13\nconstraint_range_ns = [-3, 3]\nwidth_high_ns = 6\n"
                             "preamble_ns = 1.5\nclocked_step_ps = 100\n";
    REQUIRE(load_grid(write_file("grid.toml", body + "edge_points = 2\n")).edge_points == 2);
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_one.toml", body + "edge_points = 1\n")),
                        ContainsSubstring("edge_points"));
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_none.toml", body)), ContainsSubstring("edge_points"));
}

TEST_CASE("a capture exactly at the push-out bound passes and one just past it fails")
{
    REQUIRE(within_pushout(0.55, 0.5, 0.1));
    REQUIRE_FALSE(within_pushout(0.5501, 0.5, 0.1));
    REQUIRE(within_pushout(0.5499, 0.5, 0.1));
}

TEST_CASE("the bisection ends on the passing side of a capture that flips at the bound")
{
    // the cell stores from 0.75 ns on, a bound that the halvings reach exactly
    int runs = 0;
    auto stores = [&](double setup) {
        ++runs;
        return setup >= 0.75;
    };
    const double found = bisect(stores, -3, 3, 13, "agave__dfxtp_1 setup of D rising");
    REQUIRE_THAT(found, WithinAbs(0.75, 1e-12));
    REQUIRE(runs == 15);

    // just past the bound the result stays on the passing side within one step
    auto later = [](double setup) { return setup > 0.75; };
    const double past = bisect(later, -3, 3, 13, "agave__dfxtp_1 setup of D rising");
    REQUIRE(past > 0.75);
    REQUIRE(past - 0.75 <= 6.0 / 8192 + 1e-12);
}

TEST_CASE("a search that never brackets fails naming the arc")
{
    auto never = [](double) { return false; };
    auto always = [](double) { return true; };
    REQUIRE_THROWS_WITH(bisect(never, -3, 3, 13, "agave__dfxtp_1 hold of D falling"),
                        ContainsSubstring("agave__dfxtp_1 hold of D falling") &&
                            ContainsSubstring("does not bracket"));
    REQUIRE_THROWS_WITH(bisect(always, -3, 3, 13, "agave__dfxtp_1 hold of D falling"),
                        ContainsSubstring("agave__dfxtp_1 hold of D falling") &&
                            ContainsSubstring("does not bracket"));
}

TEST_CASE("the pulse width is the wider of storing a high and storing a low, in either order")
{
    auto high_wider = [](bool stored) { return stored ? 0.41 : 0.38; };
    auto low_wider = [](bool stored) { return stored ? 0.38 : 0.41; };
    REQUIRE(widest(high_wider) == 0.41);
    REQUIRE(widest(low_wider) == 0.41);
}

TEST_CASE("a grid without its flip-flop keys fails")
{
    const std::string body = "slews_ns = [0.04, 0.1]\nloads_ff = [1, 4]\ndelay_threshold = 0.5\n"
                             "slew_lower_threshold = 0.2\nslew_upper_threshold = 0.8\ndriver = \"ramp\"\n"
                             "settle_ns = 5\nstep_ps = 25\nedge_points = 10\n";
    const std::string flip_flop = "constraint_slews_ns = [0.04, 2]\npushout = 0.1\nbisection_steps = 13\n"
                                  "constraint_range_ns = [-3, 3]\nwidth_high_ns = 6\npreamble_ns = 1.5\n"
                                  "clocked_step_ps = 100\n";
    REQUIRE(load_grid(write_file("grid_ff.toml", body + flip_flop)).bisection_steps == 13);
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_no_ff.toml", body)), ContainsSubstring("constraint_slews_ns"));

    std::string reversed = flip_flop;
    reversed.replace(reversed.find("[-3, 3]"), 7, "[3, -3]");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_reversed.toml", body + reversed)),
                        ContainsSubstring("constraint_range_ns"));

    std::string whole = flip_flop;
    whole.replace(whole.find("pushout = 0.1"), 13, "pushout = 1.0");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_pushout.toml", body + whole)), ContainsSubstring("pushout"));
}
