#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <map>
#include <fstream>
#include <regex>
#include <sstream>

#include "agave/build.hpp"
#include "agave/writers.hpp"
#include "support.hpp"

using namespace agave;
using namespace agave::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

// The expected files are the engine's own output for the case, kept so that
// any change of the writers shows up as a diff.
BuiltCell build_case(const std::string& name)
{
    std::filesystem::current_path(root());
    return build_cell("tests/cases/" + name + ".toml", row_template());
}

// the rects of each PIN and of OBS, by layer, as the LEF gives them
using LefShapes = std::map<std::string, std::map<std::string, std::vector<Rect>>>;

LefShapes lef_shapes(const std::string& lef)
{
    LefShapes out;
    std::string section;
    std::string layer;
    std::istringstream lines(lef);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string word;
        words >> word;
        if (word == "PIN") {
            words >> section;
        } else if (word == "OBS") {
            section = "OBS";
        } else if (word == "LAYER") {
            words >> layer;
        } else if (word == "RECT") {
            double x1 = 0, y1 = 0, x2 = 0, y2 = 0;
            REQUIRE(words >> x1 >> y1 >> x2 >> y2);
            out[section][layer].push_back({um(x1), um(y1), um(x2), um(y2)});
        }
    }
    return out;
}

std::vector<Rect> distinct(std::vector<Rect> rects)
{
    std::sort(rects.begin(), rects.end());
    rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
    return rects;
}

std::string rect_line(const Rect& r)
{
    return "RECT " + format_um(r.x1) + " " + format_um(r.y1) + " " + format_um(r.x2) + " " + format_um(r.y2) + " ;";
}

}  // namespace

TEST_CASE("the .mag of a small case matches its expected file")
{
    const BuiltCell built = build_case("probe_buf");
    CHECK(built.mag == read(root() + "/tests/cases/expected/case__probe_buf.mag"));
}

TEST_CASE("the LEF of a small case matches its expected file")
{
    const BuiltCell built = build_case("probe_buf");
    CHECK(built.lef == read(root() + "/tests/cases/expected/case__probe_buf.lef"));
}

TEST_CASE("the CDL of a series stack and of a folded inverter match their expected files")
{
    std::filesystem::current_path(root());
    for (const char* name : {"probe_stack", "inv_fingers"}) {
        const Cell cell = load_cell(std::string("tests/cases/") + name + ".toml", row_template());
        CHECK(cdl_text(cell) == read(root() + "/tests/cases/expected/" + cell.name + ".cdl"));
    }
}

TEST_CASE("the .mag carries the template's mask hints and a fixed timestamp")
{
    const std::string mag = build_case("probe_buf").mag;
    const Template& t = row_template();
    CHECK(mag.find("timestamp " + std::to_string(kMagicTimestamp) + "\n") != std::string::npos);
    CHECK(mag.find("magscale 1 2\n") != std::string::npos);
    const std::string hvntm =
        "string MASKHINTS_HVNTM " + std::to_string(-t.hvntm_overhang) + " " + std::to_string(t.hvntm_bottom) + " ";
    CHECK(mag.find(hvntm) != std::string::npos);
    for (const char* layer : {"HVI", "NSDM", "PSDM"})
        CHECK(mag.find(std::string("string MASKHINTS_") + layer + " ") != std::string::npos);
    CHECK(mag.find("flabel nwell") != std::string::npos);
    CHECK(mag.find("flabel pwell") != std::string::npos);
}

TEST_CASE("the CDL writer follows the schematic table, with fingers as m")
{
    std::filesystem::current_path(root());
    const Cell cell = load_cell("tests/cases/inv_fingers.toml", row_template());
    const std::string cdl = cdl_text(cell);

    std::string ports;
    for (const std::string& p : cell.ports())
        ports += " " + p;
    CHECK(cdl.find(".SUBCKT case__inv_fingers" + ports + "\n") != std::string::npos);

    const std::regex line(R"(^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) m=(\d+) w=(\S+) l=(\S+)$)");
    int devices = 0;
    std::istringstream lines(cdl);
    for (std::string text; std::getline(lines, text);) {
        std::smatch m;
        if (!std::regex_match(text, m, line))
            continue;
        const Device& d = cell.device(m[1]);
        CHECK(m[2] == d.drain);
        CHECK(m[3] == d.gate);
        CHECK(m[4] == d.source);
        CHECK(m[5] == d.body);
        CHECK(m[6] == d.model);
        CHECK(std::stoi(m[7]) == d.nf);
        CHECK(to_dbu(std::stod(m[8]), "w") * d.nf == d.w);
        CHECK(to_dbu(std::stod(m[9]), "l") == d.l);
        ++devices;
    }
    CHECK(devices == 2);
}

