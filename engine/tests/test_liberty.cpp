#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <sstream>

#include "agave/char.hpp"
#include "agave/liberty.hpp"
#include "support.hpp"

using namespace agave;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

const std::string kCase = "tests/cases/liberty/small.lib";

std::string case_text(const std::string& path = kCase)
{
    return testing::read(testing::root() + "/" + path);
}

Library case_library(const std::string& text, const std::string& path = kCase)
{
    std::istringstream in(text);
    return load_library(parse_liberty(in, path), path);
}

const LibertyCell& cell(const Library& library, const std::string& name)
{
    for (const LibertyCell& c : library.cells)
        if (c.name == name)
            return c;
    FAIL("no cell " << name);
    throw std::logic_error("unreachable");
}

std::string model(const std::string& name)
{
    const Library library = case_library(case_text());
    return verilog_model(cell(library, name), library, {});
}

std::string replaced(std::string text, const std::string& before, const std::string& after)
{
    const size_t at = text.find(before);
    REQUIRE(at != std::string::npos);
    return text.replace(at, before.size(), after);
}

// the line of the case holding this text, counted from 1
int line_of(const std::string& text, const std::string& part)
{
    const size_t at = text.find(part);
    REQUIRE(at != std::string::npos);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

void refused(const std::string& text, const std::string& where, const std::string& reason)
{
    std::istringstream in(text);
    REQUIRE_THROWS_WITH(parse_liberty(in, kCase), StartsWith(kCase + ":" + where + ": ") && ContainsSubstring(reason));
}

// a typical corner over two slews and two loads, with no cells yet
CharacterisedLibrary small_library()
{
    CharacterisedLibrary library;
    library.name = "agave__tt_025C_3v30";
    library.corner = Corner{"tt_025C_3v30", "tt", 3.3, 25};
    library.grid.source = "spec/characterisation.toml";
    library.grid.slews_ns = {0.04, 0.4};
    library.grid.loads_ff = {1, 10};
    return library;
}

}  // namespace

TEST_CASE("the case library reads with its cells, pins and tables", "[liberty]")
{
    const Library library = case_library(case_text());
    CHECK(library.refused.empty());
    REQUIRE(library.cells.size() == 4);
    CHECK(nominal_slew(library) == 0.6);

    const LibertyCell& aoi21 = cell(library, "agave_case__aoi21_1");
    REQUIRE(aoi21.pins.size() == 4);
    CHECK(aoi21.pins[3].function == "!((A1&A2)|B1)");
    CHECK(aoi21.pins[3].arcs.size() == 6);
    CHECK(aoi21.pins[3].arcs[2].when == "!A1&!A2");
    CHECK(aoi21.pins[0].capacitance == 0.0028);
    CHECK(cell(library, "agave_case__tap_1").pins.empty());
}

TEST_CASE("a table indexed by load first is read as slew by load", "[liberty]")
{
    const Library library = case_library(case_text());
    const LibertyCell& nand2 = cell(library, "agave_case__nand2_1");
    const DelayTable& rise = nand2.pins[2].arcs[1].rise;
    CHECK(rise.slews == std::vector<double>{0.05, 0.55, 0.8, 2.0});
    CHECK(rise.loads == std::vector<double>{0.002, 0.008, 0.0135, 0.05});
    CHECK(rise.values[1][2] == 0.42);
    CHECK(rise.values[2][1] == 0.50);
}

TEST_CASE("the chosen point is nearest the nominal slew and four pin loads", "[liberty]")
{
    DelayTable table;
    table.slews = {0.05, 0.55, 0.8, 2.0};
    table.loads = {0.002, 0.008, 0.0135, 0.05};

    // 0.6 lies 0.05 from 0.55; at 0.676 the 0.8 entry is nearer by 0.001
    CHECK(fanout4_point(table, 0.6, 0.0025).slew == 1);
    CHECK(fanout4_point(table, 0.674, 0.0025).slew == 1);
    CHECK(fanout4_point(table, 0.676, 0.0025).slew == 2);

    // four loads of 2.68 fF lie nearer 8 fF, and of 2.7 fF nearer 13.5 fF
    CHECK(fanout4_point(table, 0.6, 0.00268).load == 1);
    CHECK(fanout4_point(table, 0.6, 0.00270).load == 2);

    // beyond either edge the edge entry is taken
    CHECK(fanout4_point(table, 9.0, 1.0).slew == 3);
    CHECK(fanout4_point(table, 9.0, 1.0).load == 3);
    CHECK(fanout4_point(table, 0.0, 0.0).load == 0);
}

