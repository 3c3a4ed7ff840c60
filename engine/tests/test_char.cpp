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
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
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
    std::vector<CellFailure> failures;
    int runs = 0;
    const CharacterisedLibrary library = characterise(cells, Template(), Corner{"tt_025C_3v30", "tt", 3.3, 25}, grid(),
                                                      "no/models", "no/such/folder", scratch("char_runs").string(), failures, runs);
    REQUIRE(failures.size() == 1);
    REQUIRE(failures.front().cell == "agave__nand2_1");
    REQUIRE_THAT(failures.front().reason, StartsWith("no/such/folder/agave__nand2_1.spice: ") &&
                                              ContainsSubstring("the netlist is missing"));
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

    // an edge of exactly edge_points is kept, and one of a point fewer is run again
    REQUIRE(enough_edge_points(edge_point_count(ten, ramp(ten, 1, 0), 1, g, false, "inv_1 A to Y"), g));
    REQUIRE_FALSE(enough_edge_points(edge_point_count(nine, ramp(nine, 1, 0), 1, g, false, "inv_1 A to Y"), g));
    g.edge_points = 9;
    REQUIRE(enough_edge_points(9, g));
    REQUIRE(enough_edge_points(10, g));
    g.edge_points = 11;
    REQUIRE_FALSE(enough_edge_points(10, g));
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
    const std::filesystem::path folder = scratch("char_test");
    std::filesystem::create_directories(folder);
    const std::string path = (folder / name).string();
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
    const std::string folder = std::filesystem::absolute(scratch("char_test")).string();
    const std::string tt = model_section(std::filesystem::absolute(library).string(), "tt");
    REQUIRE(tt == ".param corner_factor=1\n.include \"" + folder + "/continuous/fet_tt.spice\"\n");
    REQUIRE(model_section(library, "ss") == ".include \"/abs/fet_ss.spice\"\n");
}

TEST_CASE("a model section in a folder with a space is included by quoted paths")
{
    const std::filesystem::path folder = scratch("char_test") / "kit with space";
    std::filesystem::create_directories(folder);
    const std::string library = (folder / "models.lib.spice").string();
    std::ofstream(library) << ".lib tt\n.include fet_tt.spice\n.endl tt\n";
    REQUIRE(model_section(library, "tt") == ".include \"" + (folder / "fet_tt.spice").string() + "\"\n");

    const std::filesystem::path quote = scratch("char_test") / "kit\"quote";
    std::filesystem::create_directories(quote);
    std::ofstream((quote / "models.lib.spice").string()) << ".lib tt\n.include fet_tt.spice\n.endl tt\n";
    REQUIRE_THROWS_WITH(model_section((quote / "models.lib.spice").string(), "tt"),
                        ContainsSubstring("cannot hold a double quote"));
}

TEST_CASE("a model section that is absent or not closed fails")
{
    const std::string library = write_file("open.lib.spice", ".lib tt\n.include fet_tt.spice\n");
    REQUIRE_THROWS_WITH(model_section(library, "nokit"), ContainsSubstring("no section nokit"));
    REQUIRE_THROWS_WITH(model_section(library, "tt"), ContainsSubstring("no end of the section tt"));
    REQUIRE_THROWS_WITH(model_section((scratch("char_test") / "none.lib.spice").string(), "tt"),
                        ContainsSubstring("cannot be read"));
}

