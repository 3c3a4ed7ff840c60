#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "agave/antenna.hpp"
#include "agave/build.hpp"
#include "agave/writers.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

// An nmos row of three gates, whose middle diffusion is shared by fingers of
// two widths and overlaps where the wider one runs past the midpoint, and
// whose right diffusion has no contact, and a pmos row of one gate.
Layout three_gates()
{
    Layout layout = bare(2000);
    auto add = [&](Layer layer, Rect r, const std::string& net = "") { layout.shapes.push_back({layer, r, net}); };

    add(Layer::ndiff, {0, 0, 200, 100});
    add(Layer::ndiff, {150, 0, 400, 160});
    add(Layer::poly, {80, -20, 120, 120}, "G1");
    add(Layer::poly, {260, -20, 300, 180}, "G2");
    add(Layer::ndiffc, {20, 40, 40, 60}, "L");
    add(Layer::ndiffc, {200, 40, 220, 60}, "M");

    add(Layer::pdiff, {0, 500, 200, 600});
    add(Layer::poly, {80, 480, 120, 620}, "G1");
    add(Layer::pdiffc, {20, 540, 40, 560}, "M");
    add(Layer::pdiffc, {160, 540, 180, 560}, "R");
    return layout;
}

}  // namespace

TEST_CASE("gate areas are poly over diffusion and diffusion areas follow the contacts")
{
    const AntennaAreas areas = antenna_areas(three_gates());

    // G1 crosses 100 of n and 100 of p diffusion, G2 160 of n, each 40 long
    CHECK(areas.gate == std::map<std::string, Area>{{"G1", 8000}, {"G2", 6400}});

    // M: 80 x 100 and 110 x 160 less their 50 x 100 overlap, and 80 x 100 of p
    CHECK(areas.diffusion == std::map<std::string, Area>{{"L", 8000}, {"M", 28600}, {"R", 8000}});
}

TEST_CASE("a diffusion with contacts of two nets is refused")
{
    Layout layout = three_gates();
    layout.shapes.push_back({Layer::ndiffc, {20, 70, 40, 90}, "R"});
    CHECK_THROWS_WITH(antenna_areas(layout), ContainsSubstring("one diffusion carries contacts of nets L and R"));
}

TEST_CASE("antenna areas are written in um2 with six decimals")
{
    CHECK(format_area(0) == "0.000000");
    CHECK(format_area(1) == "0.000025");
    CHECK(format_area(39800) == "0.995000");
    CHECK(format_area(40000000) == "1000.000000");
}

TEST_CASE("the LEF writer refuses a pin that reaches no gate and no diffusion")
{
    std::filesystem::current_path(root());
    BuiltCell built = build_cell("tests/cases/inv_fingers.toml", row_template());
    for (Shape& s : built.layout.shapes)
        if (s.layer == Layer::poly && s.net == "A")
            s.net = "other";
    std::ostringstream lef;
    CHECK_THROWS_WITH(write_lef(lef, built.layout, built.cell, row_template()),
                      ContainsSubstring("pin A reaches no gate and no diffusion"));
}