TEST_CASE("each path delay is the stated entry, rise of the output first", "[liberty][verilog]")
{
    const std::string inv = model("agave_case__inv_1");
    CHECK_THAT(inv, ContainsSubstring("(A => Y) = (0.32, 0.26);  // at 0.55 ns, 0.008 pF"));
    CHECK_THAT(inv, ContainsSubstring("assign Y = ~A;"));

    const std::string nand2 = model("agave_case__nand2_1");
    CHECK_THAT(nand2, ContainsSubstring("(A => Y) = (0.36, 0.3);  // at 0.55 ns, 0.008 pF"));
    CHECK_THAT(nand2, ContainsSubstring("(B => Y) = (0.42, 0.31);  // at 0.55 ns, 0.0135 pF"));
    CHECK_THAT(nand2, StartsWith("// agave_case__nand2_1 written by agave verilog from " + kCase + "\n"));
}

TEST_CASE("a cell whose rise table holds the smaller delays keeps them first", "[liberty][verilog]")
{
    // swap the inverter's tables, so that fall is now the slower edge
    std::string text = case_text();
    text = replaced(text, "cell_rise (delay_4x4) {\n                    values (\"0.2000", "cell_swap (delay_4x4) {\n                    values (\"0.2000");
    text = replaced(text, "cell_fall (delay_4x4) {\n                    values (\"0.1500", "cell_rise (delay_4x4) {\n                    values (\"0.1500");
    text = replaced(text, "cell_swap (delay_4x4)", "cell_fall (delay_4x4)");
    const Library library = case_library(text);
    const std::string inv = verilog_model(cell(library, "agave_case__inv_1"), library, {});
    CHECK_THAT(inv, ContainsSubstring("(A => Y) = (0.26, 0.32);"));
}

TEST_CASE("when arcs become conditional paths beside the default", "[liberty][verilog]")
{
    const std::string aoi21 = model("agave_case__aoi21_1");
    CHECK_THAT(aoi21, ContainsSubstring("if (~A1 & ~A2) (B1 => Y) = (0.53, 0.36);"));
    CHECK_THAT(aoi21, ContainsSubstring("if (~A1 & A2) (B1 => Y) = (0.48, 0.38);"));
    CHECK_THAT(aoi21, ContainsSubstring("if (A1 & ~A2) (B1 => Y) = (0.5, 0.37);"));
    CHECK_THAT(aoi21, ContainsSubstring("        (B1 => Y) = (0.53, 0.38);"));
    CHECK_THAT(aoi21, ContainsSubstring("(A1 => Y) = (0.44, 0.35);  // at 0.55 ns, 0.0135 pF"));
    CHECK_THAT(aoi21, ContainsSubstring("assign Y = ~((A1 & A2) | B1);"));
}

TEST_CASE("a tap cell is an empty module with its supplies", "[liberty][verilog]")
{
    const std::string tap = model("agave_case__tap_1");
    CHECK_THAT(tap, ContainsSubstring("module agave_case__tap_1 ();\n    supply1 VPWR;"));
    CHECK_THAT(tap, !ContainsSubstring("specify"));
}