TEST_CASE("a grid without edge_points or with too few fails")
{
    const std::string body = "slews_ns = [0.04, 0.1]\nloads_ff = [1, 4]\ndelay_threshold = 0.5\n"
                             "slew_lower_threshold = 0.2\nslew_upper_threshold = 0.8\ndriver = \"ramp\"\n"
                             "settle_ns = 5\nstep_ps = 25\nconstraint_slews_ns = [0.04, 2]\npushout = 0.1\n"
                             "bisection_steps = 13\nconstraint_range_ns = [-3, 3]\nwidth_high_ns = 6\n"
                             "preamble_ns = 1.5\nclocked_step_ps = 100\nconstraint_step_ps = 5\n";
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

TEST_CASE("a run stopped on its time step is made once more at a step that puts its points elsewhere")
{
    std::vector<double> steps;
    Trace done;
    done.add("time", {0, 1});
    auto stops_first = [&](double step_ps) {
        steps.push_back(step_ps);
        if (steps.size() == 1)
            throw TimestepError("agave__dfxtp_1 hold of D falling: Timestep too small");
        return done;
    };
    REQUIRE(run_at_step(stops_first, 5).get("time", "run").size() == 2);
    REQUIRE(steps == std::vector<double>{5, 5 * kRetryStep});
    REQUIRE(kRetryStep < 1);

    steps.clear();
    auto always_stops = [&](double step_ps) -> Trace {
        steps.push_back(step_ps);
        throw TimestepError("agave__dfxtp_1 hold of D falling: Timestep too small, step " + std::to_string(step_ps));
    };
    REQUIRE_THROWS_AS(run_at_step(always_stops, 5), TimestepError);
    REQUIRE(steps.size() == 2);

    steps.clear();
    auto fails = [&](double step_ps) -> Trace {
        steps.push_back(step_ps);
        throw CharError("agave__dfxtp_1 hold of D falling: the simulation failed: singular matrix");
    };
    REQUIRE_THROWS_WITH(run_at_step(fails, 5), ContainsSubstring("singular matrix"));
    REQUIRE(steps.size() == 1);

    steps.clear();
    auto passes = [&](double step_ps) {
        steps.push_back(step_ps);
        return done;
    };
    run_at_step(passes, 5);
    REQUIRE(steps == std::vector<double>{5});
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
                                  "clocked_step_ps = 100\nconstraint_step_ps = 5\n";
    REQUIRE(load_grid(write_file("grid_ff.toml", body + flip_flop)).bisection_steps == 13);
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_no_ff.toml", body)), ContainsSubstring("constraint_slews_ns"));

    std::string unstepped = flip_flop;
    unstepped.replace(unstepped.find("constraint_step_ps = 5\n"), 23, "");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_unstepped.toml", body + unstepped)),
                        ContainsSubstring("constraint_step_ps is missing"));

    std::string reversed = flip_flop;
    reversed.replace(reversed.find("[-3, 3]"), 7, "[3, -3]");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_reversed.toml", body + reversed)),
                        ContainsSubstring("constraint_range_ns"));

    std::string whole = flip_flop;
    whole.replace(whole.find("pushout = 0.1"), 13, "pushout = 1.0");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_pushout.toml", body + whole)), ContainsSubstring("pushout"));
}

namespace {

// the grid's keys at the least or at the most of each range
std::string grid_at(bool most)
{
    auto axis = [](double first, double last) {
        std::string text = "[";
        for (std::size_t k = 0; k + 1 < kMostIndexEntries; ++k)
            text += std::to_string(first * (k + 1)) + ", ";
        return text + std::to_string(last) + "]";
    };
    if (!most)
        return "slews_ns = [0.01, 0.02]\nloads_ff = [0.1, 0.2]\ndelay_threshold = 0.5\n"
               "slew_lower_threshold = 0.1\nslew_upper_threshold = 0.9\ndriver = \"ramp\"\nsettle_ns = 0.5\n"
               "step_ps = 1\nedge_points = 2\nconstraint_slews_ns = [0.01, 0.02]\npushout = 0.01\n"
               "bisection_steps = 1\nconstraint_range_ns = [-10, -9.99]\nwidth_high_ns = 0.1\npreamble_ns = 0.1\n"
               "clocked_step_ps = 1\nconstraint_step_ps = 1\n";
    return "slews_ns = " + axis(0.01, 10) + "\nloads_ff = " + axis(0.1, 1000) +
           "\ndelay_threshold = 0.5\nslew_lower_threshold = 0.1\nslew_upper_threshold = 0.9\ndriver = \"ramp\"\n"
           "settle_ns = 50\nstep_ps = 500\nedge_points = 100\nconstraint_slews_ns = " +
           axis(0.01, 10) +
           "\npushout = 0.5\nbisection_steps = 20\nconstraint_range_ns = [9.99, 10]\nwidth_high_ns = 20\n"
           "preamble_ns = 20\nclocked_step_ps = 500\nconstraint_step_ps = 500\n";
}

std::string limits_with(const std::string& corner)
{
    return write_file("limits.toml", "kind = \"cells\"\n\n[[corner]]\nname = \"ss_085C_3v00\"\nprocess = \"ss\"\n"
                                     "vdd = 3.0\ntemp = 85\n\n[[corner]]\n" + corner);
}

}  // namespace

