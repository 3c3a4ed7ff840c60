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
        const std::string pin = "max_transition : 2.0 ;\n        }";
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
        CHECK(library.refused[0].name == "agave_case__inv_1");
        CHECK(library.refused[0].message == kCase + ":" + std::to_string(values_line) +
                                                ": cell agave_case__inv_1: cell_rise has a row of 3 values for 4 "
                                                "index_2 entries");
        CHECK(library.cells.size() == 3);
    }
    SECTION("a row too many")
    {
        const Library library = case_library(replaced(text, row, row + ", \"0.6, 0.6, 0.6, 0.6\""));
        REQUIRE(library.refused.size() == 1);
        CHECK_THAT(library.refused[0].message, ContainsSubstring("5 rows of values for 4 index_1 entries"));
    }
    SECTION("a value that is not a number")
    {
        const Library library = case_library(replaced(text, row, "\"0.5000, 0.52x0, 0.5400, 0.5600\""));
        REQUIRE(library.refused.size() == 1);
        CHECK_THAT(library.refused[0].message, ContainsSubstring("\"0.52x0\" is not a number"));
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

TEST_CASE("a folder or a file that cannot be read is refused by name", "[liberty]")
{
    REQUIRE_THROWS_WITH(read_liberty(testing::root() + "/tests/cases"),
                        testing::root() + "/tests/cases: is a folder, not a Liberty file");
    REQUIRE_THROWS_WITH(read_liberty("/proc/self/mem"), StartsWith("/proc/self/mem: cannot be read (") &&
                                                            ContainsSubstring("Input/output error"));
}

TEST_CASE("the case library reads with the pin limits and transition tables", "[liberty]")
{
    const Library library = case_library(case_text());
    CHECK(library.default_max_capacitance == 0.05);
    CHECK(library.default_max_transition == 2.0);

    const LibertyCell& inv = cell(library, "agave_case__inv_1");
    const LibertyPin& a = inv.pins[0];
    CHECK(a.rise_capacitance == 0.0024);
    CHECK(a.fall_capacitance == 0.0025);
    CHECK(a.max_transition == 2.0);
    CHECK(!a.max_capacitance);

    const LibertyPin& y = inv.pins[1];
    CHECK(y.max_capacitance == 0.05);
    CHECK(y.max_transition == 2.0);
    REQUIRE(y.arcs[0].rise_transition);
    REQUIRE(y.arcs[0].fall_transition);
    CHECK(y.arcs[0].rise_transition->values[1][2] == 0.36);
    CHECK(y.arcs[0].fall_transition->values[2][1] == 0.31);
    CHECK(!cell(library, "agave_case__nand2_1").pins[2].arcs[0].rise_transition);
}

TEST_CASE("a form feed or vertical tab between tokens is white space", "[liberty]")
{
    std::string text = case_text();
    text = replaced(text, "area : 4.8840 ;", "area\f:\v4.8840\f;");
    text = replaced(text, "\"0.2000, 0.2200, 0.2400, 0.2600\", \\\n",
                    "\"0.2000, 0.2200, 0.2400, 0.2600\",\v\\\f\n");
    text = replaced(text, "cell (agave_case__nand2_1)", "cell\v(agave_case__nand2_1)\f");
    const Library library = case_library(text);
    CHECK(library.refused.empty());
    CHECK(library.cells.size() == 4);
    CHECK(cell(library, "agave_case__inv_1").area == 4.884);
    CHECK(cell(library, "agave_case__inv_1").pins[1].arcs[0].rise.values[1][0] == 0.3);

    // a form feed alone between the tokens of a whole file
    std::istringstream in("library\f(x)\f{\fa\f:\f1\f;\f}\f\v");
    CHECK(parse_liberty(in, kCase).attributes.size() == 1);
}

namespace {

// a library group holding groups nested to the depth given, counting the library
std::string nested(int depth)
{
    std::string text = "library (x) {\n";
    for (int k = 1; k < depth; ++k)
        text += "g () {\n";
    return text + std::string(depth, '}') + "\n";
}

}  // namespace

TEST_CASE("groups nested to the bound are read and one deeper is refused with its line", "[liberty]")
{
    std::istringstream deepest(nested(kLibertyDepth));
    CHECK_NOTHROW(parse_liberty(deepest, kCase));

    refused(nested(kLibertyDepth + 1), std::to_string(kLibertyDepth + 1),
            "group g opened here lies 65 groups deep, past the 64 that are read");

    // deep enough to overflow the stack if nothing bounded the depth
    refused(nested(30000), std::to_string(kLibertyDepth + 1), "lies 65 groups deep");
}

namespace {

// the message of the one cell that the edit leaves out, and the others read
std::string refusal(const std::string& text, const std::string& name)
{
    const Library library = case_library(text);
    REQUIRE(library.refused.size() == 1);
    CHECK(library.refused[0].name == name);
    CHECK(library.cells.size() == 3);
    return library.refused[0].message;
}

std::string at(const std::string& text, const std::string& part)
{
    return kCase + ":" + std::to_string(line_of(text, part)) + ": ";
}

}  // namespace

TEST_CASE("a cell given twice is left out at both places with both lines", "[liberty]")
{
    const std::string text = case_text();
    const size_t start = text.find("    cell (agave_case__inv_1)");
    const size_t end = text.find("    cell (agave_case__nand2_1)");
    const std::string twice = text.substr(0, end) + text.substr(start, end - start) + text.substr(end);

    const Library library = case_library(twice);
    REQUIRE(library.refused.size() == 1);
    CHECK(library.refused[0].name == "agave_case__inv_1");
    // the second place starts where the nand2 cell started
    CHECK(library.refused[0].message == at(text, "cell (agave_case__nand2_1)") +
                                            "cell agave_case__inv_1 is given again, first at line " +
                                            std::to_string(line_of(text, "cell (agave_case__inv_1)")));
    CHECK(library.cells.size() == 3);
    for (const LibertyCell& c : library.cells)
        CHECK(c.name != "agave_case__inv_1");
}


TEST_CASE("a cell or pin whose name is no port name, or a pin given twice, is left out with its line",
          "[liberty]")
{
    const std::string text = case_text();
    const std::string inv = "cell (agave_case__inv_1)";
    const std::string inv_a = "pin (A) {\n            direction : input ;\n            capacitance : 0.0025 ;\n"
                              "            rise_capacitance";

    SECTION("a cell two folders up")
    {
        CHECK(refusal(replaced(text, inv, "cell (\"../../escaped\")"), "../../escaped") ==
              at(text, inv) + "cell \"../../escaped\" is not a name of letters, digits and underscores starting "
                              "with a letter");
    }
    SECTION("a cell named by an absolute path")
    {
        CHECK(refusal(replaced(text, inv, "cell (\"/tmp/agave_escaped\")"), "/tmp/agave_escaped") ==
              at(text, inv) + "cell \"/tmp/agave_escaped\" is not a name of letters, digits and underscores "
                              "starting with a letter");
    }
    SECTION("a cell name holding a space")
    {
        CHECK_THAT(refusal(replaced(text, inv, "cell (\"inv 1\")"), "inv 1"),
                   StartsWith(at(text, inv) + "cell \"inv 1\" is not a name"));
    }
    SECTION("a cell named by a keyword")
    {
        CHECK(refusal(replaced(text, inv, "cell (module)"), "module") ==
              at(text, inv) + "cell \"module\" is a Verilog keyword");
    }
    SECTION("a pin named by a keyword")
    {
        CHECK(refusal(replaced(text, inv_a, replaced(inv_a, "pin (A)", "pin (wire)")), "agave_case__inv_1") ==
              at(text, inv_a) + "cell agave_case__inv_1: pin \"wire\" is a Verilog keyword");
    }
    SECTION("a pin name holding a space")
    {
        CHECK_THAT(refusal(replaced(text, inv_a, replaced(inv_a, "pin (A)", "pin (\"A B\")")), "agave_case__inv_1"),
                   StartsWith(at(text, inv_a) + "cell agave_case__inv_1: pin \"A B\" is not a name"));
    }
    SECTION("a pin given twice")
    {
        const std::string nand2_a = "cell (agave_case__nand2_1) {\n        area : 5.8608 ;\n        pin (A) {";
        const std::string nand2_b = "pin (B) {";
        const std::string edited = replaced(text, nand2_b, "pin (A) {");
        CHECK(refusal(edited, "agave_case__nand2_1") ==
              at(text, nand2_b) + "cell agave_case__nand2_1: pin A is given again, first at line " +
                  std::to_string(line_of(text, nand2_a) + 2));
    }
}

TEST_CASE("a library whose name is no port name is refused with its line", "[liberty]")
{
    const std::string text = case_text();
    REQUIRE_THROWS_WITH(case_library(replaced(text, "library (agave_case)", "library (\"agave case\")")),
                        at(text, "library (agave_case)") +
                            "library \"agave case\" is not a name of letters, digits and underscores starting with "
                            "a letter");
    REQUIRE_THROWS_WITH(case_library(replaced(text, "library (agave_case)", "library (library)")),
                        at(text, "library (agave_case)") + "library \"library\" is a Verilog keyword");
}

TEST_CASE("a negative delay, transition or capacitance leaves its cell out with its line", "[liberty]")
{
    const std::string text = case_text();
    // the fault lies on the line of before, or on the one after where the
    // edit adds a line
    const auto refuses = [&](const std::string& before, const std::string& after, const std::string& reason,
                             int below = 0) {
        CHECK(refusal(replaced(text, before, after), "agave_case__inv_1") ==
              kCase + ":" + std::to_string(line_of(text, before) + below) + ": cell agave_case__inv_1: " + reason);
    };

    SECTION("a delay of cell_rise")
    {
        refuses("values (\"0.2000, 0.2200", "values (\"0.2000, -0.0001",
                "cell_rise holds -0.0001, and a delay is not negative");
    }
    SECTION("a delay of cell_fall")
    {
        refuses("values (\"0.1500, 0.1800", "values (\"0.1500, -0.18",
                "cell_fall holds -0.18, and a delay is not negative");
    }
    SECTION("a rise_transition")
    {
        refuses("values (\"0.1100, 0.1900", "values (\"-0.1100, 0.1900",
                "rise_transition holds -0.11, and a transition is not negative");
    }
    SECTION("a fall_transition")
    {
        refuses("values (\"0.0900, 0.1500", "values (\"0.0900, -0.1500",
                "fall_transition holds -0.15, and a transition is not negative");
    }
    SECTION("a pin capacitance")
    {
        refuses("capacitance : 0.0025 ;\n            rise", "capacitance : -0.0025 ;\n            rise",
                "pin A: capacitance -0.0025 is negative");
    }
    SECTION("a rise_capacitance")
    {
        refuses("rise_capacitance : 0.0024 ;", "rise_capacitance : -0.0024 ;",
                "pin A: rise_capacitance -0.0024 is negative");
    }
    SECTION("a fall_capacitance")
    {
        refuses("fall_capacitance : 0.0025 ;", "fall_capacitance : -1e-9 ;",
                "pin A: fall_capacitance -1e-09 is negative");
    }
    SECTION("a max_capacitance")
    {
        refuses("            max_capacitance : 0.05 ;", "            max_capacitance : -0.05 ;",
                "pin Y: max_capacitance -0.05 is negative");
    }
    SECTION("a max_transition")
    {
        refuses("max_transition : 2.0 ;\n        }", "max_transition : -2.0 ;\n        }",
                "pin A: max_transition -2 is negative");
    }
    SECTION("a slew index of the table")
    {
        const std::string values = "cell_rise (delay_4x4) {\n                    values (\"0.2000";
        refuses(values, "cell_rise (delay_4x4) {\n                    index_1 (\"-0.05, 0.55, 0.8, 2.0\") ;\n"
                        "                    values (\"0.2000",
                "index_1 starts at -0.05, and a transition is not negative", 1);
    }
    SECTION("a load index of the table")
    {
        const std::string values = "cell_rise (delay_4x4) {\n                    values (\"0.2000";
        refuses(values, "cell_rise (delay_4x4) {\n                    index_2 (\"-0.002, 0.008, 0.0135, 0.05\") ;\n"
                        "                    values (\"0.2000",
                "index_2 starts at -0.002, and a capacitance is not negative", 1);
    }
}

TEST_CASE("zero delays, transitions and capacitances are read", "[liberty]")
{
    std::string text = case_text();
    text = replaced(text, "values (\"0.2000, 0.2200", "values (\"0, 0.2200");
    text = replaced(text, "values (\"0.1100, 0.1900", "values (\"0, 0.1900");
    text = replaced(text, "rise_capacitance : 0.0024 ;", "rise_capacitance : 0 ;");
    text = replaced(text, "            max_capacitance : 0.05 ;", "            max_capacitance : 0 ;");
    text = replaced(text, "index_1 (\"0.05, 0.55, 0.8, 2.0\") ;", "index_1 (\"0, 0.55, 0.8, 2.0\") ;");
    text = replaced(text, "index_2 (\"0.002, 0.008, 0.0135, 0.05\") ;", "index_2 (\"0, 0.008, 0.0135, 0.05\") ;");
    const Library library = case_library(text);
    CHECK(library.refused.empty());
    const LibertyPin& y = cell(library, "agave_case__inv_1").pins[1];
    CHECK(y.arcs[0].rise.values[0][0] == 0);
    CHECK(y.arcs[0].rise.slews[0] == 0);
    CHECK(y.arcs[0].rise.loads[0] == 0);
    CHECK(y.max_capacitance == 0);
}

TEST_CASE("a header with a negative limit or a capacitance unit that is not positive is refused", "[liberty]")
{
    const std::string text = case_text();
    const auto refuses = [&](const std::string& before, const std::string& after, const std::string& reason) {
        REQUIRE_THROWS_WITH(case_library(replaced(text, before, after)), at(text, before) + reason);
    };
    refuses("default_max_capacitance : 0.05 ;", "default_max_capacitance : -0.05 ;",
            "default_max_capacitance -0.05 is negative");
    refuses("default_max_transition : 2.0 ;", "default_max_transition : -2 ;", "default_max_transition -2 is negative");
    refuses("capacitive_load_unit (1, pf)", "capacitive_load_unit (-1, pf)", "capacitive_load_unit -1 is not positive");
    refuses("capacitive_load_unit (1, pf)", "capacitive_load_unit (0, pf)", "capacitive_load_unit 0 is not positive");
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
    CHECK(library.refused[0].name == kFlipFlop);
    CHECK_THAT(library.refused[0].message,
               StartsWith(kSample + ":" + std::to_string(line) + ": cell " + kFlipFlop + ": ") &&
                   ContainsSubstring(reason));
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
        refuses(without_hold(text), kSample + ":" + std::to_string(line_of(text, "cell (\"agave__dfxtp_1\")")) +
                                        ": cell agave__dfxtp_1: the cell has no hold_rising check");
    }
    SECTION("two setups")
    {
        refuses(replaced(text, "timing_type : hold_rising;", "timing_type : setup_rising;"),
                kSample + ":" + std::to_string(line_of(text, "timing_type : hold_rising;") - 2) +
                    ": cell agave__dfxtp_1: the setup_rising check is the second of its type");
    }
    SECTION("a clock that is no input")
    {
        refuses(replaced(text, "clocked_on : \"CLK\";", "clocked_on : \"!CLK\";"),
                kSample + ":" + std::to_string(line_of(text, "ff (\"IQ\"")) +
                    ": cell agave__dfxtp_1: clocked_on \"!CLK\" of the ff group is not an input pin");
    }
    SECTION("a latch")
    {
        const Library library = sample_library(replaced(text, "ff (\"IQ\", \"IQN\")", "latch (\"IQ\", \"IQN\")"));
        REQUIRE_THROWS_WITH(verilog_model(cell(library, kFlipFlop), library, {}),
                            kSample + ":" + std::to_string(line_of(text, "cell (\"agave__dfxtp_1\")")) +
                                ": cell agave__dfxtp_1: a latch or a state table is not modelled, only flip-flops and "
                                "combinational cells");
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
                        kCase + ":" + std::to_string(line_of(text, "timing_type : rising_edge ;") - 2) +
                            ": cell agave_case__inv_1: the rising_edge arc stands in a cell without an ff group");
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

TEST_CASE("an ff state that is no port name leaves the flip-flop out with its line", "[liberty][ff]")
{
    const std::string text = sample_text();
    const std::string ff = "ff (\"IQ\", \"IQN\")";
    flip_flop_refused(replaced(text, ff, "ff (\"reg\", \"IQN\")"), line_of(text, ff),
                      "the state \"reg\" is a Verilog keyword");
    flip_flop_refused(replaced(text, ff, "ff (\"I Q\", \"IQN\")"), line_of(text, ff),
                      "the state \"I Q\" is not a name of letters, digits and underscores");
}

TEST_CASE("a pin or state that takes a name the model declares is not modelled", "[liberty][verilog]")
{
    const std::string text = case_text();
    const std::string inv_a = "pin (A) {\n            direction : input ;\n            capacitance : 0.0025 ;\n"
                              "            rise_capacitance";
    std::string supply = replaced(text, inv_a, replaced(inv_a, "pin (A)", "pin (VPB)"));
    supply = replaced(supply, "function : \"!A\"", "function : \"!VPB\"");
    supply = replaced(supply, "related_pin : \"A\"", "related_pin : \"VPB\"");
    const Library library = case_library(supply);
    REQUIRE_THROWS_WITH(verilog_model(cell(library, "agave_case__inv_1"), library, {}),
                        at(text, inv_a) + "cell agave_case__inv_1: pin VPB has a name that the model declares");

    const std::string sample = sample_text();
    const std::string ff = "ff (\"IQ\", \"IQN\")";
    const Library notifier = sample_library(exchanged(sample, "\"D\"", "\"notifier\""));
    REQUIRE_THROWS_WITH(verilog_model(cell(notifier, kFlipFlop), notifier, {}),
                        ContainsSubstring(": cell agave__dfxtp_1: pin notifier has a name that the model declares"));

    std::string state = replaced(sample, ff, "ff (\"D\", \"IQN\")");
    state = replaced(state, "function : \"IQ\";", "function : \"D\";");
    const Library clash = sample_library(state);
    REQUIRE_THROWS_WITH(verilog_model(cell(clash, kFlipFlop), clash, {}),
                        ContainsSubstring(": cell agave__dfxtp_1: pin D has the name of the ff group's state"));

    const Library supply_state = sample_library(replaced(sample, ff, "ff (\"VGND\", \"IQN\")"));
    REQUIRE_THROWS_WITH(verilog_model(cell(supply_state, kFlipFlop), supply_state, {}),
                        kSample + ":" + std::to_string(line_of(sample, ff)) +
                            ": cell agave__dfxtp_1: the state VGND has a name that the model declares");
}

TEST_CASE("the ports follow the order given, which holds every pin once", "[liberty][verilog]")
{
    const std::string text = case_text();
    const Library library = case_library(text);
    const LibertyCell& nand2 = cell(library, "agave_case__nand2_1");
    CHECK_THAT(verilog_model(nand2, library, {"Y", "B", "A"}),
               ContainsSubstring("module agave_case__nand2_1 (Y, B, A);\n    output Y;\n    input B;\n    input A;\n"));
    CHECK_THAT(verilog_model(nand2, library, {}), ContainsSubstring("module agave_case__nand2_1 (Y, A, B);"));

    const std::string where = at(text, "cell (agave_case__nand2_1)") + "cell agave_case__nand2_1: ";
    REQUIRE_THROWS_WITH(verilog_model(nand2, library, {"Y", "B", "C"}), where + "port C is no pin of the cell");
    REQUIRE_THROWS_WITH(verilog_model(nand2, library, {"Y", "B", "B"}), where + "port B is given twice");
    REQUIRE_THROWS_WITH(verilog_model(nand2, library, {"Y", "B"}),
                        kCase + ":" + std::to_string(line_of(text, "cell (agave_case__nand2_1)") + 2) +
                            ": cell agave_case__nand2_1: pin A is not among the ports");
}

TEST_CASE("the written pins read back with their capacitances, limits and tables", "[liberty]")
{
    Cell source;
    source.name = "agave__inv_1";
    source.pins = {{"A", Direction::input}, {"Y", Direction::output, 0, "!A"}};

    // loads of 1 and 10 fF make a largest load of 0.01 pF
    CharacterisedLibrary written = small_library();
    CellModel inv;
    inv.cell = &source;
    inv.area = 4.88;
    Arc arc;
    arc.input = "A";
    arc.output = "Y";
    arc.cell_rise.values = {0.21, 0.33, 0.45, 0.57};
    arc.cell_fall.values = {0.14, 0.26, 0.38, 0.50};
    arc.rise_transition.values = {0.11, 0.52, 0.23, 0.64};
    arc.fall_transition.values = {0.09, 0.41, 0.17, 0.53};
    arc.rise_power.values = {0.1, 0.2, 0.3, 0.4};
    arc.fall_power.values = {0.1, 0.2, 0.3, 0.4};
    inv.arcs = {arc};
    inv.rise_capacitance = {{"A", 0.0021}};
    inv.fall_capacitance = {{"A", 0.0023}};
    written.cells = {inv};

    std::istringstream in(write_liberty(written));
    const Library library = load_library(parse_liberty(in, "written.lib"), "written.lib");
    REQUIRE(library.refused.empty());
    CHECK(library.default_max_capacitance == 0.01);
    CHECK(library.default_max_transition == 0.4);

    const LibertyCell& read = cell(library, "agave__inv_1");
    CHECK(read.area == 4.88);
    const LibertyPin& a = pin(read, "A");
    CHECK(a.direction == "input");
    CHECK(a.capacitance == 0.0023);
    CHECK(a.rise_capacitance == 0.0021);
    CHECK(a.fall_capacitance == 0.0023);
    CHECK(a.max_transition == 0.4);

    const LibertyPin& y = pin(read, "Y");
    CHECK(y.direction == "output");
    CHECK(y.function == "!A");
    CHECK(y.max_capacitance == 0.01);
    CHECK(y.max_transition == 0.4);
    REQUIRE(y.arcs.size() == 1);
    CHECK(y.arcs[0].sense == "negative_unate");
    CHECK(y.arcs[0].rise.loads == std::vector<double>{0.001, 0.01});
    CHECK(y.arcs[0].rise.values[1][0] == 0.45);
    CHECK(y.arcs[0].fall.values[0][1] == 0.26);
    REQUIRE(y.arcs[0].rise_transition);
    REQUIRE(y.arcs[0].fall_transition);
    CHECK(y.arcs[0].rise_transition->values[0][1] == 0.52);
    CHECK(y.arcs[0].fall_transition->values[1][0] == 0.17);
}

TEST_CASE("an arc with two transition tables of one edge leaves its cell out with the line", "[liberty]")
{
    const std::string text = case_text();
    const std::string fall = "fall_transition (delay_4x4) {";
    const std::string edited = replaced(text, fall, "rise_transition (delay_4x4) {");
    CHECK(refusal(edited, "agave_case__inv_1") ==
          at(text, fall) + "cell agave_case__inv_1: the arc from A to Y has more than one rise_transition table");
}
