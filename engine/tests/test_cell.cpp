#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>

#include "agave/cell.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string read(const std::string& path)
{
    std::ifstream file(path);
    return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

std::string load_text(const std::string& text)
{
    const auto path = std::filesystem::temp_directory_path() / "agave_case.toml";
    std::ofstream(path) << text;
    try {
        load_cell(path.string(), row_template());
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

std::string inverter() { return read(root() + "/cells/inv_1.toml"); }

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST_CASE("the inverter source loads")
{
    const Cell cell = load_cell(root() + "/cells/inv_1.toml", row_template());
    CHECK(cell.name == "agave__inv_1");
    CHECK(cell.ports() == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    CHECK(cell.devices.size() == 2);
}

TEST_CASE("a missing field names the file and the field")
{
    const std::string error = load_text(replaced(inverter(), "l = 0.50\nnf = 1\n\n[[device]]", "nf = 1\n\n[[device]]"));
    CHECK_THAT(error, ContainsSubstring("inv_1") || ContainsSubstring("agave_case"));
    CHECK_THAT(error, ContainsSubstring("device MN0") && ContainsSubstring("l is missing"));
}

TEST_CASE("a garbled number is refused")
{
    CHECK_THAT(load_text(replaced(inverter(), "w = 0.55", "w = \"0.55\"")), ContainsSubstring("w is not a number"));
    CHECK_THAT(load_text(replaced(inverter(), "w = 0.55", "w = 0.5.5")), ContainsSubstring("agave_case.toml:"));
    CHECK_THAT(load_text(replaced(inverter(), "w = 0.55", "w = 0.552")), ContainsSubstring("off the 5 nm grid"));
}

TEST_CASE("an unknown net is refused")
{
    CHECK_THAT(load_text(replaced(inverter(), "d = \"Y\"\ng = \"A\"\ns = \"VGND\"", "d = \"Z\"\ng = \"A\"\ns = \"VGND\"")),
               ContainsSubstring("unknown net Z"));
    CHECK_THAT(load_text(replaced(inverter(), "left = \"VGND\"", "left = \"GND\"")), ContainsSubstring("unknown net GND"));
}

TEST_CASE("a finger wider than its band is refused and one at the band passes")
{
    const Coord band = row_template().pmos_band();
    const std::string at_band = "w = " + format_um(band);
    const std::string past_band = "w = " + format_um(band + row_template().grid);
    CHECK(load_text(replaced(inverter(), "w = 1.50", at_band)).empty());
    CHECK_THAT(load_text(replaced(inverter(), "w = 1.50", past_band)), ContainsSubstring("wider than its band"));
}

TEST_CASE("a gate length under poly.13 is refused and one at it passes")
{
    CHECK(load_text(inverter()).empty());
    CHECK_THAT(load_text(replaced(inverter(), "l = 0.50", "l = 0.495")), ContainsSubstring("poly.13"));
}

TEST_CASE("a column must match its device")
{
    CHECK_THAT(load_text(replaced(inverter(), "left = \"VPWR\", right = \"Y\"", "left = \"VPWR\", right = \"A\"")),
               ContainsSubstring("joins"));
    CHECK_THAT(load_text(replaced(inverter(), "w = 0.55\nl = 0.50\nnf = 1", "w = 1.10\nl = 0.50\nnf = 2")),
               ContainsSubstring("columns"));
}

TEST_CASE("template lines are held to their rules")
{
    Template t = row_template();
    CHECK_NOTHROW(check_template(t));

    t.nmos_top = t.well_line - t.rule("diff/tap.9") + t.grid;
    CHECK_THROWS_WITH(check_template(t), ContainsSubstring("diff/tap.9"));

    t = row_template();
    t.pmos_bottom = t.well_line + t.rule("diff/tap.17") - t.grid;
    CHECK_THROWS_WITH(check_template(t), ContainsSubstring("diff/tap.17"));

    t = row_template();
    t.well_line = t.well_line_floor;
    t.nmos_top = t.well_line - t.rule("diff/tap.9");
    t.pmos_bottom = t.well_line + t.rule("diff/tap.17");
    t.gate_contact = (t.nmos_top + t.pmos_bottom) / 2;
    t.hvntm_top = t.nmos_top + t.rule("hvntm.3");
    t.nsdm_top = t.nmos_top + t.rule("nsd.5a");
    t.psdm_bottom = t.pmos_bottom - t.rule("psd.5a");
    CHECK_THROWS_WITH(check_template(t), ContainsSubstring("nmos band narrower"));
    t.well_line = t.well_line_floor - t.grid;
    CHECK_THROWS_WITH(check_template(t), ContainsSubstring("nwell.8"));

    t = row_template();
    t.pmos_top = 2 * t.row_height - t.ntap_top - t.rule("diff/tap.3") + t.grid;
    CHECK_THROWS_WITH(check_template(t), ContainsSubstring("diff/tap.3"));

    // poly.4 is checked on its own by moving the rule past the contact line
    t = row_template();
    const Coord poly_gap = t.gate_contact - t.rule("licon.1") / 2 - t.rule("licon.8") - t.nmos_top;
    t.rules["poly.4"] = poly_gap;
    CHECK_NOTHROW(check_template(t));
    t.rules["poly.4"] = poly_gap + t.grid;
    CHECK_THROWS_WITH(check_template(t), ContainsSubstring("poly.4"));
}

TEST_CASE("an unknown kind or direction is refused")
{
    CHECK_THAT(load_text(replaced(inverter(), "kind = \"logic\"", "kind = \"logik\"")),
               ContainsSubstring("kind logik is not one of logic, tap, fill"));
    CHECK_THAT(load_text(replaced(inverter(), "direction = \"input\"", "direction = \"in\"")),
               ContainsSubstring("direction in is not one of input, output"));
}

TEST_CASE("a missing template fails")
{
    CHECK_THROWS(load_template(root() + "/spec/no_such_template.toml"));
}