TEST_CASE("a grid at the least and at the most of every range loads")
{
    const Grid least = load_grid(write_file("grid_least.toml", grid_at(false)));
    CHECK(least.slews_ns.size() == kLeastIndexEntries);
    CHECK(least.edge_points == kLeastEdgePoints);
    CHECK(least.bisection_steps == kLeastBisections);
    CHECK(least.constraint_low_ns == -kMostConstraint);
    CHECK(least.constraint_step_ps == kLeastStep);
    const Grid most = load_grid(write_file("grid_most.toml", grid_at(true)));
    CHECK(most.slews_ns.size() == kMostIndexEntries);
    CHECK(most.loads_ff.back() == kMostLoad);
    CHECK(most.edge_points == kMostEdgePoints);
    CHECK(most.bisection_steps == kMostBisections);
    CHECK(most.constraint_high_ns == kMostConstraint);
    CHECK(most.constraint_step_ps == kMostStep);
}

TEST_CASE("the committed grid and the locked corners load")
{
    const Grid g = load_grid(agave::testing::root() + "/spec/characterisation.toml");
    CHECK(g.slews_ns.size() == 7);
    const std::string limits = agave::testing::root() + "/signoff/agave.limits.toml";
    CHECK(load_corner(limits, "tt_025C_3v30").vdd == 3.3);
    CHECK(load_corner(limits, "ss_085C_3v00").temp == 85);
}

TEST_CASE("a grid past a range, with a key unknown, or with a number not finite fails naming the key")
{
    const std::string least = grid_at(false);
    auto refused = [&](const std::string& before, const std::string& after, const std::string& reason) {
        std::string text = least;
        REQUIRE(text.find(before) != std::string::npos);
        text.replace(text.find(before), before.size(), after);
        REQUIRE_THROWS_WITH(load_grid(write_file("grid_past.toml", text)), ContainsSubstring(reason));
    };
    refused("edge_points = 2", "edge_points = 1", "edge_points = 1 is outside 2 to 100");
    refused("edge_points = 2", "edge_points = 2.5", "edge_points is not a whole number");
    refused("bisection_steps = 1", "bisection_steps = 0", "bisection_steps = 0 is outside 1 to 20");
    refused("settle_ns = 0.5", "settle_ns = 0.4999", "settle_ns = 0.4999 ns is outside 0.5 to 50 ns");
    refused("step_ps = 1\n", "step_ps = 0.999\n", "step_ps = 0.999 ps is outside 1 to 500 ps");
    refused("slews_ns = [0.01, 0.02]", "slews_ns = [0.00999, 0.02]",
            "slews_ns entry 1 = 0.00999 ns is outside 0.01 to 10 ns");
    refused("loads_ff = [0.1, 0.2]", "loads_ff = [0.1, nan]", "loads_ff entry 2 is not a finite number");
    refused("loads_ff = [0.1, 0.2]", "loads_ff = [0.1]", "loads_ff holds 1 entries, outside 2 to 10");
    refused("loads_ff = [0.1, 0.2]", "loads_ff = [0.2, 0.2]", "loads_ff entry 2 = 0.2 fF does not rise");
    refused("pushout = 0.01", "pushout = 0.0099", "pushout = 0.0099 is outside 0.01 to 0.5");
    refused("constraint_range_ns = [-10, -9.99]", "constraint_range_ns = [-10.01, -9.99]",
            "constraint_range_ns entry 1 = -10.01 ns is outside -10 to 10 ns");
    refused("constraint_range_ns = [-10, -9.99]", "constraint_range_ns = [-9.99, -10]",
            "constraint_range_ns entry 2 = -10 ns does not rise");
    refused("slew_lower_threshold = 0.1", "slew_lower_threshold = 0.0999",
            "slew_lower_threshold = 0.0999 is outside 0.1 to 0.9");
    refused("delay_threshold = 0.5", "delay_threshold = 0.1", "delay_threshold = 0.1 does not lie above");
    refused("width_high_ns = 0.1", "width_high_ns = inf", "width_high_ns is not a finite number");
    refused("preamble_ns = 0.1", "preamble_ns = 0.0999", "preamble_ns = 0.0999 ns is outside 0.1 to 20 ns");
    refused("clocked_step_ps = 1", "clocked_step_ps = 0.999", "clocked_step_ps = 0.999 ps is outside 1 to 500 ps");
    refused("constraint_step_ps = 1", "constraint_step_ps = 0.999",
            "constraint_step_ps = 0.999 ps is outside 1 to 500 ps");
    refused("driver = \"ramp\"", "driver = \"sine\"", "driver = \"sine\" is not \"ramp\"");
    refused("settle_ns = 0.5", "settle_ns = 0.5\nsetle_ns = 5", "setle_ns is not a known key");

    const std::string most = grid_at(true);
    std::string past = most;
    past.replace(past.find("edge_points = 100"), 17, "edge_points = 101");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_past_most.toml", past)),
                        ContainsSubstring("edge_points = 101 is outside 2 to 100"));
    past = most;
    past.replace(past.find("bisection_steps = 20"), 20, "bisection_steps = 21");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_past_most.toml", past)),
                        ContainsSubstring("bisection_steps = 21 is outside 1 to 20"));
    past = most;
    past.replace(past.find("1000.000000]"), 12, "1000.1]");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_past_most.toml", past)),
                        ContainsSubstring("loads_ff entry 10 = 1000.1 fF is outside 0.1 to 1000 fF"));
    past = most;
    past.replace(past.find("constraint_step_ps = 500"), 24, "constraint_step_ps = 500.1");
    REQUIRE_THROWS_WITH(load_grid(write_file("grid_past_most.toml", past)),
                        ContainsSubstring("constraint_step_ps = 500.1 ps is outside 1 to 500 ps"));
}