TEST_CASE("a garbled or truncated file is refused with its line", "[liberty]")
{
    const std::string text = case_text();
    const std::string area = "area : 4.8840 ;";
    const int area_line = line_of(text, area);

    SECTION("missing semicolon")
    {
        refused(replaced(text, area, "area : 4.8840"), std::to_string(area_line), "area is not ended by ;");
    }
    SECTION("missing semicolon after a complex attribute")
    {
        const std::string index = "index_1 (\"0.05, 0.55, 0.8, 2.0\") ;";
        refused(replaced(text, index, "index_1 (\"0.05, 0.55, 0.8, 2.0\")"), std::to_string(line_of(text, index)),
                "index_1 is not ended by ;");
    }
    SECTION("an extra closing brace")
    {
        const std::string pin = "pin (A) {\n            direction : input ;\n            capacitance : 0.0025 ;\n        }";
        const std::string text_with = replaced(text, pin, pin + "\n        }");
        refused(text_with, std::to_string(line_of(text_with, "cell (agave_case__nand2_1)")),
                "text after the end of the library group");
    }
    SECTION("a missing closing brace")
    {
        const std::string last = text.substr(0, text.rfind('}'));
        const int end_line = 1 + static_cast<int>(std::count(last.begin(), last.end(), '\n'));
        refused(last, std::to_string(end_line), "ends inside group library (agave_case) opened at line 3");
    }
    SECTION("truncated inside a table")
    {
        const std::string cut = text.substr(0, text.find("\"0.3000, 0.3200"));
        refused(cut, std::to_string(line_of(text, "\"0.3000, 0.3200") - 1),
                "the arguments of values opened at line");
    }
    SECTION("an unclosed string")
    {
        refused(replaced(text, "function : \"!A\" ;", "function : \"!A ;"), std::to_string(line_of(text, "\"!A\"")),
                "not closed on its line");
    }
    SECTION("a backslash inside a line")
    {
        refused(replaced(text, area, "area : 4.8840 \\ ;"), std::to_string(area_line), "backslash");
    }
}

TEST_CASE("a table of the wrong size leaves its cell out with the line", "[liberty]")
{
    const std::string text = case_text();
    const std::string row = "\"0.5000, 0.5200, 0.5400, 0.5600\"";
    const int values_line = line_of(text, row) - 3;

    SECTION("a row short of an entry")
    {
        const Library library = case_library(replaced(text, row, "\"0.5000, 0.5200, 0.5400\""));
        REQUIRE(library.refused.size() == 1);
        CHECK_THAT(library.refused[0], StartsWith("agave_case__inv_1: " + kCase + ":" + std::to_string(values_line)));
        CHECK_THAT(library.refused[0], ContainsSubstring("a row of 3 values for 4 index_2 entries"));
        CHECK(library.cells.size() == 3);
    }
    SECTION("a row too many")
    {
        const Library library = case_library(replaced(text, row, row + ", \"0.6, 0.6, 0.6, 0.6\""));
        REQUIRE(library.refused.size() == 1);
        CHECK_THAT(library.refused[0], ContainsSubstring("5 rows of values for 4 index_1 entries"));
    }
    SECTION("a value that is not a number")
    {
        const Library library = case_library(replaced(text, row, "\"0.5000, 0.52x0, 0.5400, 0.5600\""));
        REQUIRE(library.refused.size() == 1);
        CHECK_THAT(library.refused[0], ContainsSubstring("\"0.52x0\" is not a number"));
    }
}

TEST_CASE("a header without slew thresholds is refused", "[liberty]")
{
    const std::string text = replaced(case_text(), "    slew_lower_threshold_pct_rise : 20 ;\n", "");
    REQUIRE_THROWS_WITH(case_library(text), ContainsSubstring("has no slew_lower_threshold_pct_rise"));
}

TEST_CASE("a missing file is refused by name", "[liberty]")
{
    REQUIRE_THROWS_WITH(read_liberty("no/such.lib"), "no/such.lib: cannot be read");
}