TEST_CASE("a probe net is labelled on li1 in the top cell and is no port")
{
    const std::string mag = build_case("probe_buf").mag;
    const std::regex probe(R"(flabel locali s -?\d+ -?\d+ -?\d+ -?\d+ 0 FreeSans 200 0 0 0 mid\n)");
    std::smatch m;
    REQUIRE(std::regex_search(mag, m, probe));
    const std::string after = m.suffix().str();
    CHECK(after.rfind("port ", 0) != 0);
}

TEST_CASE("a probed node between series devices is contacted so that it can carry its label")
{
    const std::string mag = build_case("probe_stack").mag;
    CHECK(mag.find(" 0 FreeSans 200 0 0 0 n1\n") != std::string::npos);
}

TEST_CASE("the mcons of a pin's net are in the pin's PORT and nowhere else in the LEF")
{
    const BuiltCell built = build_case("inv_fingers");
    const std::vector<Rect> cuts = built.layout.rects(Layer::mcon, "A");
    REQUIRE(!cuts.empty());

    const std::string& lef = built.lef;
    const size_t begin = lef.find("  PIN A\n");
    const size_t end = lef.find("  END A\n");
    REQUIRE(begin != std::string::npos);
    REQUIRE(end != std::string::npos);
    const std::string pin = lef.substr(begin, end - begin);
    const size_t mcon = pin.find("      LAYER mcon ;\n");
    REQUIRE(mcon != std::string::npos);
    const std::string layer = pin.substr(mcon, pin.find("      LAYER ", mcon + 1) - mcon);
    for (const Rect& cut : cuts) {
        CHECK_THAT(layer, ContainsSubstring("        " + rect_line(cut) + "\n"));
        CHECK(lef.find(rect_line(cut), end) == std::string::npos);
    }
}

TEST_CASE("every li1, mcon and met1 shape is in the LEF once, under its net's PIN or under OBS")
{
    for (const char* name : {"inv_fingers", "probe_buf", "probe_stack"}) {
        INFO(name);
        const BuiltCell built = build_case(name);
        const LefShapes lef = lef_shapes(built.lef);
        const std::vector<std::string> ports = built.cell.ports();

        std::map<std::string, std::map<std::string, std::vector<Rect>>> drawn;
        for (const Shape& s : built.layout.shapes) {
            const char* layer = s.layer == Layer::li1    ? "li1"
                                : s.layer == Layer::mcon ? "mcon"
                                : s.layer == Layer::met1 ? "met1"
                                                         : nullptr;
            if (!layer)
                continue;
            const bool port = std::find(ports.begin(), ports.end(), s.net) != ports.end();
            drawn[port ? s.net : "OBS"][layer].push_back(s.rect);
        }
        REQUIRE(drawn.count("VGND"));
        REQUIRE(drawn.count("OBS") == !built.cell.nets.empty());

        for (const auto& [section, layers] : drawn) {
            INFO(section);
            REQUIRE(lef.count(section));
            for (const auto& [layer, rects] : layers) {
                INFO(layer);
                REQUIRE(lef.at(section).count(layer));
                const std::vector<Rect>& written = lef.at(section).at(layer);
                if (std::string(layer) == "mcon") {
                    CHECK(written.size() == distinct(written).size());
                    CHECK(distinct(written) == distinct(rects));
                } else {
                    CHECK(merge(written) == merge(rects));
                }
            }
        }
        for (const auto& [section, layers] : lef)
            for (const auto& [layer, rects] : layers)
                if (layer != "pwell" && layer != "nwell")
                    CHECK(drawn.count(section));
    }
}

TEST_CASE("the rails keep their met1 rail with SHAPE ABUTMENT and carry their li1 rail and rail mcons")
{
    const BuiltCell built = build_case("probe_buf");
    const Template& t = row_template();
    const LefShapes lef = lef_shapes(built.lef);
    for (const Rail& rail : rails(t)) {
        INFO(rail.net);
        const auto& port = lef.at(rail.net);
        const std::vector<Rect>& met1 = port.at("met1");
        CHECK(std::count(met1.begin(), met1.end(), rail_met1(t, rail, built.layout.width)) == 1);
        const std::vector<Rect>& li1 = port.at("li1");
        CHECK(std::count(li1.begin(), li1.end(), rail_li1(t, rail, built.layout.width)) == 1);
        for (const Rect& cut : rail_mcons(t, rail, built.layout.width)) {
            const std::vector<Rect>& cuts = port.at("mcon");
            CHECK(std::count(cuts.begin(), cuts.end(), cut) == 1);
        }
        CHECK_THAT(built.lef, ContainsSubstring("  PIN " + rail.net + "\n    DIRECTION INOUT ;\n    USE " +
                                                (is_ground(rail.net) ? "GROUND" : "POWER") +
                                                " ;\n    SHAPE ABUTMENT ;\n    PORT\n"));
    }
}