TEST_CASE("a corner at the ends of its ranges loads and one just past fails naming the key")
{
    CHECK(load_corner(limits_with("name = \"cold\"\nprocess = \"ff\"\nvdd = 1.5\ntemp = -55\n"), "cold").vdd == 1.5);
    CHECK(load_corner(limits_with("name = \"hot\"\nprocess = \"ss\"\nvdd = 5.5\ntemp = 150\n"), "hot").temp == 150);
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"low\"\nprocess = \"ff\"\nvdd = 1.4999\ntemp = 25\n"), "low"),
                        ContainsSubstring("limits.toml:12: corner low: vdd = 1.4999 V is outside 1.5 to 5.5 V"));
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"high\"\nprocess = \"ff\"\nvdd = 5.5001\ntemp = 25\n"), "high"),
                        ContainsSubstring("vdd = 5.5001 V is outside 1.5 to 5.5 V"));
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"hot\"\nprocess = \"ss\"\nvdd = 3\ntemp = 150.01\n"), "hot"),
                        ContainsSubstring("temp = 150.01 C is outside -55 to 150 C"));
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"cold\"\nprocess = \"ss\"\nvdd = 3\ntemp = -55.01\n"), "cold"),
                        ContainsSubstring("temp = -55.01 C is outside -55 to 150 C"));
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"ss_085C_3v00\"\nprocess = \"ss\"\nvdd = 3\ntemp = 85\n"),
                                    "ss_085C_3v00"),
                        ContainsSubstring("corner 2: name \"ss_085C_3v00\" names a second corner"));
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"tt\"\nprocess = \"tt\"\nvdd = 3\ntemp = 25\nvddd = 3\n"), "tt"),
                        ContainsSubstring("corner tt: vddd is not a known key"));
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"wire\"\nprocess = \"tt\"\nvdd = 3\ntemp = 25\n"), "wire"),
                        ContainsSubstring("corner 2: name \"wire\" is a Verilog keyword"));
    REQUIRE_THROWS_WITH(load_corner(limits_with("name = \"tt\"\nprocess = \"tt\"\nvdd = 3\ntemp = 25\n"), "ff"),
                        ContainsSubstring("no corner is named \"ff\""));
}

TEST_CASE("a library or corner name that a Liberty or Verilog reader cannot take is not written")
{
    CharacterisedLibrary library;
    library.corner = Corner{"tt_025C_3v30", "tt", 3.3, 25};
    library.grid = grid();
    library.name = "agave__tt_025C_3v30";
    REQUIRE_NOTHROW(write_liberty(library));
    for (const std::string name : {"x\"y", "wire", "../escaped", ""}) {
        library.name = name;
        REQUIRE_THROWS_WITH(write_liberty(library), ContainsSubstring("library name"));
    }
    library.name = "agave__tt_025C_3v30";
    library.corner.name = "../../victim";
    REQUIRE_THROWS_WITH(write_liberty(library), ContainsSubstring("corner name \"../../victim\""));
}