namespace {

const std::string kSample = "tests/cases/dfxtp_1_sample.lib";
const std::string kFlipFlop = "agave__dfxtp_1";

std::string sample_text()
{
    return case_text(kSample);
}

Library sample_library(const std::string& text)
{
    return case_library(text, kSample);
}

std::string flip_flop_model(const std::string& text)
{
    const Library library = sample_library(text);
    REQUIRE(library.refused.empty());
    return verilog_model(cell(library, kFlipFlop), library, {});
}

const LibertyPin& pin(const LibertyCell& c, const std::string& name)
{
    for (const LibertyPin& p : c.pins)
        if (p.name == name)
            return p;
    FAIL("no pin " << name);
    throw std::logic_error("unreachable");
}

const TimingCheck& check(const LibertyPin& p, const std::string& type)
{
    for (const TimingCheck& c : p.checks)
        if (c.type == type)
            return c;
    FAIL("no " << type << " check on " << p.name);
    throw std::logic_error("unreachable");
}

// the flip-flop is left out of the library with the line and reason
void flip_flop_refused(const std::string& text, int line, const std::string& reason)
{
    const Library library = sample_library(text);
    CHECK(library.cells.empty());
    REQUIRE(library.refused.size() == 1);
    CHECK_THAT(library.refused[0], StartsWith(kFlipFlop + ": " + kSample + ":" + std::to_string(line) + ": "));
    CHECK_THAT(library.refused[0], ContainsSubstring(reason));
}

// the text with every a written as b and every b as a
std::string exchanged(const std::string& text, const std::string& a, const std::string& b)
{
    std::string out;
    for (size_t at = 0; at < text.size();) {
        if (text.compare(at, a.size(), a) == 0) {
            out += b;
            at += a.size();
        } else if (text.compare(at, b.size(), b) == 0) {
            out += a;
            at += b.size();
        } else {
            out += text[at++];
        }
    }
    return out;
}

// the timing group of the hold check, which the sample writes after setup
std::string without_hold(const std::string& text)
{
    const size_t type = text.find("timing_type : hold_rising;");
    REQUIRE(type != std::string::npos);
    const size_t start = text.rfind("            timing () {\n", type);
    const size_t end = text.find("\n        }\n        pin (\"Q\")", type);
    REQUIRE(start != std::string::npos);
    REQUIRE(end != std::string::npos);
    return text.substr(0, start) + text.substr(end + 1);
}

const std::string kSetupRise = "rise_constraint (\"constraint_template\") {\n"
                               "                    index_1 (\"0.04, 0.4, 2\");\n";

}  // namespace

TEST_CASE("the flip-flop is read with its ff group, clock arc and constraint tables", "[liberty][ff]")
{
    const Library library = sample_library(sample_text());
    CHECK(library.refused.empty());
    const LibertyCell& dff = cell(library, kFlipFlop);
    CHECK(dff.sequential);
    REQUIRE(dff.ff);
    CHECK(dff.ff->state == "IQ");
    CHECK(dff.ff->complement == "IQN");
    CHECK(dff.ff->clocked_on == "CLK");
    CHECK(dff.ff->next_state == "D");

    const LibertyPin& q = pin(dff, "Q");
    REQUIRE(q.arcs.size() == 1);
    CHECK(q.arcs[0].type == "rising_edge");
    CHECK(q.arcs[0].sense == "non_unate");
    CHECK(q.arcs[0].related_pin == "CLK");
    CHECK(q.arcs[0].rise.values[4][2] == 0.553);
    CHECK(q.arcs[0].fall.values[4][2] == 0.476);

    const LibertyPin& d = pin(dff, "D");
    CHECK(d.capacitance == 0.003);
    REQUIRE(d.checks.size() == 2);
    const TimingCheck& setup = check(d, "setup_rising");
    CHECK(setup.related_pin == "CLK");
    CHECK(setup.rise.clock_slews == std::vector<double>{0.04, 0.4, 2});
    CHECK(setup.rise.data_slews == std::vector<double>{0.04, 0.4, 2});
    CHECK(setup.rise.values[1][1] == 0.118);
    CHECK(setup.rise.values[2][0] == 0.052);
    CHECK(setup.fall.values[1][1] == 0.172);
    CHECK(check(d, "hold_rising").rise.values[1][1] == 0.024);
    CHECK(check(d, "hold_rising").fall.values[1][1] == -0.004);

    const TimingCheck& width = check(pin(dff, "CLK"), "min_pulse_width");
    CHECK(width.related_pin == "CLK");
    CHECK(width.rise.clock_slews == std::vector<double>{0.04, 0.4, 2});
    CHECK(width.rise.data_slews.empty());
    CHECK(width.rise.values == std::vector<std::vector<double>>{{0.21}, {0.25}, {0.4}});
    CHECK(width.fall.values == std::vector<std::vector<double>>{{0.3}, {0.33}, {0.5}});
}