TEST_CASE("a folded inverter's LEF gives its gate area to the input and its drain area to the output")
{
    // two fingers of 0.50 by 0.50 and two of 1.30 by 0.50
    const std::string lef = build_case("inv_fingers").lef;
    CHECK_THAT(lef, ContainsSubstring("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
                                      "    ANTENNAGATEAREA 1.800000 ;\n    PORT\n"));
    CHECK_THAT(lef, ContainsSubstring("  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA "));
    CHECK(lef.find("ANTENNADIFFAREA", lef.find("  PIN A\n")) > lef.find("  END A\n"));
}

TEST_CASE("the track script gives li1 the site pitch across and the met1 pitch along the row")
{
    std::ostringstream out;
    write_make_tracks(out, row_template(), "spec/template.toml");
    CHECK(out.str() ==
          "# track script written by agave from spec/template.toml\n"
          "make_tracks li1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370\n"
          "make_tracks met1 -x_offset 0.185 -x_pitch 0.370 -y_offset 0.185 -y_pitch 0.370\n"
          "make_tracks met2 -x_offset 0.230 -x_pitch 0.460 -y_offset 0.230 -y_pitch 0.460\n"
          "make_tracks met3 -x_offset 0.340 -x_pitch 0.680 -y_offset 0.340 -y_pitch 0.680\n"
          "make_tracks met4 -x_offset 0.460 -x_pitch 0.920 -y_offset 0.460 -y_pitch 0.920\n"
          "make_tracks met5 -x_offset 1.700 -x_pitch 3.400 -y_offset 1.700 -y_pitch 3.400\n");
}

TEST_CASE("the tap script and the power grid of the template are the committed platform scripts")
{
    std::ostringstream taps;
    write_tapcell(taps, row_template(), "spec/template.toml");
    CHECK(taps.str() == read(root() + "/platform/tapcell.tcl"));

    std::ostringstream grid;
    write_pdn(grid, row_template(), "spec/template.toml");
    CHECK(grid.str() == read(root() + "/platform/pdn.tcl"));
}

TEST_CASE("the tap script takes the tap distance from the template")
{
    Template t = row_template();
    t.tap_distance = um(13.995);
    std::ostringstream out;
    write_tapcell(out, t, "spec/other.toml");
    CHECK(out.str() == "# tap script written by agave from spec/other.toml\n"
                       "tapcell -distance 13.995 -tapcell_master $::env(TAP_CELL_NAME)\n");
}

TEST_CASE("the power grid takes the followpins width from the rails and each strap from its own keys")
{
    Template t = row_template();
    t.rail_met1_width = um(0.50);
    t.power_straps[0] = {"met4", um(1.70), um(28.00), um(14.05)};
    t.power_straps[1] = {"met5", um(1.50), um(26.80), um(13.40)};
    std::ostringstream out;
    write_pdn(out, t, "spec/other.toml");
    const std::string text = out.str();
    CHECK(text.rfind("# power grid written by agave from spec/other.toml\n", 0) == 0);
    CHECK_THAT(text, ContainsSubstring("add_pdn_stripe -grid grid -layer met1 -width 0.500 -followpins\n"
                                       "add_pdn_stripe -grid grid -layer met4 -width 1.700 -pitch 28.000 -offset 14.050\n"
                                       "add_pdn_stripe -grid grid -layer met5 -width 1.500 -pitch 26.800 -offset 13.400\n"
                                       "add_pdn_connect -grid grid -layers {met1 met4}\n"
                                       "add_pdn_connect -grid grid -layers {met4 met5}\n"));
}

TEST_CASE("a met1 strap on VGND that meets the rail leaves the rail one whole rectangle in the LEF")
{
    BuiltCell built = build_case("probe_buf");
    const Template& t = row_template();
    const Rail ground = rails(t).front();
    REQUIRE(ground.net == "VGND");
    const Rect rail = rail_met1(t, ground, built.layout.width);
    built.layout.shapes.push_back({Layer::met1, {um(0.30), rail.y1 + um(0.10), um(0.44), um(1.00)}, "VGND"});

    std::ostringstream lef;
    write_lef(lef, built.layout, built.cell, t);
    const LefShapes shapes = lef_shapes(lef.str());
    const std::vector<Rect>& met1 = shapes.at("VGND").at("met1");
    CHECK(std::count(met1.begin(), met1.end(), rail) == 1);
}