TEST_CASE("a constraint table indexed by data first is read as clock by data", "[liberty][ff]")
{
    const std::string text = replaced(sample_text(),
                                      "variable_1 : related_pin_transition;\n"
                                      "        variable_2 : constrained_pin_transition;",
                                      "variable_1 : constrained_pin_transition;\n"
                                      "        variable_2 : related_pin_transition;");
    const Library library = sample_library(text);
    const TimingCheck& setup = check(pin(cell(library, kFlipFlop), "D"), "setup_rising");
    CHECK(setup.rise.values[0][1] == 0.1);
    CHECK(setup.rise.values[1][0] == 0.1288);
    CHECK(setup.rise.values[0][2] == 0.052);
}

TEST_CASE("a faulty ff group or constraint table leaves the flip-flop out with its line", "[liberty][ff]")
{
    const std::string text = sample_text();

    SECTION("a setup row short of an entry")
    {
        const std::string row = "\"0.1, 0.118, 0.198\"";
        flip_flop_refused(replaced(text, row, "\"0.1, 0.118\""), line_of(text, row) - 1,
                          "rise_constraint has a row of 2 values for 3 index_2 entries");
    }
    SECTION("a setup index_1 short of an entry")
    {
        const std::string edited = replaced(text, kSetupRise, replaced(kSetupRise, "0.04, 0.4, 2", "0.04, 2"));
        flip_flop_refused(edited, line_of(text, kSetupRise) + 3, "has 3 rows of values for 2 index_1 entries");
    }
    SECTION("a pulse width table short of a value")
    {
        const std::string values = "values (\"0.21, 0.25, 0.4\");";
        flip_flop_refused(replaced(text, values, "values (\"0.21, 0.25\");"), line_of(text, values),
                          "rise_constraint has 2 values for 3 index_1 entries");
    }
    SECTION("a pulse width table of two rows")
    {
        const std::string values = "values (\"0.3, 0.33, 0.5\");";
        flip_flop_refused(replaced(text, values, "values (\"0.3, 0.33, 0.5\", \"0.3, 0.33, 0.5\");"),
                          line_of(text, values), "has 2 rows of values, and a table of one variable has one");
    }
    SECTION("a setup table of the pulse width template")
    {
        flip_flop_refused(replaced(text, kSetupRise, "rise_constraint (\"width_template\") {\n"),
                          line_of(text, kSetupRise), "which lacks the transition of the clock or of the data");
    }
    SECTION("a pulse width table of the setup template")
    {
        const std::string width = "rise_constraint (\"width_template\") {";
        flip_flop_refused(replaced(text, width, "rise_constraint (\"constraint_template\") {"), line_of(text, width),
                          "a pulse width depends on the clock's transition alone");
    }
    SECTION("a hold without its fall_constraint")
    {
        const std::string type = "timing_type : hold_rising;";
        const size_t at = text.find("fall_constraint", text.find(type));
        std::string edited = text;
        edited.replace(at, 4, "drop");
        flip_flop_refused(edited, line_of(text, type) - 2,
                          "the hold_rising check needs one rise_constraint and one fall_constraint table");
    }
    SECTION("an ff group of one name")
    {
        flip_flop_refused(replaced(text, "ff (\"IQ\", \"IQN\")", "ff (\"IQ\")"), line_of(text, "ff (\"IQ\""),
                          "an ff group names its state and the complement");
    }
    SECTION("an ff group without clocked_on")
    {
        flip_flop_refused(replaced(text, "            clocked_on : \"CLK\";\n", ""), line_of(text, "ff (\"IQ\""),
                          "ff (IQ, IQN) has no clocked_on");
    }
    SECTION("an ff group without next_state")
    {
        flip_flop_refused(replaced(text, "            next_state : \"D\";\n", ""), line_of(text, "ff (\"IQ\""),
                          "ff (IQ, IQN) has no next_state");
    }
    SECTION("a timing_type that is not read")
    {
        const std::string type = "timing_type : hold_rising;";
        flip_flop_refused(replaced(text, type, "timing_type : recovery_rising;"), line_of(text, type),
                          "timing_type recovery_rising is not modelled");
    }
}

TEST_CASE("the flip-flop's model stores D at the rising clock with each check from its stated entry",
          "[liberty][verilog][ff]")
{
    const std::string model = flip_flop_model(sample_text());
    CHECK_THAT(model, ContainsSubstring("module agave__dfxtp_1 (Q, CLK, D);"));
    CHECK_THAT(model, ContainsSubstring("    always @(posedge CLK)\n        IQ <= D;\n"));
    CHECK_THAT(model, ContainsSubstring("    always @(notifier)\n        #0 IQ <= 1'bx;\n"));
    CHECK_THAT(model, ContainsSubstring("    assign Q = IQ;\n"));

    // four loads of D's 3 fF lie nearest 10 fF, and 0.6 ns nearest 0.7 ns
    CHECK_THAT(model, ContainsSubstring("(posedge CLK => (Q +: D)) = (0.553, 0.476);  // at 0.7 ns, 0.01 pF\n"));

    // setup is larger for D falling and hold for D rising
    CHECK_THAT(model, ContainsSubstring("$setup(D, posedge CLK, 0.172, notifier);  "
                                        "// the larger of D rising and falling, at CLK 0.4 ns, D 0.4 ns\n"));
    CHECK_THAT(model, ContainsSubstring("$hold(posedge CLK, D, 0.024, notifier);  "
                                        "// the larger of D rising and falling, at CLK 0.4 ns, D 0.4 ns\n"));
    CHECK_THAT(model, ContainsSubstring("$width(posedge CLK, 0.25, 0, notifier);  // at CLK 0.4 ns\n"));
    CHECK_THAT(model, ContainsSubstring("$width(negedge CLK, 0.33, 0, notifier);  // at CLK 0.4 ns\n"));
}

TEST_CASE("setup and hold take the larger of D rising and falling in either order", "[liberty][verilog][ff]")
{
    const std::string text = exchanged(sample_text(), "rise_constraint (\"constraint_template\")",
                                       "fall_constraint (\"constraint_template\")");
    const Library library = sample_library(text);
    const LibertyPin& d = pin(cell(library, kFlipFlop), "D");
    REQUIRE(check(d, "setup_rising").rise.values[1][1] == 0.172);
    REQUIRE(check(d, "hold_rising").fall.values[1][1] == 0.024);

    const std::string model = flip_flop_model(text);
    CHECK_THAT(model, ContainsSubstring("$setup(D, posedge CLK, 0.172, notifier);"));
    CHECK_THAT(model, ContainsSubstring("$hold(posedge CLK, D, 0.024, notifier);"));
}

TEST_CASE("the high and low pulse widths and the clock to Q rise and fall keep their places",
          "[liberty][verilog][ff]")
{
    std::string text = exchanged(sample_text(), "rise_constraint (\"width_template\")",
                                 "fall_constraint (\"width_template\")");
    text = exchanged(text, "cell_rise (\"delay_template\")", "cell_fall (\"delay_template\")");
    const std::string model = flip_flop_model(text);
    CHECK_THAT(model, ContainsSubstring("(posedge CLK => (Q +: D)) = (0.476, 0.553);"));
    CHECK_THAT(model, ContainsSubstring("$width(posedge CLK, 0.33, 0, notifier);"));
    CHECK_THAT(model, ContainsSubstring("$width(negedge CLK, 0.25, 0, notifier);"));
}

TEST_CASE("a negative hold is written as 0 and named, and a hold of 0 is written plainly", "[liberty][verilog][ff]")
{
    const std::string row = "\"0.0348, 0.024, -0.024\"";

    const std::string negative = flip_flop_model(replaced(sample_text(), row, "\"0.0348, -0.012, -0.024\""));
    CHECK_THAT(negative, ContainsSubstring("$hold(posedge CLK, D, 0, notifier);  // the larger of D rising and "
                                           "falling, at CLK 0.4 ns, D 0.4 ns, whose -0.004 ns is written as 0\n"));

    const std::string text = replaced(sample_text(), row, "\"0.0348, 0, -0.024\"");
    CHECK_THAT(flip_flop_model(text), ContainsSubstring("$hold(posedge CLK, D, 0, notifier);  // the larger of D "
                                                        "rising and falling, at CLK 0.4 ns, D 0.4 ns\n"));
}

TEST_CASE("an output of the complement is the inverse of the state", "[liberty][verilog][ff]")
{
    const std::string model = flip_flop_model(replaced(sample_text(), "function : \"IQ\";", "function : \"IQN\";"));
    CHECK_THAT(model, ContainsSubstring("    assign Q = ~IQ;\n"));
    CHECK_THAT(model, ContainsSubstring("(posedge CLK => (Q -: D)) = (0.553, 0.476);"));
}

TEST_CASE("a flip-flop whose checks are missing or doubled, or a cell with checks and no ff group, is not modelled",
          "[liberty][verilog][ff]")
{
    const std::string text = sample_text();
    const auto refuses = [](const std::string& edited, const std::string& reason) {
        const Library library = sample_library(edited);
        REQUIRE(library.refused.empty());
        REQUIRE_THROWS_WITH(verilog_model(cell(library, kFlipFlop), library, {}), ContainsSubstring(reason));
    };

    SECTION("no hold")
    {
        refuses(without_hold(text), "agave__dfxtp_1 has no hold_rising check");
    }
    SECTION("two setups")
    {
        refuses(replaced(text, "timing_type : hold_rising;", "timing_type : setup_rising;"),
                "the setup_rising check at line " + std::to_string(line_of(text, "timing_type : hold_rising;") - 2) +
                    " is the second of its type");
    }
    SECTION("a clock that is no input")
    {
        refuses(replaced(text, "clocked_on : \"CLK\";", "clocked_on : \"!CLK\";"),
                "clocked_on \"!CLK\" of the ff group at line " + std::to_string(line_of(text, "ff (\"IQ\"")) +
                    " is not an input pin");
    }
    SECTION("a latch")
    {
        const Library library = sample_library(replaced(text, "ff (\"IQ\", \"IQN\")", "latch (\"IQ\", \"IQN\")"));
        REQUIRE_THROWS_WITH(verilog_model(cell(library, kFlipFlop), library, {}),
                            "agave__dfxtp_1 is a latch or a state table, and only flip-flops and combinational cells "
                            "are modelled");
    }
    SECTION("checks without an ff group")
    {
        const std::string ff = "        ff (\"IQ\", \"IQN\") {\n"
                               "            clocked_on : \"CLK\";\n"
                               "            next_state : \"D\";\n"
                               "        }\n";
        refuses(replaced(text, ff, ""), "stands in a cell without an ff group");
    }
}

TEST_CASE("a rising_edge arc in a combinational cell is not modelled", "[liberty][verilog][ff]")
{
    const std::string text = replaced(case_text(), "timing_sense : negative_unate ;\n                cell_rise (delay_4x4)",
                                      "timing_type : rising_edge ;\n                cell_rise (delay_4x4)");
    const Library library = case_library(text);
    REQUIRE_THROWS_WITH(verilog_model(cell(library, "agave_case__inv_1"), library, {}),
                        "agave_case__inv_1: the rising_edge arc at line " +
                            std::to_string(line_of(text, "timing_type : rising_edge ;") - 2) +
                            " stands in a cell without an ff group");
}

TEST_CASE("the written flip-flop reads back with its tables in their places", "[liberty][ff]")
{
    Cell source;
    source.name = "agave__dfxtp_1";
    source.pins = {{"CLK", Direction::input}, {"D", Direction::input}, {"Q", Direction::output, 0, "IQ"}};
    source.state = State{StateKind::flip_flop, "CLK", "D"};

    CharacterisedLibrary written = small_library();
    written.grid.constraint_slews_ns = {0.04, 2};

    CellModel flip_flop;
    flip_flop.cell = &source;
    flip_flop.area = 50.79;
    Arc clocked;
    clocked.input = "CLK";
    clocked.output = "Q";
    clocked.clocked = true;
    clocked.cell_rise.values = {0.46, 0.50, 0.60, 0.66};
    clocked.cell_fall.values = {0.43, 0.47, 0.55, 0.65};
    for (Table* t : {&clocked.rise_transition, &clocked.fall_transition, &clocked.rise_power, &clocked.fall_power})
        t->values = {0.1, 0.2, 0.3, 0.4};
    flip_flop.arcs = {clocked};

    // unequal entries at every place, so that a swap of index or sense moves one
    flip_flop.constraints = {{"D", "CLK", "setup_rising", {{0.03, 0.42, 0.12, 0.37}}, {{0.01, 0.38, 0.11, 0.28}}},
                             {"D", "CLK", "hold_rising", {{0.10, 0.17, 0.08, 0.11}}, {{0.03, 0.08, -0.05, -0.03}}},
                             {"CLK", "CLK", "min_pulse_width", {{0.27, 0.56}}, {{0.34, 0.91}}}};
    flip_flop.rise_capacitance = {{"CLK", 0.0035}, {"D", 0.0083}};
    flip_flop.fall_capacitance = {{"CLK", 0.0034}, {"D", 0.0082}};
    written.cells = {flip_flop};

    std::istringstream in(write_liberty(written));
    const Library library = load_library(parse_liberty(in, "written.lib"), "written.lib");
    REQUIRE(library.refused.empty());
    const LibertyCell& dff = cell(library, "agave__dfxtp_1");
    REQUIRE(dff.ff);
    CHECK(dff.ff->clocked_on == "CLK");
    CHECK(dff.ff->next_state == "D");

    const LibertyPin& q = pin(dff, "Q");
    REQUIRE(q.arcs.size() == 1);
    CHECK(q.arcs[0].type == "rising_edge");
    CHECK(q.arcs[0].sense == "non_unate");
    CHECK(q.arcs[0].rise.values[1][0] == 0.60);
    CHECK(q.arcs[0].fall.values[0][1] == 0.47);

    const LibertyPin& d = pin(dff, "D");
    const TimingCheck& setup = check(d, "setup_rising");
    CHECK(setup.rise.clock_slews == std::vector<double>{0.04, 2});
    CHECK(setup.rise.values[0][1] == 0.42);
    CHECK(setup.rise.values[1][0] == 0.12);
    CHECK(setup.fall.values[0][1] == 0.38);
    CHECK(check(d, "hold_rising").fall.values[1][0] == -0.05);

    const TimingCheck& width = check(pin(dff, "CLK"), "min_pulse_width");
    CHECK(width.rise.values == std::vector<std::vector<double>>{{0.27}, {0.56}});
    CHECK(width.fall.values == std::vector<std::vector<double>>{{0.34}, {0.91}});
}

TEST_CASE("a tie cell is written with one leakage and no condition, and models constant outputs", "[liberty][verilog]")
{
    Cell source;
    source.name = "agave__tiehilo_1";
    source.pins = {{"HI", Direction::output, 0, "1"}, {"LO", Direction::output, 0, "0"}};

    CharacterisedLibrary written = small_library();

    CellModel tie;
    tie.cell = &source;
    tie.area = 7.81;
    tie.leakage = {{"", 0.002}};
    written.cells = {tie};

    const std::string text = write_liberty(written);
    CHECK_THAT(text, !ContainsSubstring("when"));
    CHECK_THAT(text, ContainsSubstring("cell_leakage_power : 0.002;"));

    std::istringstream in(text);
    const Library library = load_library(parse_liberty(in, "written.lib"), "written.lib");
    REQUIRE(library.refused.empty());
    const LibertyCell& read = cell(library, "agave__tiehilo_1");
    CHECK(pin(read, "HI").function == "1");
    CHECK(pin(read, "LO").function == "0");

    const std::string verilog = verilog_model(read, library, {});
    CHECK_THAT(verilog, ContainsSubstring("assign HI = 1'b1;"));
    CHECK_THAT(verilog, ContainsSubstring("assign LO = 1'b0;"));
    CHECK_THAT(verilog, !ContainsSubstring("specify"));
}
